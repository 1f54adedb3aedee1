# ----------------------------------------------------------------------------
# primitives/groups.py  device rows in lines inside one guard ring
# ----------------------------------------------------------------------------

from ..tech.templates import tap_width
from .block import union
from .mos import device_row, row_core, row_params

# rows of one group: 0.6 um between core boxes keeps pSD and NWell merged
ROW_GAP = 600
IMPLANT = 400
JOG_CLEAR = 460      # a jog's via pad stays Mn.b clear of the next strip's pad
HALF_SPACE = 105     # jogs from two rows into the space between them stay Mn.b apart


def pmos_implant(block, names):
    """One pSD over several pmos rows, since the gaps between them are under pSD.b."""
    actives = union([block.active(name) for name in names])
    cores = union([block.box(name) for name in names])
    block.rect("pSD", actives[0][0] - IMPLANT, cores[0][1] - 70, actives[1][0] + IMPLANT, cores[1][1] + 70)


def place_rows(block, prefix, kind, bulk, lines, origin=(0, 0), gap=ROW_GAP):
    """Lines of device rows, bottom line first, each line left to right, gap apart.

    A row is a dict of w, l, pattern and devices as device_row takes them, a
    name, and optionally the dummy length, the tie and the space kept on
    either side of it. Returns the names of the rows, line by line."""
    tech = block.tech
    x0, y = origin
    placed = []
    for line in lines:
        cores = [row_core(tech, **row_params(kind, r["w"], r["l"], r["pattern"], r["devices"], bulk, r.get("dummy"),
                                             r.get("tie")))
                 for r in line]
        height = max(core[1][1] - core[0][1] for core in cores)
        x = x0 + line[0].get("space", 0)
        names = []
        for k, (row, core) in enumerate(zip(line, cores)):
            active = (tech.snap(x - core[0][0]), tech.snap(y - core[0][1]))
            name = f"{prefix}_{row['name']}"
            device_row(block, name, kind, row["w"], row["l"], row["pattern"], row["devices"], bulk, active=active,
                       dummy=row.get("dummy"), tie=row.get("tie"))
            names.append(name)
            after = line[k + 1].get("space", 0) if k + 1 < len(line) else 0
            x = block.box(name)[1][0] + max(gap, row.get("space", 0), after)
        placed.append(names)
        y = tech.snap(y + height + gap)

    if kind == "p":
        pmos_implant(block, [name for names in placed for name in names])
    return placed


def tie_ends(block, placed, ring):
    """Dummy ties at the outer ends of each line, run sideways on Metal1 into the ring.

    Returns the (row, pin) pairs so joined."""
    tied = set()
    for names in placed:
        for name, pin, side in ((names[0], "bulk_left", "left"), (names[-1], "bulk_right", "right")):
            if pin in block.parts[name].pins:
                to_ring(block, block.pin_box(name, pin), ring, side)
                tied.add((name, pin))
    return tied


def to_ring(block, pin, ring, side):
    """A Metal1 rail run sideways from a pin into the west or east side of a ring."""
    (x0, y0), (x1, y1) = pin
    (rx0, _), (rx1, _) = block.box(ring)
    width = tap_width(block.tech)
    if side == "left":
        block.rect("Metal1", rx0 + width // 2, y0, x0 + 10, y1)
    else:
        block.rect("Metal1", x1 - 10, y0, rx1 - width // 2, y1)


def jog_zone(block, name, box, limits):
    """The span a strip may jog over on Metal2: half the space to each neighbouring strip, less JOG_CLEAR.

    The gates beside a strip may differ in length (a short dummy), so each
    side is taken apart. A strip with no neighbour on a side may jog out of
    the row up to that side's limit."""
    middle = (box[0][0] + box[1][0]) // 2
    pins = block.parts[name].pins
    strips = sorted((block.pin_box(name, pin)[0][0] + block.pin_box(name, pin)[1][0]) // 2
                    for pin in pins if pin.startswith("col"))
    left = [x for x in strips if x < middle]
    right = [x for x in strips if x > middle]
    low = middle - (middle - left[-1]) // 2 + JOG_CLEAR if left else limits[0]
    high = middle + (right[0] - middle) // 2 - JOG_CLEAR if right else limits[1]
    low, high = min(low, middle), max(high, middle)
    if low == middle and high == middle:
        return None
    return (low, 0), (high, 0)


def limits_of(block, placed, bounds):
    """{row: (left, right)}, the x that jogs out of a row may reach: half way to the next row, or the bounds."""
    (rx0, _), (rx1, _) = bounds
    found = {}
    for names in placed:
        boxes = [block.box(name) for name in names]
        for k, name in enumerate(names):
            left = rx0 if k == 0 else (boxes[k - 1][1][0] + boxes[k][0][0]) // 2 + HALF_SPACE
            right = rx1 if k == len(names) - 1 else (boxes[k][1][0] + boxes[k + 1][0][0]) // 2 - HALF_SPACE
            found[name] = (min(left, boxes[k][0][0]), max(right, boxes[k][1][0]))
    return found


def terminals(block, router, placed, bounds, bulk, tied=()):
    """Every strap, gate and dummy tie of a group's rows, as router terminals.

    Jogs out of the rows stay within bounds (the opening of the group's
    ring). Pins in tied are joined to the ring already and take no terminal."""
    limits = limits_of(block, placed, bounds)
    for name in (name for names in placed for name in names):
        active = block.active(name)
        params = block.parts[name].params
        for pin, found in block.parts[name].pins.items():
            if (name, pin) in tied:
                continue
            if pin.startswith(("sd_", "g_", "bulk")):
                net = bulk if pin.startswith("bulk") else str(found.netname)
                layer = str(found.layer[0])
                box = block.pin_box(name, pin)

                # A strap may be lengthened along its own track over the row,
                # and a strip may jog on Metal2 within half a gate pitch of
                # itself. The gate of a lone finger may jog out of its row.
                reach = None
                if pin.startswith("sd_") and layer == "Metal2":
                    reach = active
                elif pin.startswith("g_") and len(params["fingers"]) == 1:
                    reach = ((limits[name][0], 0), (limits[name][1], 0))
                elif pin.startswith("g_"):
                    reach = active
                elif pin.startswith("sd_"):
                    reach = jog_zone(block, name, box, limits[name])
                router.add(net, layer, box, reach)
