# ----------------------------------------------------------------------------
# tests/test_operating.py  operating-point hints and the decks that use them
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lawn_synapse import operating

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3


def sample(**change):
    found = {net: 0.5 for net in operating.NETS}
    found["hold"] = 1.546
    found.update(change)
    return found


def text(found):
    return "\n".join(f"{net} = {value}" for net, value in found.items()) + "\n"


def test_parse_reads_every_net():
    found = operating.parse(text(sample(vbp=2.66)), VDD)
    assert found["vbp"] == pytest.approx(2.66) and found["hold"] == pytest.approx(1.546)


@pytest.mark.parametrize("body, words", [
    ("ibias = 1.2\n", "lacks"),
    ("ibias = one\n", "cannot read"),
    ("ibias 1.2\n", "cannot read"),
])
def test_missing_or_garbled_op_fails(body, words):
    with pytest.raises(operating.OperatingError, match=words):
        operating.parse(body, VDD)


@pytest.mark.parametrize("value, refused", [(VDD + 0.11, True), (VDD + 0.09, False), (-0.11, True), (-0.09, False)])
def test_a_net_past_the_supply_fails(value, refused):
    if refused:
        with pytest.raises(operating.OperatingError, match="outside the 3.3 V supply"):
            operating.parse(text(sample(e3=value)), VDD)
    else:
        operating.parse(text(sample(e3=value)), VDD)


def test_hints_refer_to_the_rail_on_their_side_of_vcm():
    points = {3.3: sample(vbp=2.662, e1=0.182, a=1.651, b=1.649, sb=3.3, z=1.2)}
    written = operating.lines(points, 1.65, "nsx")
    assert ".param nsx_vbp = {vdd - 0.638}" in written
    assert ".param nsx_e1 = {0.182}" in written
    assert ".param nsx_a = {vdd - 1.649}" in written
    assert ".param nsx_b = {1.649}" in written
    assert ".param nsx_sb = {vdd}" in written
    assert ".param nsx_z = {vmid}" in written


def test_hints_take_the_point_of_the_nearest_supply():
    points = {3.0: sample(e1=0.174, vbp=2.437), 3.3: sample(e1=0.182, vbp=2.662), 3.6: sample(e1=0.289, vbp=2.887)}
    written = operating.lines(points, 1.65, "nsx")
    assert ".param nsx_e1 = {(vdd < 3.150 ? 0.174 : vdd < 3.450 ? 0.182 : 0.289)}" in written
    assert ".param nsx_vbp = {vdd - (vdd < 3.150 ? 0.563 : vdd < 3.450 ? 0.638 : 0.713)}" in written


@pytest.mark.parametrize("vdd, picked", [(2.9, 1.0), (3.14, 1.0), (3.16, 2.0), (3.44, 2.0), (3.46, 3.0), (3.7, 3.0)])
def test_choice_just_either_side_of_each_midpoint(vdd, picked):
    expression = operating.choice([(3.0, 1.0), (3.3, 2.0), (3.6, 3.0)])
    assert evaluate(expression, vdd) == picked


def evaluate(expression, vdd):
    """The nested 'a < b ? x : y' of choice(), evaluated as ngspice does."""
    text = expression.strip("()")
    while "?" in text:
        condition, rest = text.split("?", 1)
        first, text = rest.split(":", 1)
        if eval(condition.replace("vdd", repr(vdd))):
            return float(first)
    return float(text)


def test_corners_on_one_supply_at_two_temperatures_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\nvdd = 3.0\ntemp = 85\n[[corner]]\nname = "b"\nvdd = 3.0\ntemp = -40\n')
    with pytest.raises(operating.OperatingError, match="85 C and -40 C"):
        operating.conditions(limits)


def test_supplies_of_the_specification_each_have_one_temperature():
    assert operating.conditions() == [(3.0, 85.0), (3.3, 27.0), (3.6, -40.0)]


def test_committed_hints_match_a_fresh_operating_point():
    fresh = ROOT / "build" / "test_nodeset.spice"
    fresh.parent.mkdir(exist_ok=True)
    assert operating.main(["--out", str(fresh)]) == 0
    assert fresh.read_text() == (ROOT / "design" / "nodeset.spice").read_text()


def hinted_cells(deck):
    """{instance: prefix} of each complete .nodeset block, and the instances whose hold node has .ic."""
    text = re.sub(r"\n\+", " ", deck)
    blocks = {}
    for line in re.findall(r"(?m)^\.nodeset .*$", text):
        pairs = re.findall(r"v\(([\w.]+)\)=\{(\w+?)_(\w+)\}", line)
        instances = {name.split(".")[0] for name, _, _ in pairs if "." in name}
        prefixes = {prefix for _, prefix, _ in pairs}
        nets = {net for name, _, net in pairs if "." in name}
        assert len(instances) == 1 and len(prefixes) == 1, line[:80]
        assert nets == set(operating.NETS) - {"ibias"}, line[:80]
        blocks[instances.pop()] = prefixes.pop()
    held = set(re.findall(r"v\((\w+)\.hold\)\s*=", " ".join(re.findall(r"(?m)^\.ic .*$", text))))
    return blocks, held


@pytest.mark.parametrize("bench", ["mc_pair", "hold_state", "zc_mc", "hyst", "write_mc", "read_lin"])
def test_every_cell_set_by_ic_has_its_hints(bench):
    blocks, held = hinted_cells((ROOT / "benches" / f"{bench}.sp").read_text())
    assert held and held == set(blocks)
    assert set(blocks.values()) <= set(operating.PREFIX.values())


def test_a_deck_without_hints_is_found():
    deck = ".ic v(xdut.hold) = {vmid}\n"
    blocks, held = hinted_cells(deck)
    assert held == {"xdut"} and blocks == {}
