# ----------------------------------------------------------------------------
# primitives/groups.py  device rows in lines inside one guard ring
# ----------------------------------------------------------------------------

from .block import union
from .mos import device_row, row_core, row_params
from .rings import guard

# rows of one group: 0.6 um between core boxes keeps pSD and NWell merged
ROW_GAP = 600
IMPLANT = 400
JOG_CLEAR = 460      # a jog's via pad stays Mn.b clear of the next strip's pad


def pmos_implant(block, names):
    """One pSD over several pmos rows, since the gaps between them are under pSD.b."""
    actives = union([block.active(name) for name in names])
    cores = union([block.box(name) for name in names])
    block.rect("pSD", actives[0][0] - IMPLANT, cores[0][1] - 70, actives[1][0] + IMPLANT, cores[1][1] + 70)


def ringed_rows(block, prefix, kind, bulk, lines, origin=(0, 0)):
    """Lines of device rows, bottom line first, each line left to right, in a ring of the bulk's taps.

    A row is a dict of w, l, pattern and devices as device_row takes them, and
    a name. Returns the names of the rows and of the ring."""
    tech = block.tech
    x0, y = origin
    names = []
    for line in lines:
        cores = [row_core(tech, **row_params(kind, r["w"], r["l"], r["pattern"], r["devices"], bulk)) for r in line]
        height = max(core[1][1] - core[0][1] for core in cores)
        x = x0
        for row, core in zip(line, cores):
            active = (tech.snap(x - core[0][0]), tech.snap(y - core[0][1]))
            name = f"{prefix}_{row['name']}"
            device_row(block, name, kind, row["w"], row["l"], row["pattern"], row["devices"], bulk, active=active)
            names.append(name)
            x = block.box(name)[1][0] + ROW_GAP
        y = tech.snap(y + height + ROW_GAP)

    if kind == "p":
        pmos_implant(block, names)
    ring = guard(block, f"{prefix}_ring", "p" if kind == "n" else "n", names, net=bulk)
    return names, ring.name


def terminals(block, router, names, ring, bulk):
    """Every strap, gate, rail and the ring of a group, as router terminals."""
    for name in names:
        active = block.active(name)
        for pin, found in block.parts[name].pins.items():
            if pin.startswith(("sd_", "g_", "bulk")):
                net = bulk if pin.startswith("bulk") else str(found.netname)
                layer = str(found.layer[0])
                box = block.pin_box(name, pin)

                # a strap may be lengthened along its own track over the row, and a
                # strip may jog on Metal2 within half a gate pitch of itself
                reach = None
                if pin.startswith("sd_") and layer == "Metal2":
                    reach = active
                elif pin.startswith("g_"):
                    reach = active
                elif pin.startswith("sd_"):
                    middle = (box[0][0] + box[1][0]) // 2
                    zone = block.parts[name].params["pitch"] // 2 - JOG_CLEAR
                    if zone > 0:
                        reach = ((max(middle - zone, active[0][0]), 0), (min(middle + zone, active[1][0]), 0))
                router.add(net, layer, box, reach)
    router.add(bulk, "Metal1", block.pin_box(ring, "n"))
