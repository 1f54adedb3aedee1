# ----------------------------------------------------------------------------
# primitives/block.py  a laygo2 design with placement helpers
# ----------------------------------------------------------------------------

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from .. import tech as technology
from ..tech.templates import SizeError


def union(boxes):
    boxes = [np.asarray(b) for b in boxes]
    if not boxes:
        raise ValueError("no shapes to bound")
    return np.array([np.min([b[0] for b in boxes], axis=0), np.max([b[1] for b in boxes], axis=0)])


def normal(xy):
    xy = np.asarray(xy)
    return np.array([np.minimum(xy[0], xy[1]), np.maximum(xy[0], xy[1])])


class Block:
    """One cell under construction: a laygo2 Design, its technology and its placed parts."""

    def __init__(self, name, tech=None):
        self.tech = tech or technology.default()
        self.design = Design(name=name, libname="lawn_synapse")
        self.parts = {}
        self.ports = {}

    @property
    def name(self):
        return self.design.cellname

    # placement
    def place(self, name, template, origin=(0, 0), transform="R0", **params):
        """A template instance whose core box has its lower left corner (R0) at origin."""
        instance = self.tech.templates[template].generate(name=name, transform=transform, params=params)
        grid = self.tech.grids["placement"]
        origin = np.asarray(origin)
        if np.any(origin % self.tech.grid):
            raise SizeError(f"{name} placed off the {self.tech.grid} nm grid at {origin}")
        self.design.place(instance, grid, list(origin // self.tech.grid))
        self.parts[name] = instance
        return instance

    def box(self, name):
        """Core box (active, poly, first metal) of a placed part, normalised."""
        instance = self.parts[name]
        return normal(instance.bbox)

    def active(self, part):
        """Diffusion box of a placed MOS row."""
        instance = self.parts[part]
        return normal(_placed(instance, instance.params["active"]))

    def pin_box(self, part, pin):
        return normal(self.parts[part].pins[pin].xy)

    # drawing
    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        self.tech.gds(layer, purpose)
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        rect = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
        self.design.append(rect)
        return rect

    def via(self, bottom, top, x, y, columns=1, rows=1, name=None, area=True, grow="y"):
        """A via stack centred on x, y. Pads grow along grow to their least area, unless area is off."""
        name = name or f"via{len(self.parts)}"
        params = {"columns": columns, "rows": rows, "area": area, "grow": grow}
        return self.place(name, f"via_{bottom}_{top}", (self.tech.snap(x), self.tech.snap(y)), **params)

    def wire(self, layer, points, width):
        """Straight segments of one width through the points, each horizontal or vertical."""
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire from {(xa, ya)} to {(xb, yb)} is neither horizontal nor vertical")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def port(self, net, layer, x0, y0, x1, y1):
        """A labelled pin of the cell. Several pins may carry one net."""
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        name = net if net not in self.design.pins else f"{net}_{len(self.design.pins)}"
        pin = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net, name=name)
        self.design.append(pin)
        self.ports.setdefault(net, []).append(pin)
        return pin

    def extent(self):
        """Box of every drawn shape, implants and wells included."""
        boxes = []
        for rect in self.design.rects.values():
            grow = np.array([int(rect.hextension or 0), int(rect.vextension or 0)])
            low, high = normal(rect.xy)
            boxes.append(np.array([low - grow, high + grow]))
        for instance in self.design.virtual_instances.values():
            boxes += [normal(_placed(instance, element.xy)) for element in instance.native_elements.values()]
        return union(boxes)

    def write(self, writer):
        return writer.cell(self.design)


def _placed(instance, xy):
    """Coordinates of a native element after its instance's transform."""
    xy = np.asarray(xy)
    sign = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}[instance.transform]
    return xy * np.array(sign) + np.asarray(instance.xy)
