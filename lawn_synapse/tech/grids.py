# ----------------------------------------------------------------------------
# tech/grids.py  SG13G2 placement and routing grids
# ----------------------------------------------------------------------------

from laygo2.object.database import GridLibrary
from laygo2.object.grid import CircularMapping as Mapping
from laygo2.object.grid import CircularMappingArray as MappingArray
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

# routing pitch for Metal2 to Metal5: 0.2 um wires, 0.29 um vias with their
# 0.05 um end caps, and the 0.21 um space between a via pad and the next wire
ROUTING_PITCH = 500

PAIRS = {
    "routing_12": ("Metal1", "Metal2"),
    "routing_23": ("Metal3", "Metal2"),
    "routing_34": ("Metal3", "Metal4"),
    "routing_45": ("Metal5", "Metal4"),
}


def placement(tech):
    axis = OneDimGrid(name="placement_x", scope=[0, tech.grid], elements=[0])
    return PlacementGrid(name="placement", vgrid=axis, hgrid=OneDimGrid(name="placement_y", scope=[0, tech.grid], elements=[0]))


def routing(tech, name, vertical, horizontal):
    """Vertical wires on one metal, horizontal on the other, with via stacks at the crossings."""
    from .templates import METALS, metal_width
    low, high = sorted((vertical, horizontal), key=METALS.index)
    via = tech.templates[f"via_{low}_{high}"]
    widths = [max(metal_width(tech, vertical), 200)], [max(metal_width(tech, horizontal), 200)]
    extension = [100]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, ROUTING_PITCH], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, ROUTING_PITCH], elements=[0]),
        vwidth=Mapping(widths[0]), hwidth=Mapping(widths[1]),
        vextension=Mapping(extension), hextension=Mapping(extension),
        vextension0=Mapping(extension), hextension0=Mapping(extension),
        vlayer=Mapping([[vertical, "drawing"]], dtype=object),
        hlayer=Mapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=Mapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=Mapping([[horizontal, "pin"]], dtype=object),
        viamap=MappingArray([[via]], dtype=object),
        primary_grid="horizontal",
        xcolor=Mapping(["not MPT"], dtype=object), ycolor=Mapping(["not MPT"], dtype=object),
    )


def library(tech):
    grids = GridLibrary(name="lawn_synapse_grids")
    grids.append(placement(tech))
    for name, (vertical, horizontal) in PAIRS.items():
        grids.append(routing(tech, name, vertical, horizontal))
    return grids
