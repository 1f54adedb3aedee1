# ----------------------------------------------------------------------------
# primitives/rings.py  closed ptap and ntap guard rings
# ----------------------------------------------------------------------------

from ..tech.templates import tap_width
from .block import union

# clears pSD.j1 and pSD.d around NMOS and the PFET implant (pSD.i1 plus pSD.d1) around PMOS
CLEARANCE = 500


def guard(block, name, kind, parts, clearance=CLEARANCE, net=None, boxes=()):
    """A ring of taps around the core boxes of the parts named, with its opening clear of them."""
    tech = block.tech
    inside = union([block.box(part) for part in parts] + [list(b) for b in boxes])
    x0, y0 = tech.snap(inside[0][0] - clearance), tech.snap(inside[0][1] - clearance)
    x1, y1 = tech.snap(inside[1][0] + clearance), tech.snap(inside[1][1] + clearance)
    width = tap_width(tech)
    net = net or ("VSS" if kind == "p" else "VDD")
    return block.place(name, "tap_ring", (x0 - width, y0 - width), kind=kind, inner=(x0, y0, x1, y1), net=net)


def tie_dummies(block, part, ring):
    """Metal1 from the dummy ties of a row down to the south side of its ring."""
    ring_box = block.pin_box(ring, "s")
    for side in ("b0", "b1"):
        tie = block.pin_box(part, side)
        block.rect("Metal1", tie[0][0], ring_box[1][1] - 10, tie[1][0], tie[0][1] + 10)
