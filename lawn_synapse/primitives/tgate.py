# ----------------------------------------------------------------------------
# primitives/tgate.py  hv transmission-gate switch
# ----------------------------------------------------------------------------

from ..tech.templates import SizeError, tap_width
from .block import union
from .mos import hv_row, strap
from .rings import CLEARANCE, guard

# two Metal2 straps over the diffusion: via pads of 0.29 um and 0.21 um between them
STRAP_MARGIN = 145
LEAST_WIDTH = 790


def tgate(block, prefix, wn, wp, l, origin=(0, 0)):
    """NMOS in a ptap ring beside PMOS in an ntap ring, joined source to source and drain to drain.

    Returns the boxes of its terminals: a and b (Metal2), s and sb (gate straps), vss and vdd (rings)."""
    tech = block.tech
    if min(wn, wp) < LEAST_WIDTH:
        raise SizeError(f"a transmission gate needs W of at least {LEAST_WIDTH} nm for its two straps, "
                        f"not {min(wn, wp)} nm")
    x, y = origin
    nmos = hv_row(block, f"{prefix}_mn", "n", wn, l, 1, origin=(x, y))
    ptap = guard(block, f"{prefix}_ptap", "p", [nmos.name])

    # the NWell of the ntap ring keeps NW.f1 from the ptap diffusion
    well = tech.rules["NW_e1"] + tech.rules["NW_f1"]
    ring_right = block.box(ptap.name)[1][0]
    px = ring_right + well + tap_width(tech) + CLEARANCE
    pmos = hv_row(block, f"{prefix}_mp", "p", wp, l, 1, origin=(tech.snap(px), y))
    ntap = guard(block, f"{prefix}_ntap", "n", [pmos.name])

    # one thick-oxide region over both rings (TGO.e)
    rings = union([block.box(ptap.name), block.box(ntap.name)])
    oxide = tech.rules["TGO_a"]
    block.rect("ThickGateOx", rings[0][0] - oxide, rings[0][1] - oxide, rings[1][0] + oxide, rings[1][1] + oxide)

    bottom = max(block.active(nmos.name)[0][1], block.active(pmos.name)[0][1])
    top = min(block.active(nmos.name)[1][1], block.active(pmos.name)[1][1])
    low, high = bottom + STRAP_MARGIN, top - STRAP_MARGIN
    a = strap(block, nmos.name, [0], low), strap(block, pmos.name, [0], low)
    b = strap(block, nmos.name, [1], high), strap(block, pmos.name, [1], high)
    half = tech.rules["Mn_a"] // 2
    block.wire("Metal2", [(a[0][0], low), (a[1][1], low)], 2 * half)
    block.wire("Metal2", [(b[0][0], high), (b[1][1], high)], 2 * half)
    return {
        "a": ((a[0][0] - half, low - half), (a[1][1] + half, low + half)),
        "b": ((b[0][0] - half, high - half), (b[1][1] + half, high + half)),
        "s": block.pin_box(nmos.name, "g"),
        "sb": block.pin_box(pmos.name, "g"),
        "vss": block.pin_box(ptap.name, "s"),
        "vdd": block.pin_box(ntap.name, "s"),
        "parts": (nmos.name, pmos.name, ptap.name, ntap.name),
    }
