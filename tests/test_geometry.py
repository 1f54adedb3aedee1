# ----------------------------------------------------------------------------
# tests/test_geometry.py  primitives read back from the written GDS
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from lawn_synapse import netlist
from lawn_synapse.cells import primitive_tests as cases

from conftest import labels, region

ACTIV, GATPOLY, CONT, METAL1, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (8, 0), (31, 0), (14, 0), (44, 0)
MIM, VMIM, METAL5, TOPMETAL1 = (36, 0), (129, 0), (67, 0), (126, 0)


def layers(gds, name, *which):
    cell_layout, cell = gds[name]
    return [region(cell_layout, cell, *layer) for layer in which]


def gates(gds, name):
    active, poly = layers(gds, name, ACTIV, GATPOLY)
    return (active & poly).merged()


def closed_rings(active):
    """Polygons of a diffusion region that enclose a hole."""
    return [polygon for polygon in active.each() if polygon.holes() == 1]


@pytest.mark.parametrize("name, sizes", [("pt_nmos_row", cases.ROW), ("pt_pmos_row", cases.PROW)])
def test_row_fingers_and_dummies(gds, name, sizes):
    found = gates(gds, name)
    assert found.count() == sizes["nf"] + 2
    for gate in found.each():
        box = gate.bbox()
        assert box.width() == sizes["l"]
        assert box.height() == sizes["w"]

    # dummies sit apart from the gate bar, and their poly meets the bulk's metal
    active, poly, contact, metal = layers(gds, name, ACTIV, GATPOLY, CONT, METAL1)
    assert poly.count() == 3
    ring = closed_rings(active)[0]
    ring_metal = [m for m in metal.each() if db.Region(m).interacting(db.Region(ring)).count()]
    assert len(ring_metal) == 1
    bulk = db.Region(ring_metal[0])
    dummies = sorted(gate.bbox().center().x for gate in found.each())
    for x in (dummies[0], dummies[-1]):
        piece = [p for p in poly.each() if p.bbox().center().x == x]
        assert len(piece) == 1
        cuts = contact & db.Region(piece[0])
        assert cuts.count() >= 1
        assert (cuts - bulk).is_empty()


@pytest.mark.parametrize("name, kind", [("pt_ptap_ring", "p"), ("pt_ntap_ring", "n")])
def test_ring_is_closed_around_its_device(gds, name, kind):
    active, metal, nwell, psd = layers(gds, name, ACTIV, METAL1, NWELL, PSD)
    rings = closed_rings(active)
    assert len(rings) == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    device = [p for p in active.each() if p.holes() == 0]
    assert len(device) == 1
    assert device[0].bbox().inside(hole.bbox())
    assert len(closed_rings(metal)) == 1
    if kind == "p":
        assert len(closed_rings(psd)) == 1
        assert nwell.is_empty()
    else:
        assert nwell.count() == 1
        assert (db.Region(rings[0]) - nwell).is_empty()


def test_tgate_devices_and_wells(gds):
    active, poly, nwell, psd, oxide = layers(gds, "pt_tgate", ACTIV, GATPOLY, NWELL, PSD, TGO)
    found = gates(gds, "pt_tgate")
    assert found.count() == 2
    inside = found & nwell
    assert inside.count() == 1
    assert (inside - psd).is_empty()
    assert (found - oxide).is_empty()
    assert len(closed_rings(active)) == 2


def test_cmim_units_and_common_plates(gds):
    mim, cuts, bottom, top = layers(gds, "pt_cmim", MIM, VMIM, METAL5, TOPMETAL1)
    assert mim.count() == cases.CMIM["rows"] * cases.CMIM["columns"]
    for unit in mim.each():
        assert unit.bbox().width() == cases.CMIM["unit"]
    assert (cuts - mim).is_empty()
    assert top.count() == 1
    assert bottom.count() == 1


def test_holdcore_devices_and_capacitor(gds):
    mim = layers(gds, "holdcore", MIM)[0]
    assert mim.count() == 4
    assert gates(gds, "holdcore").count() == 7
    area = mim.area() / 1e6
    assert 1300 < area < 1400


@pytest.mark.parametrize("name", [*cases.CELLS, "holdcore"])
def test_every_port_is_labelled_on_metal(gds, name):
    ports, _ = netlist.netlists()[name]
    found = labels(*gds[name])
    metals = {8, 10, 30, 50, 67, 126}
    for port in ports.split():
        assert port in found, f"{name} has no label {port}"
        assert set(found[port]) <= metals


def test_routing_grid_draws_wires_and_vias(kit, tmp_path):
    from lawn_synapse.primitives import Block
    from lawn_synapse.tech.writer import Writer
    block = Block("routed")
    grid = kit.grids["routing_23"]
    block.design.route(grid=grid, mn=[[0, 0], [4, 0]], via_tag=[True, True])
    writer = Writer(kit)
    path = writer.write(tmp_path / "routed.gds", block.write(writer))
    loaded = db.Layout()
    loaded.read(str(path))
    cell = loaded.cell("routed")
    wire = region(loaded, cell, 10, 0)
    vias = region(loaded, cell, 29, 0)
    assert vias.count() == 2
    assert wire.bbox().height() >= kit.rules["Mn_a"]
    assert wire.bbox().width() >= 4 * 500
    for via in vias.each():
        assert via.bbox().width() == kit.rules["Vn_a"]
        assert via.bbox().center().y == 0


def test_cmim_row_hand_value():
    # cap_cmim at the typical corner: 1.5 fF/um2 of area and 0.04 fF/um of edge
    c = cases.CMIM
    side = c["unit"] / 1000
    hand_pf = c["rows"] * c["columns"] * (side * side * 1.5e-3 + 4 * side * 40e-6)
    assert hand_pf == pytest.approx(0.6064, abs=1e-4)
