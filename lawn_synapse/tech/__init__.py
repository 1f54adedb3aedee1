# ----------------------------------------------------------------------------
# tech/__init__.py  laygo2 technology setup for IHP SG13G2
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from . import layers as layer_files
from . import rules as rule_files
from .rules import GRID_NM, nm

KITS = {
    "ihp-sg13g2": {
        "map": "libs.tech/klayout/tech/sg13g2.map",
        "properties": "libs.tech/klayout/tech/sg13g2.lyp",
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    },
}


class KitError(ValueError):
    pass


class Technology:
    """Layers, rules, templates and grids of one kit, in nm."""

    def __init__(self, kit, layers, rules):
        self.kit = kit
        self.layers = layers
        self.rules = rules
        self.grid = GRID_NM
        from . import grids, templates
        self.templates = templates.library(self)
        self.grids = grids.library(self)

    def gds(self, name, purpose="drawing"):
        try:
            return self.layers[name][purpose]
        except KeyError:
            raise KitError(f"{self.kit} has no layer {name}.{purpose}") from None

    def snap(self, value):
        """Round a length in nm to the manufacturing grid."""
        return int(round(value / self.grid)) * self.grid

    def snap_up(self, value):
        return -(-int(round(value)) // self.grid) * self.grid

    @property
    def least_hv_length(self):
        """Least L in nm of the hv MOS model cards.

        Gat.a4 lets a pmos gate be 0.40 um, but the model cards of both kinds
        start at Gat.a3."""
        return self.rules["Gat_a3"]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load(kit="ihp-sg13g2", root=None, map_path=None, properties_path=None, rules_path=None):
    """The technology of a kit under PDK_ROOT. Paths may be given to read other copies."""
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': the generators know {', '.join(KITS)}")
    base = Path(root) if root else pdk_root() / kit
    files = KITS[kit]
    layers = layer_files.load(map_path or base / files["map"], properties_path or base / files["properties"])
    rules = rule_files.load(rules_path or base / files["rules"])
    return Technology(kit, layers, rules)


_cache = {}


def default(kit="ihp-sg13g2"):
    if kit not in _cache:
        _cache[kit] = load(kit)
    return _cache[kit]


__all__ = ["Technology", "KitError", "load", "default", "nm", "GRID_NM"]
