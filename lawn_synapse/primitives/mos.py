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


def device_row(block, name, kind, w, l, pattern, devices, bulk, active=(0, 0), dummy=None, tie=None):
    """One diffusion holding the fingers of several devices in the order of pattern.

    devices maps a letter to its (drain, gate, source) nets, and 'D' in the
    pattern is a dummy gate tied to bulk, of length dummy if given, else l.
    Dummies tie to a rail below the row, or beside the gate bar with tie
    'top'. Sizes in nm, W and L per finger. The diffusion's lower left
    corner is placed at active."""
    params = row_params(kind, w, l, pattern, devices, bulk, dummy, tie)
    core = row_core(block.tech, **params)
    origin = (active[0] + int(core[0][0]), active[1] + int(core[0][1]))
    return block.place(name, "hv_rows", origin, **params)


def row_params(kind, w, l, pattern, devices, bulk, dummy=None, tie=None):
    params = dict(kind=kind, w=w, l=l, pattern=pattern, bulk=bulk,
                  devices={letter: tuple(nets) for letter, nets in devices.items()})
    if dummy is not None:
        params["dummy"] = dummy
    if tie is not None:
        params["tie"] = tie
    return params


def row_core(tech, **params):
    """Core box of a device row, from the lower left corner of its diffusion."""
    from ..tech.rows import row_shapes
    return row_shapes(tech, params)[0].bbox(("Activ", "GatPoly", "Metal1", "Metal2"))


MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def row_netlist(prefix, kind, w, l, pattern, devices, bulk, dummy=None):
    """SPICE lines of a device row: one instance for each device, one for each dummy.

    A device drawn as series units takes one instance for each gate, and the
    inner nets of its units are named after the prefix (XTA1_2). Dummies
    carry their own L when dummy is given."""
    from .. import tech as technology
    from ..tech.rows import dummy_length, plan, stack
    fingers, columns = plan(pattern, devices, bulk)
    dummy = dummy_length(technology.default(), row_params(kind, w, l, pattern, devices, bulk, dummy))
    inner = {column.net: f"{prefix}{column.net.replace('.', '_')}" for column in columns if column.inner}
    model = MODELS[kind]
    size = f"w={w / 1000:g}u l={l / 1000:g}u"
    lines = []
    for letter in sorted(devices):
        drain, gate, source = devices[letter][:3]
        mine = [finger for finger in fingers if finger.device == letter]
        if stack(devices, letter) == 1:
            lines.append(f"X{prefix}{letter} {drain} {gate} {source} {bulk} {model} "
                         f"w={len(mine) * w / 1000:g}u l={l / 1000:g}u ng={len(mine)}")
            continue
        steps = {}
        for finger in mine:
            steps[finger.unit] = steps.get(finger.unit, 0) + 1
            left, right = (inner.get(net, net) for net in (finger.left, finger.right))
            lines.append(f"X{prefix}{letter}{finger.unit}_{steps[finger.unit]} {left} {gate} {right} {bulk} "
                         f"{model} {size} ng=1")
    dummies = [finger for finger in fingers if finger.device is None]
    for k, finger in enumerate(dummies, 1):
        lines.append(f"X{prefix}DUMMY{k} {finger.left} {bulk} {finger.right} {bulk} {model} "
                     f"w={w / 1000:g}u l={dummy / 1000:g}u ng=1")
    return lines
