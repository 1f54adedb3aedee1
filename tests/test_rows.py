# ----------------------------------------------------------------------------
# tests/test_rows.py  rows of several devices: nets, refusals, netlists
# ----------------------------------------------------------------------------

import pytest

from lawn_synapse.primitives import Block, device_row
from lawn_synapse.primitives.mos import row_netlist
from lawn_synapse.tech.rows import plan
from lawn_synapse.tech.templates import SizeError

PAIR = {"A": ("DA", "GA", "TAIL"), "B": ("DB", "GB", "TAIL")}
MIRROR = {"A": ("XA", "IN", "VSS"), "B": ("XB", "IN", "VSS")}
CASCODE = {"A": ("IN", "VC", "XA"), "B": ("OUT", "VC", "XB")}


def nets(pattern, devices, bulk="VSS"):
    return [column.net + ("*" if column.bulk else "") for column in plan(pattern, devices, bulk)[1]]


def row(pattern="DABBAD", devices=PAIR, kind="n", w=4000, l=1000):
    return device_row(Block("t"), "row", kind, w, l, pattern, devices, "VSS")


# ----------------------------------------------------------------------------
# columns
# ----------------------------------------------------------------------------

def test_pair_shares_its_tail_between_unlike_fingers():
    assert nets("DABBAD", PAIR) == ["VSS*", "DA", "TAIL", "DB", "TAIL", "DA", "VSS*"]


def test_cascode_row_isolates_devices_with_dummies():
    assert nets("DADBBDAD", CASCODE) == ["VSS*", "XA", "IN", "XB", "OUT", "XB", "IN", "XA", "VSS*"]


def test_even_run_takes_sources_at_both_ends():
    assert nets("DAAD", {"A": MIRROR["A"]}) == ["VSS*", "VSS", "XA", "VSS", "VSS*"]


def test_lone_finger_turns_its_drain_to_the_centre_on_either_side():
    # the same row mirrored, so the choice is tried from either side
    left = plan("DBDAAD", MIRROR, "VSS")[0][1]
    right = plan("DAADBD", MIRROR, "VSS")[0][4]
    assert (left.left, left.right) == ("VSS", "XB")
    assert (right.left, right.right) == ("XB", "VSS")


def test_dummy_terminals_follow_their_neighbours():
    fingers, _ = plan("DADBBDAD", CASCODE, "VSS")
    dummies = [(f.left, f.gate, f.right) for f in fingers if f.device is None]
    assert dummies == [("VSS", "VSS", "XA"), ("IN", "VSS", "XB"), ("XB", "VSS", "IN"), ("XA", "VSS", "VSS")]


def test_netlist_gives_one_instance_for_each_device_and_dummy():
    lines = row_netlist("", "n", 4000, 1000, "DABBAD", PAIR, "VSS")
    assert lines == [
        "XA DA GA TAIL VSS sg13_hv_nmos w=8u l=1u ng=2",
        "XB DB GB TAIL VSS sg13_hv_nmos w=8u l=1u ng=2",
        "XDUMMY1 VSS VSS DA VSS sg13_hv_nmos w=4u l=1u ng=1",
        "XDUMMY2 DA VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1",
    ]


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, text", [
    ("DAXD", "'X', which name no device"),
    ("Da-D", "'-', 'a', which name no device"),
    ("", "at least one letter"),
])
def test_unknown_letters_are_refused(pattern, text):
    with pytest.raises(SizeError, match=text):
        plan(pattern, PAIR, "VSS")


def test_device_without_a_finger_is_refused():
    with pytest.raises(SizeError, match="device B has no finger"):
        plan("DAAD", PAIR, "VSS")


def test_dummy_letter_cannot_name_a_device():
    with pytest.raises(SizeError, match="marks a dummy"):
        plan("DAD", {"D": ("X", "Y", "Z"), "A": ("X", "Y", "Z")}, "VSS")


def test_touching_devices_without_a_shared_net_are_refused():
    with pytest.raises(SizeError, match="put a dummy between them"):
        plan("DABBAD", CASCODE, "VSS")


def test_three_gate_nets_are_refused():
    devices = {**PAIR, "C": ("DC", "GC", "TAIL")}
    with pytest.raises(SizeError, match="3 gate nets"):
        plan("DABCD", devices, "VSS")


def test_inner_dummy_with_two_gate_nets_is_refused():
    with pytest.raises(SizeError, match="dummies at its ends only"):
        plan("DADBD", PAIR, "VSS")


def test_width_just_holds_its_straps():
    # three nets need tracks at 145, 645 and 1145 nm, so W of 1290 nm
    assert row(w=1290)
    with pytest.raises(SizeError, match="W of 1285 nm holds 2 source/drain straps"):
        row(w=1285)


def test_kit_minimum_width_and_length():
    with pytest.raises(SizeError, match="W of 295 nm is under 300"):
        row(w=295)
    assert row(l=450)
    with pytest.raises(SizeError, match="L of 445 nm is under 450 nm"):
        row(l=445)
    assert row(kind="p", l=400)
    with pytest.raises(SizeError, match="L of 395 nm is under 400 nm"):
        row(kind="p", l=395)


# ----------------------------------------------------------------------------
# series units
# ----------------------------------------------------------------------------

SERIES = {"A": ("DA", "G", "VSS", 2), "B": ("DB", "G", "VSS", 2)}


def test_series_units_open_into_gates_with_inner_columns():
    fingers, columns = plan("DABBAD", SERIES, "VSS")
    assert len(fingers) == 10
    assert [column.net for column in columns] == [
        "VSS", "DA", "A1.1", "VSS", "B1.1", "DB", "B2.1", "VSS", "A2.1", "DA", "VSS"]
    assert [column.inner for column in columns].count(True) == 4
    assert [(f.device, f.unit) for f in fingers[1:3]] == [("A", 1), ("A", 1)]


def test_series_netlist_gives_one_instance_for_each_gate():
    lines = row_netlist("T", "n", 2000, 1000, "DABBAD", SERIES, "VSS")
    assert "XTA1_1 DA G TA1_1 VSS sg13_hv_nmos w=2u l=1u ng=1" in lines
    assert "XTA1_2 TA1_1 G VSS VSS sg13_hv_nmos w=2u l=1u ng=1" in lines
    assert len(lines) == 10


@pytest.mark.parametrize("steps", [0, -1, 1.5, "2"])
def test_series_count_must_be_whole_and_positive(steps):
    with pytest.raises(SizeError, match="gates in series"):
        plan("DAD", {"A": ("DA", "G", "VSS", steps)}, "VSS")


# ----------------------------------------------------------------------------
# dummies of their own length
# ----------------------------------------------------------------------------

def test_dummy_at_the_kit_minimum_takes_a_pitch_of_its_own():
    # a 0.45 um dummy beside 10 um gates: its pitch is 0.45 + 2 Cnt.f + Cnt.a = 0.83 um
    block = Block("t")
    device_row(block, "row", "n", 2000, 10000, "DABD", PAIR, "VSS", dummy=450)
    columns = block.parts["row"].params["columns"]
    assert [b - a for a, b in zip(columns, columns[1:])] == [830, 10380, 10380, 830]
    lines = row_netlist("", "n", 2000, 10000, "DABD", PAIR, "VSS", dummy=450)
    assert "XA DA GA TAIL VSS sg13_hv_nmos w=2u l=10u ng=1" in lines
    assert [line for line in lines if "DUMMY" in line] == [
        "XDUMMY1 VSS VSS DA VSS sg13_hv_nmos w=2u l=0.45u ng=1",
        "XDUMMY2 DB VSS VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1"]


def test_dummy_under_the_kit_minimum_is_refused():
    with pytest.raises(SizeError, match="dummy L of 445 nm is under 450 nm"):
        device_row(Block("t"), "row", "n", 2000, 10000, "DABD", PAIR, "VSS", dummy=445)
    with pytest.raises(SizeError, match="dummy L of 445 nm is under 450 nm"):
        row_netlist("", "n", 2000, 10000, "DABD", PAIR, "VSS", dummy=445)


def test_dummies_tied_at_the_top_stand_at_the_ends():
    block = Block("t")
    device_row(block, "row", "n", 2000, 1000, "DAAD", {"A": MIRROR["A"]}, "VSS", dummy=450, tie="top")
    pins = block.parts["row"].pins
    assert {"bulk_left", "bulk_right"} <= set(pins)
    assert block.pin_box("row", "bulk_left")[0][1] > block.active("row")[1][1]
    with pytest.raises(SizeError, match="at the row's ends only"):
        device_row(Block("t"), "row", "n", 2000, 1000, "DADAD", {"A": MIRROR["A"]}, "VSS", tie="top")
