# ----------------------------------------------------------------------------
# primitives/mirror.py  cascoded current mirrors, nmos and pmos
# ----------------------------------------------------------------------------

from ..tech.templates import SizeError, tap_width
from .block import union
from .groups import pmos_implant, to_ring
from .mos import device_row, row_core, row_netlist, row_params
from .rings import guard

# Metal3 risers beside the rows: 0.29 um Via2 pads, 0.21 um apart
RISER_PITCH = 500
CHANNEL = 400
ROW_SPACE = 200


def mirror_devices(pattern, rail):
    """(drain, gate, source) of the mirror row and the cascode row.

    A is the input device, whose gate is joined to IN, the drain of its
    cascode (wide-swing connection); B is the output. VC biases the cascodes."""
    if "A" not in pattern or "B" not in pattern:
        raise SizeError(f"a mirror pattern needs fingers of A (input) and B (output), not {pattern!r}")
    mirror = {"A": ("XA", "IN", rail), "B": ("XB", "IN", rail)}
    cascode = {"A": ("IN", "VC", "XA"), "B": ("OUT", "VC", "XB")}
    return mirror, cascode


def rail_of(kind):
    return {"n": "VSS", "p": "VDD"}[kind]


def netlist(prefix, kind, w, l, lc, pattern):
    rail = rail_of(kind)
    mirror, cascode = mirror_devices(pattern, rail)
    return (row_netlist(f"{prefix}M", kind, w, l, pattern, mirror, rail)
            + row_netlist(f"{prefix}C", kind, w, lc, pattern, cascode, rail))


def cascoded_mirror(block, prefix, kind, w, l, lc, pattern, origin=(0, 0)):
    """Mirror row with its cascode row above, same pattern, in a ring of the bulk's taps.

    Returns the boxes of the terminals IN, OUT, VC, XA, XB and the rail."""
    tech = block.tech
    rail = rail_of(kind)
    mirror, cascode = mirror_devices(pattern, rail)
    x, y = origin
    low = device_row(block, f"{prefix}_m", kind, w, l, pattern, mirror, rail, active=(x, y))
    top = block.box(low.name)[1][1]
    rise = top + ROW_SPACE - row_core(tech, **row_params(kind, w, lc, pattern, cascode, rail))[0][1]
    high = device_row(block, f"{prefix}_c", kind, w, lc, pattern, cascode, rail, active=(x, tech.snap(rise)))
    rows = union([block.box(low.name), block.box(high.name)])

    if kind == "p":
        pmos_implant(block, [low.name, high.name])

    # risers beside the rows, one for each net that joins them
    half = tech.rules["Mn_a"] // 2
    start = tech.snap(rows[1][0] + CHANNEL)
    risers = {net: start + k * RISER_PITCH for k, net in enumerate(("XA", "XB", "IN"))}
    ends = {}
    for net in ("XA", "XB"):
        for part in (low.name, high.name):
            (sx0, sy0), (sx1, sy1) = block.pin_box(part, f"sd_{net}")
            sy = (sy0 + sy1) // 2
            block.wire("Metal2", [(sx1 - half, sy), (risers[net], sy)], 2 * half)
            block.via("Metal2", "Metal3", risers[net], sy, area=False)
            ends.setdefault(net, []).append(sy)
    (sx0, sy0), (sx1, sy1) = block.pin_box(high.name, "sd_IN")
    sy = (sy0 + sy1) // 2
    block.wire("Metal2", [(sx1 - half, sy), (risers["IN"], sy)], 2 * half)
    block.via("Metal2", "Metal3", risers["IN"], sy, area=False)
    (gx0, gy0), (gx1, gy1) = block.pin_box(low.name, "g_IN")
    gy = (gy0 + gy1) // 2
    block.rect("Metal1", gx1 - 10, gy0, risers["IN"] + 150, gy1)
    block.via("Metal1", "Metal3", risers["IN"], gy)
    ends["IN"] = [sy, gy]
    for net, ys in ends.items():
        block.wire("Metal3", [(risers[net], min(ys)), (risers[net], max(ys))], 2 * half)

    # ring around rows and risers; the rail strap and the dummy rails join it
    channel = ((rows[1][0], rows[0][1]), (risers["IN"] + 150, rows[1][1]))
    ring = guard(block, f"{prefix}_ring", "p" if kind == "n" else "n", [low.name, high.name], boxes=[channel],
                 net=rail)
    (rx0, ry0), (rx1, ry1) = block.box(ring.name)
    band = tap_width(tech)
    (sx0, sy0), (sx1, sy1) = block.pin_box(low.name, f"sd_{rail}")
    sy = (sy0 + sy1) // 2
    block.wire("Metal2", [(sx1 - half, sy), (rx1 - band // 2, sy)], 2 * half)
    block.via("Metal1", "Metal2", rx1 - band // 2, sy, area=False)
    for part in (low.name, high.name):
        to_ring(block, block.pin_box(part, "bulk"), ring.name, "left")

    out = block.pin_box(high.name, "sd_OUT")
    return {
        "IN": block.pin_box(high.name, "sd_IN"),
        "OUT": out,
        "VC": block.pin_box(high.name, "g_VC"),
        "XA": ((risers["XA"] - half, min(ends["XA"])), (risers["XA"] + half, max(ends["XA"]))),
        "XB": ((risers["XB"] - half, min(ends["XB"])), (risers["XB"] + half, max(ends["XB"]))),
        rail: block.pin_box(ring.name, "s"),
        "parts": (low.name, high.name, ring.name),
    }
