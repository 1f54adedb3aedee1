# ----------------------------------------------------------------------------
# tests/conftest.py  shared fixtures
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from lawn_synapse import layout, tech

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return tech.default()


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    """Every cell written once and read back: {cell: (layout, top cell)}."""
    folder = tmp_path_factory.mktemp("gds")
    read = {}
    for path in layout.build(list(layout.generators()), folder):
        loaded = db.Layout()
        loaded.read(str(path))
        read[path.stem] = (loaded, loaded.cell(path.stem))
    return read


def region(cell_layout, cell, layer, datatype=0):
    index = cell_layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell_layout, cell):
    found = {}
    for index in cell_layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(cell_layout.get_info(index).layer)
    return found
