# ----------------------------------------------------------------------------
# tech/layers.py  SG13G2 layer numbers from the kit's files
# ----------------------------------------------------------------------------

import re
from pathlib import Path

MAP_PURPOSES = {"NET": "drawing", "PIN": "pin", "FILL": "fill", "LEFOBS": "lefobs"}

# The stream map covers only the back end (Metal1 upwards). Front-end layers,
# MIM and the marker layers are taken from the layer properties file instead.
FRONT_END = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "ThickGateOx",
             "Substrate", "MIM", "Vmim", "TEXT", "HeatTrans")

REQUIRED = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
            "Via4", "Metal5", "TopVia1", "TopMetal1")


class LayerMapError(ValueError):
    pass


def read_map(path):
    """{name: {purpose: (layer, datatype)}} from an EDI stream map."""
    path = Path(path)
    if not path.is_file():
        raise LayerMapError(f"layer map {path} does not exist")
    layers = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise LayerMapError(f"{path}:{number}: cannot read '{line}' as NAME TYPES LAYER DATATYPE")
        name, kinds, layer, datatype = fields[0], fields[1].split(","), int(fields[2]), int(fields[3])

        # text layers are written 'NAME Metal1/PIN 8 25'
        if name == "NAME" and "/" in kinds[0]:
            layers.setdefault(kinds[0].split("/")[0], {})["text"] = (layer, datatype)
            continue
        entry = layers.setdefault(name, {})
        if kinds[0] in MAP_PURPOSES:
            entry.setdefault(MAP_PURPOSES[kinds[0]], (layer, datatype))
        elif name.startswith(("Via", "TopVia")) or kinds[0] == "VIA":
            entry.setdefault("drawing", (layer, datatype))
    missing = [name for name in REQUIRED if "drawing" not in layers.get(name, {})]
    if missing:
        raise LayerMapError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


def read_properties(path):
    """{name: {purpose: (layer, datatype)}} from a KLayout .lyp file."""
    path = Path(path)
    if not path.is_file():
        raise LayerMapError(f"layer properties {path} do not exist")
    text = path.read_text(errors="replace")
    layers = {}
    for name, purpose, layer, datatype in re.findall(
            r"<name>\s*([A-Za-z0-9_]+)\.([a-z]+)\s*</name>\s*<source>\s*(\d+)/(\d+)\s*</source>", text):
        layers.setdefault(name, {})[purpose] = (int(layer), int(datatype))
    return layers


def load(map_path, properties_path):
    layers = read_map(map_path)
    properties = read_properties(properties_path)
    missing = [name for name in FRONT_END if "drawing" not in properties.get(name, {})]
    if missing:
        raise LayerMapError(f"layer properties {properties_path} lack {', '.join(missing)}")
    for name in FRONT_END:
        layers[name] = dict(properties[name])
    return layers
