# ----------------------------------------------------------------------------
# tech/writer.py  laygo2 designs to klayout.db layouts and GDS
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import numpy as np

# laygo2's GDS export goes through gdspy, which is not used here, and it
# neither flattens virtual instances nor writes the kit's text purposes.
TRANSFORMS = {
    "R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
    "MX": db.Trans.M0, "MY": db.Trans.M90,
}


def trans(transform, xy):
    if transform not in TRANSFORMS:
        raise ValueError(f"transform {transform} is not one of {', '.join(TRANSFORMS)}")
    return db.Trans(db.Vector(int(xy[0]), int(xy[1]))) * TRANSFORMS[transform]


def box(xy, element=None):
    """A box from laygo2 corner points; routed wires carry their half width as extensions."""
    xy = np.asarray(xy)
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    grow_x = int(getattr(element, "hextension", 0) or 0)
    grow_y = int(getattr(element, "vextension", 0) or 0)
    return db.Box(x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


class Writer:
    """Writes laygo2 designs as cells of one klayout.db layout (1 nm database unit)."""

    def __init__(self, tech):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self._layers = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._layers:
            number, datatype = self.tech.gds(name, purpose)
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    def _shape(self, cell, element, transform):
        layer = self.layer(str(element.layer[0]), str(element.layer[1]))
        cell.shapes(layer).insert(box(element.xy, element).transformed(transform))

    def _virtual(self, cell, instance):
        # an array of virtual instances repeats its native elements at the pitch
        shape = instance.shape if instance.shape is not None else np.array([1, 1])
        pitch = instance.pitch if instance.pitch is not None else np.array([0, 0])
        for column in range(int(shape[0])):
            for row in range(int(shape[1])):
                origin = np.asarray(instance.xy) + np.array([column, row]) * pitch
                transform = trans(instance.transform, origin)
                for element in instance.native_elements.values():
                    if hasattr(element, "native_elements"):
                        self._virtual(cell, element)
                    else:
                        self._shape(cell, element, transform)

    def cell(self, design, labels=True):
        """The design as one flat cell. Pins are drawn on their metal and labelled with their net."""
        if self.layout.has_cell(design.cellname):
            raise ValueError(f"cell {design.cellname} is written twice")
        cell = self.layout.create_cell(design.cellname)
        identity = db.Trans()
        for rect in design.rects.values():
            self._shape(cell, rect, identity)
        for instance in design.virtual_instances.values():
            self._virtual(cell, instance)
        for instance in design.instances.values():
            child = self.layout.cell(instance.cellname)
            if child is None:
                raise ValueError(f"{design.cellname} places {instance.cellname}, which is not written yet")
            cell.insert(db.CellInstArray(child.cell_index(), trans(instance.transform, instance.xy)))
        for pin in design.pins.values():
            name, purpose = str(pin.layer[0]), str(pin.layer[1])
            cell.shapes(self.layer(name, "drawing")).insert(box(pin.xy))
            cell.shapes(self.layer(name, "pin")).insert(box(pin.xy))
            if labels:
                centre = (np.asarray(pin.xy[0]) + np.asarray(pin.xy[1])) // 2
                text = db.Text(str(pin.netname), int(centre[0]), int(centre[1]))
                cell.shapes(self.layer(name, "text")).insert(text)
        for text in design.texts.values():
            layer = self.layer(str(text.layer[0]), str(text.layer[1]))
            cell.shapes(layer).insert(db.Text(str(text.text), int(text.xy[0]), int(text.xy[1])))
        return cell

    def write(self, path, cell=None):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        if cell is not None:
            options.select_this_cell(cell.cell_index())
        self.layout.write(str(path), options)
        return path
