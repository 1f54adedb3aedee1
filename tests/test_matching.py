# ----------------------------------------------------------------------------
# tests/test_matching.py  pair centroids and mirror finger order from GDS
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from lawn_synapse import layout, matching
from lawn_synapse.cells import primitive_tests as cases
from lawn_synapse.primitives import Block, device_row, guard
from lawn_synapse.primitives.mirror import to_ring
from lawn_synapse.tech.writer import Writer

GRID = 5
MIRRORS = {"pt_nmirror": (cases.NMIRROR, "VSS"), "pt_pmirror": (cases.PMIRROR, "VDD")}
MIRROR_DRAINS = {"XA": "A", "IN": "A", "XB": "B", "OUT": "B"}
PAIR_DRAINS = {"DA": "A", "DB": "B"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The GDS folder that make layout wrote when LAWN_GDS names it, else a fresh build."""
    names = ["pt_pair", *MIRRORS]
    if os.environ.get("LAWN_GDS"):
        folder = Path(os.environ["LAWN_GDS"])
        missing = [name for name in names if not (folder / f"{name}.gds").is_file()]
        assert not missing, f"{folder} lacks {', '.join(missing)}.gds"
        return folder
    folder = tmp_path_factory.mktemp("matching")
    layout.build(names, folder)
    return folder


def draw(tmp_path, name, kind, w, l, pattern, devices, bulk, labels):
    """One device row in its ring, with the drain straps labelled."""
    block = Block(name)
    device_row(block, "row", kind, w, l, pattern, devices, bulk)
    guard(block, "ring", "p" if kind == "n" else "n", ["row"], net=bulk)
    for pin, side in (("bulk", "left"), ("bulk_left", "left"), ("bulk_right", "right")):
        if pin in block.parts["row"].pins:
            to_ring(block, block.pin_box("row", pin), "ring", side)
    for net in labels:
        (x0, y0), (x1, y1) = block.pin_box("row", f"sd_{net}")
        block.port(net, "Metal2", x0, y0, x1, y1)
    for net in {gate for _, gate, _ in devices.values()}:
        (x0, y0), (x1, y1) = block.pin_box("row", f"g_{net}")
        block.port(net, "Metal1", x0, y0, x1, y1)
    (x0, y0), (x1, y1) = block.pin_box("ring", "s")
    block.port(bulk, "Metal1", x0, y0, x1, y1)
    writer = Writer(block.tech)
    return writer.write(tmp_path / f"{name}.gds", block.write(writer))


# ----------------------------------------------------------------------------
# the built test cells
# ----------------------------------------------------------------------------

def test_pair_centroids_coincide(built):
    found = matching.rows(built / "pt_pair.gds", PAIR_DRAINS, "VSS")
    miss = matching.centroid_miss(matching.centroids(found, "AB"), GRID)
    assert miss is None, f"pt_pair: {miss}"


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_finger_order(built, name):
    sizes, rail = MIRRORS[name]
    found = matching.rows(built / f"{name}.gds", MIRROR_DRAINS, rail)
    assert len(found) == 2, f"{name}: {len(found)} rows, not a mirror row and a cascode row"
    miss = matching.order_miss(found, sizes["pattern"])
    assert miss is None, f"{name}: {miss}"


# ----------------------------------------------------------------------------
# broken cases drawn here
# ----------------------------------------------------------------------------

def test_swapped_fingers_on_one_gate_net_are_found(tmp_path):
    # the first A and the first B of DADBBDAD change places; every gate stays on IN
    devices = {"A": ("XA", "IN", "VSS"), "B": ("XB", "IN", "VSS")}
    path = draw(tmp_path, "swapped", "n", 2000, 2000, "DBDABDAD", devices, "VSS", ("XA", "XB"))
    found = matching.rows(path, {"XA": "A", "XB": "B"}, "VSS")
    assert {gate.gate_net for gate in found[0].gates if gate.device != "D"} == {"IN"}
    assert matching.order(found[0]) == "DBDABDAD"
    assert "differs from its pattern DADBBDAD" in matching.order_miss(found, "DADBBDAD")


def test_moved_pair_finger_shifts_the_centroids_by_hand_value(tmp_path, kit):
    # DAABBD: A on gates 1 and 2, B on 3 and 4, so the centroids lie two
    # gate pitches apart, 2 x (L + 2 Cnt.f + Cnt.a) = 2 x (1000 + 220 + 160) nm
    devices = {"A": ("DA", "GA", "TAIL"), "B": ("DB", "GB", "TAIL")}
    path = draw(tmp_path, "moved", "n", 4000, 1000, "DAABBD", devices, "VSS", ("DA", "DB"))
    centres = matching.centroids(matching.rows(path, PAIR_DRAINS, "VSS"), "AB")
    assert centres["B"][0] - centres["A"][0] == 2760
    assert centres["B"][1] == centres["A"][1]
    assert "differ by (+2760, +0) nm" in matching.centroid_miss(centres, GRID)


def test_centroids_one_grid_step_apart_pass_and_two_fail():
    assert matching.centroid_miss({"A": (0, 0), "B": (5, -5)}, GRID) is None
    assert matching.centroid_miss({"A": (10, 0), "B": (0, 0)}, GRID) is not None
    assert matching.centroid_miss({"A": (0, 0), "B": (10, 0)}, GRID) is not None
    assert matching.centroid_miss({"A": (0, 10), "B": (0, 0)}, GRID) is not None
    assert matching.centroid_miss({"A": (0, 0), "B": (0, 10)}, GRID) is not None


def test_unlabelled_drains_name_no_device(tmp_path):
    devices = {"A": ("DA", "GA", "TAIL"), "B": ("DB", "GB", "TAIL")}
    path = draw(tmp_path, "bare", "n", 4000, 1000, "DABBAD", devices, "VSS", ())
    found = matching.rows(path, PAIR_DRAINS, "VSS")
    assert matching.order(found[0]) == "D????D"
    with pytest.raises(matching.MatchingError, match="no gate of device A, B"):
        matching.centroids(found, "AB")
    assert matching.order_miss(found, "DABBAD") is not None
    assert matching.order_miss([], "DABBAD") is not None


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(matching.MatchingError, match="does not exist"):
        matching.rows(tmp_path / "absent.gds", PAIR_DRAINS, "VSS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(matching.MatchingError, match="cannot be read"):
        matching.rows(garbled, PAIR_DRAINS, "VSS")


@pytest.mark.parametrize("kind, rail, pattern", [("n", "VSS", "DBBDAADBBD"), ("p", "VDD", "DADBBDAD")])
def test_other_ratio_of_each_kind_keeps_its_order(tmp_path, kind, rail, pattern):
    # the test cells are a 1:1 nmos and a 1:2 pmos mirror; these are the other two
    from lawn_synapse import check_layout
    from lawn_synapse.primitives import cascoded_mirror
    block = Block(f"mirror_{kind}")
    found = cascoded_mirror(block, "cm", kind, 2000, 2000, 1000, pattern)
    for net, layer in (("IN", "Metal2"), ("OUT", "Metal2"), ("XA", "Metal3"), ("XB", "Metal3"), (rail, "Metal1")):
        (x0, y0), (x1, y1) = found[net]
        block.port(net, layer, x0, y0, x1, y1)
    writer = Writer(block.tech)
    path = writer.write(tmp_path / f"{block.name}.gds", block.write(writer))
    assert matching.order_miss(matching.rows(path, MIRROR_DRAINS, rail), pattern) is None
    assert check_layout.run([path]) == 0
