# ----------------------------------------------------------------------------
# primitives/mos.py  sg13_hv_nmos and sg13_hv_pmos rows
# ----------------------------------------------------------------------------

from ..tech.templates import SizeError, metal_width


def hv_row(block, name, kind, w, l, nf=1, dummies=False, origin=(0, 0), transform="R0"):
    """A row of nf gates of one W and L on one diffusion, sizes in nm."""
    return block.place(name, "hv_mos", origin, transform, kind=kind, w=w, l=l, nf=nf, dummies=dummies)


def strap(block, part, columns, y, layer="Metal2", net=None):
    """Join source/drain strips of a row with Via1 at height y and one wire on Metal2."""
    tech = block.tech
    xs = []
    for column in columns:
        box = block.pin_box(part, f"sd{column}")
        if not box[0][1] + 145 <= y <= box[1][1] - 145:
            raise SizeError(f"{block.name}: strap of {part} at y={y} misses strip sd{column} "
                            f"({box[0][1]}..{box[1][1]})")
        x = (box[0][0] + box[1][0]) // 2
        block.via("Metal1", "Metal2", x, y, area=False)
        xs.append(x)
    width = metal_width(tech, layer)
    block.wire(layer, [(min(xs), y), (max(xs), y)], width)
    return min(xs), max(xs)
