# ----------------------------------------------------------------------------
# primitives/pair.py  common-centroid differential pair with dummies
# ----------------------------------------------------------------------------

from ..tech.templates import SizeError
from .mirror import rail_of, to_ring
from .mos import device_row, row_netlist
from .rings import guard


def pair_devices(pattern):
    if pattern.count("A") != pattern.count("B") or "A" not in pattern:
        raise SizeError(f"a pair pattern needs as many fingers of A as of B, not {pattern!r}")
    return {"A": ("DA", "GA", "TAIL"), "B": ("DB", "GB", "TAIL")}


def netlist(prefix, kind, w, l, pattern):
    bulk = rail_of(kind)
    return row_netlist(prefix, kind, w, l, pattern, pair_devices(pattern), bulk)


def cc_pair(block, prefix, kind, w, l, pattern, origin=(0, 0)):
    """Both devices of a pair on one diffusion with a joined tail, inside a ring of the bulk's taps.

    The gate of A is strapped above the row and the gate of B below it.
    Returns the boxes of DA, DB, GA, GB, TAIL and the bulk's ring."""
    bulk = rail_of(kind)
    row = device_row(block, f"{prefix}_row", kind, w, l, pattern, pair_devices(pattern), bulk,
                     active=origin)
    ring = guard(block, f"{prefix}_ring", "p" if kind == "n" else "n", [row.name], net=bulk)
    pins = block.parts[row.name].pins
    for name, side in (("bulk_left", "left"), ("bulk_right", "right")):
        if name in pins:
            to_ring(block, block.pin_box(row.name, name), ring.name, side)
    found = {net: block.pin_box(row.name, f"sd_{net}") for net in ("DA", "DB", "TAIL")}
    found.update(GA=block.pin_box(row.name, "g_GA"), GB=block.pin_box(row.name, "g_GB"))
    found[bulk] = block.pin_box(ring.name, "s")
    found["parts"] = (row.name, ring.name)
    return found
