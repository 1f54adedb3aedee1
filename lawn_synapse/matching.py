# ----------------------------------------------------------------------------
# matching.py  finger order and centroids read back from GDS
# ----------------------------------------------------------------------------

from collections import namedtuple
from pathlib import Path

import klayout.db as db

from . import tech as technology

Gate = namedtuple("Gate", "device box gate_net sides")
Row = namedtuple("Row", "box gates")

# conducting layers from diffusion up to Metal3, bottom to top
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2", "Metal3")


class MatchingError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(path.stem)
    if cell is None:
        raise MatchingError(f"{path} holds no cell {path.stem}")
    return layout, cell


def rows(path, drains, bulk, kit=None):
    """Every row of gates in a cell, each gate named by the device of its drain net.

    drains maps a net (by its label) to a device letter. A gate is that device
    when a source/drain piece beside it is on such a net, 'D' when its poly is
    on the bulk net, and '?' when neither or both ways disagree."""
    kit = kit or technology.default()
    layout, cell = read(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name, purpose="drawing"):
        return l2n.make_layer(layout.layer(*kit.gds(name, purpose)), f"{name}.{purpose}")

    activ, poly = layer("Activ"), layer("GatPoly")
    if activ.is_empty() or poly.is_empty():
        raise MatchingError(f"{path} has no diffusion or no gate poly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    stack = [diffusion] + [layer(name) for name in STACK]
    for conductor in stack + [poly]:
        l2n.connect(conductor)
    for below, above in zip(stack, stack[1:]):
        l2n.connect(below, above)
    l2n.connect(poly, stack[1])
    for name in LABELLED:
        text = l2n.make_text_layer(layout.layer(*kit.gds(name, "text")), f"{name}.text")
        l2n.connect(stack[STACK.index(name) + 1], text)
    l2n.extract_netlist()

    def net(region, x, y):
        found = l2n.probe_net(region, db.Point(int(x), int(y)))
        return found.name if found is not None and found.name else None

    flat_activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.gds("Activ"))))
    flat_poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.gds("GatPoly"))))
    gates = (flat_activ & flat_poly).merged()
    found = []
    for island in flat_activ.merged().each():
        inside = [g.bbox() for g in gates.each() if island.inside(g.bbox().center())]
        if not inside:
            continue
        along_x = len({box.center().x for box in inside}) > 1 or island.bbox().width() >= island.bbox().height()
        inside.sort(key=lambda box: (box.center().x, box.center().y) if along_x else (box.center().y, box.center().x))
        named = []
        for box in inside:
            middle = box.center()
            if along_x:
                sides = (net(diffusion, box.left - 1, middle.y), net(diffusion, box.right + 1, middle.y))
            else:
                sides = (net(diffusion, middle.x, box.bottom - 1), net(diffusion, middle.x, box.top + 1))
            gate_net = net(poly, middle.x, middle.y)
            letters = {drains[side] for side in sides if side in drains}
            if gate_net == bulk:
                device = "D"
            elif len(letters) == 1:
                device = letters.pop()
            else:
                device = "?"
            named.append(Gate(device, box, gate_net, sides))
        found.append(Row(island.bbox(), named))
    found.sort(key=lambda row: (row.box.bottom, row.box.left))
    return found


def order(row):
    return "".join(gate.device for gate in row.gates)


def centroid(gates):
    """Area-weighted centre of a set of gate boxes, in nm."""
    area = sum(box.area() for box in gates)
    if not area:
        raise MatchingError("no gates to take a centroid of")
    x = sum(box.center().x * box.area() for box in gates) / area
    y = sum(box.center().y * box.area() for box in gates) / area
    return x, y


def centroids(found, letters):
    """{letter: (x, y)} over every row of a cell."""
    boxes = {letter: [] for letter in letters}
    for row in found:
        for gate in row.gates:
            if gate.device in boxes:
                boxes[gate.device].append(gate.box)
    missing = [letter for letter, found_boxes in boxes.items() if not found_boxes]
    if missing:
        raise MatchingError(f"no gate of device {', '.join(missing)} was found by its drain net")
    return {letter: centroid(found_boxes) for letter, found_boxes in boxes.items()}


def centroid_miss(found, grid):
    """Why two devices' centroids do not coincide within one grid step, or None."""
    (first, (xa, ya)), (second, (xb, yb)) = sorted(found.items())
    if abs(xa - xb) > grid or abs(ya - yb) > grid:
        return (f"centroids of {first} and {second} differ by ({xb - xa:+.0f}, {yb - ya:+.0f}) nm, "
                f"more than one {grid} nm grid step")
    return None


def order_miss(found, pattern):
    """Why the rows of a cell do not each hold the fingers of pattern, or None."""
    orders = [order(row) for row in found]
    wrong = [text for text in orders if text != pattern]
    if not orders or wrong:
        return f"finger order {', '.join(orders) or 'of no row'} differs from its pattern {pattern}"
    return None
