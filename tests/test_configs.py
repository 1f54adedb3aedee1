# ----------------------------------------------------------------------------
# tests/test_configs.py  the characterisation run's corners
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners(name):
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff" / name).read_text())["corner"]}


def test_characterisation_corners_are_the_specification_corners():
    locked = corners("memcell.limits.toml")
    own = corners("memcell_characterise.toml")
    assert own and set(own) <= set(locked)
    for name, corner in own.items():
        assert corner == locked[name], name

