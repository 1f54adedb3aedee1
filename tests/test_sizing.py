# ----------------------------------------------------------------------------
# tests/test_sizing.py  hand analysis against hand calculations
# ----------------------------------------------------------------------------

import copy
import json
import math
import re
import tempfile
from pathlib import Path

import numpy as np
import pytest

from lawn_synapse import analysis, characterise, sizing

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def devices():
    return analysis.load_devices()


@pytest.fixture(scope="module")
def typical(devices):
    return analysis.analyse(sizing.sizes(), analysis.Corner("tt", devices))


def test_bias_currents_from_mirror_ratios(typical):
    # IBIAS through XB0 1.5/30: tails 4/20, XB1 0.3/20 into XB2 5.6/1, then XWT 0.3/10 and XFT 5.6/1
    assert typical["i0"] == pytest.approx(1e-6 * (4 / 20) / (1.5 / 30), rel=1e-9)
    assert typical["i0"] == pytest.approx(4e-6, rel=1e-9)
    assert typical["i_write"] == pytest.approx(1e-6 * (0.3 / 20) / (1.5 / 30) * (0.3 / 10) / 5.6, rel=1e-9)
    assert typical["i_write"] == pytest.approx(1.607e-9, rel=1e-3)
    assert typical["i_follower"] == pytest.approx(0.3e-6, rel=1e-9)


def test_integration_figures(typical, devices):
    hand_c = 4 * (18.4 ** 2 * 1.5e-15 + 4 * 18.4 * 40e-18)
    assert typical["c_hold"] == pytest.approx(hand_c, rel=1e-9)
    write = 0.3e-6 * 0.3 / 10 / 5.6
    assert typical["rc_equivalent"] == pytest.approx(hand_c * 0.5 / write, rel=1e-6)
    assert typical["step"] == pytest.approx(write * 10e-6 / hand_c, rel=1e-6)
    assert typical["step"] == pytest.approx(7.87e-3, rel=0.01)
    # 0.5 V / 1.607 nA is 311 Mohm of rhigh at 1360 ohm a square
    assert typical["rhigh_squares"] == pytest.approx(0.5 / write / 1360, rel=1e-6)
    slow = analysis.analyse(sizing.sizes(), analysis.Corner("ss_hot", devices))
    assert slow["c_hold"] == pytest.approx(1.1 * hand_c, rel=1e-9)


def test_supply_and_leakage_budget(typical):
    hand = 6 * typical["i0"] + 1e-6 + 0.3e-6 + typical["i_write"] + 0.3e-6 + 2 * typical["i_ctl_high"]
    assert typical["supply_high"] == pytest.approx(hand, rel=1e-6)
    window = typical["state_high"] - typical["state_low"]
    assert typical["leak_budget"] == pytest.approx(0.02 * window * typical["c_hold"] / 10e-3, rel=1e-9)
    # a 1 V window on 2 pF allows 4 pA
    assert 0.02 * 1.0 * 2e-12 / 10e-3 == pytest.approx(4e-12)


def test_pair_offset_from_the_kit_coefficient(devices):
    table = sizing.sizes()
    corner = analysis.Corner("tt", devices)
    plain = analysis.analyse(table, corner)
    patched = analysis.analyse(sizing.missized(table, "XM1", 2), corner)
    # input devices of 13.2 um by 2.2 um: 29.04 um2, a quarter of it when patched
    assert plain["offset_sigma"] == pytest.approx(7e-3 * math.sqrt(2 / 29.04), rel=1e-9)
    assert patched["offset_sigma"] == pytest.approx(7e-3 * math.sqrt(1 / 29.04 + 4 / 29.04), rel=1e-9)
    assert plain["offset_sigma"] == pytest.approx(1.837e-3, rel=1e-3)
    assert patched["pair_sigma"] > plain["pair_sigma"]


def test_mismatch_groups_by_hand(typical, devices):
    corner = analysis.Corner("tt", devices)
    # input pair: two offsets of 7 mV / sqrt(29.04 um2) on the 0.5 V read, in
    # each of two cells: 2 x 1.299 mV / 0.5 V = 0.520 %
    assert typical["sigma input pair"] == pytest.approx(2 * 7e-3 / math.sqrt(29.04) / 0.5, rel=1e-9)
    assert typical["sigma input pair"] == pytest.approx(5.196e-3, rel=1e-3)
    # tails 4 um by 20 um at I0, against the read current G(mid) x 0.5 V
    gm = corner.device["n"].gm_over_id(4.0, 20.0, typical["i0"])
    error = math.sqrt((0.005 ** 2 + (gm * 7e-3) ** 2) / 80 + (3e-3 / 4.0) ** 2)
    hand = 2 * error * typical["i0"] / (typical["g_mid"] * 0.5)
    assert typical["sigma tails"] == pytest.approx(hand, rel=1e-9)
    # the groups add in squares to the pair sigma, and leave out only the
    # write stage, follower, clamps and inverter: XW1, XW2 and XCH at 8 um2,
    # ten devices at 4 um2, XFT at 5.6 um2, XWT at 3 um2, XCL at 2 um2 and
    # 2 x 0.36 um2, so 75.32 um2
    total = math.sqrt(sum(typical[f"sigma {group}"] ** 2 for group, _ in analysis.GROUPS))
    assert total == pytest.approx(typical["pair_sigma"], rel=1e-9)
    grouped = sum(typical[f"area {group}"] for group, _ in analysis.GROUPS)
    assert typical["gate_area"] - grouped == pytest.approx(3 * 8 + 10 * 4 + 5.6 + 3 + 2 + 2 * 0.36, abs=1e-9)


def test_mismatch_grows_as_the_read_current_falls(devices):
    # the same sizes read at ss_hot, where G(mid) is lower, must give more
    table = sizing.sizes()
    typical = analysis.analyse(table, analysis.Corner("tt", devices))
    slow = analysis.analyse(table, analysis.Corner("ss_hot", devices))
    assert slow["g_mid"] < typical["g_mid"]
    assert slow["sigma tails"] > typical["sigma tails"]
    assert slow["sigma loads and output mirrors"] > typical["sigma loads and output mirrors"]


def test_conductance_rises_with_the_state(typical):
    assert 0 < typical["g_low"] < typical["g_mid"] < typical["g_high"]
    assert typical["state_low"] < typical["state_mid"] < typical["state_high"]


def test_injection_hand_value(typical):
    hold = sizing.HOLDCORE["inner_switch"]
    assert typical["injection"] > hold["w"] * 0.064 * analysis.COX * 3.3 / typical["c_hold"]
    assert typical["widening_to_fail"] == pytest.approx(0.02 / typical["injection_share"], rel=1e-9)


# ----------------------------------------------------------------------------
# device lookups on a device whose current is exactly exponential
# ----------------------------------------------------------------------------

def exponential(n=1.5, temp=27.0, gamma=0.5):
    ut = analysis.BOLTZMANN_Q * (temp + 273.15)
    vgs = np.arange(0.0, 2.5, 0.001)
    return analysis.Device("n", vgs, 1e-12 * np.exp(vgs / (n * ut)), n, gamma, ut)


def test_weak_inversion_lookups():
    device = exponential()
    ut = device.ut
    vgs = device.vgs_at(2, 1, 2e-9)
    assert vgs == pytest.approx(1.5 * ut * math.log(1e-9 / 1e-12), abs=1e-4)
    assert device.current_at(2, 1, vgs) == pytest.approx(2e-9, rel=1e-3)
    assert device.gm_over_id(2, 1, 2e-9) == pytest.approx(1 / (1.5 * ut), rel=1e-3)
    shift = 0.5 * (math.sqrt(0.8 + 1.0) - math.sqrt(0.8))
    assert device.vgs_at(2, 1, 2e-9, vsb=1.0) == pytest.approx(vgs + shift, abs=1e-6)


def test_lookup_outside_the_table_fails():
    with pytest.raises(analysis.AnalysisError, match="outside"):
        exponential().vgs_at(1, 1, 1e-20)


def test_mirror_error_hand_value(devices):
    corner = analysis.Corner("tt", devices)
    corner.device["n"] = exponential()
    table = {"a": {"kind": "n", "w": 4.0, "l": 4.0}, "b": {"kind": "n", "w": 4.0, "l": 4.0}}
    gm = 1 / (1.5 * corner.device["n"].ut)
    # each 4 um by 4 um device adds (Abeta^2 + (gm/Id Avt)^2) / 16 um2 and (3 nm / 4 um)^2
    hand = math.sqrt(2 * ((0.005 ** 2 + (gm * 7e-3) ** 2) / 16 + (3e-3 / 4) ** 2))
    assert analysis.mirror_error(corner, table, ["a", "b"], 1e-9) == pytest.approx(hand, rel=1e-3)


# ----------------------------------------------------------------------------
# checks and the worst corner
# ----------------------------------------------------------------------------

def test_worst_corner_in_either_order():
    found = {"a": {"x": 1.0}, "b": {"x": 2.0}}
    assert sizing.worst(found, "x", "min")[0] == "a"
    assert sizing.worst(found, "x", "max")[0] == "b"
    found = {"b": {"x": 2.0}, "a": {"x": 1.0}}
    assert sizing.worst(found, "x", "min")[0] == "a"
    assert sizing.worst(found, "x", "max")[0] == "b"


@pytest.mark.parametrize("key, bound, sense, text", sizing.CHECKS)
def test_each_check_just_past_its_bound(key, bound, sense, text):
    step = max(abs(bound) * 1e-3, 1e-6)
    inside = bound + step if sense == "min" else bound - step
    outside = bound - step if sense == "min" else bound + step
    for value, met in ((inside, True), (bound, True), (outside, False)):
        rows = {row[0]: row for row in sizing.checks({"tt": {k: (value if k == key else good(k)) for k, *_ in sizing.CHECKS}})}
        assert rows[text][4] is met, (text, value)


def good(key):
    """A value that meets the check of key."""
    bound, sense = next((b, s) for k, b, s, _ in sizing.CHECKS if k == key)
    return bound * 2 + 1 if sense == "min" else bound / 2 - 1


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def test_missing_and_garbled_devices(tmp_path):
    with pytest.raises(analysis.AnalysisError, match="does not exist"):
        analysis.load_devices(tmp_path / "devices.json")
    (tmp_path / "devices.json").write_text("{tt")
    with pytest.raises(analysis.AnalysisError, match="not JSON"):
        analysis.load_devices(tmp_path / "devices.json")


def test_unknown_corner(devices):
    with pytest.raises(analysis.AnalysisError, match="no corner nokit_hot"):
        analysis.Corner("nokit_hot", devices)


def test_committed_bench_parameters_are_current():
    text = sizing.bench_parameters(sizing.predictions())
    assert (ROOT / "design" / "bench_params.spice").read_text() == text


def test_committed_devices_match_a_fresh_sweep(devices):
    corner = characterise.corners()["tt"]
    with tempfile.TemporaryDirectory() as scratch:
        fresh = characterise.measure(corner, Path(scratch))
    for kind in ("nmos", "pmos"):
        assert fresh[kind]["vth"] == pytest.approx(devices["tt"][kind]["vth"], abs=1e-3)
        assert fresh[kind]["n"] == pytest.approx(devices["tt"][kind]["n"], rel=1e-3)


def test_areas(typical):
    assert typical["mim_area"] == pytest.approx(4 * 18.4 ** 2)
    hand = sum(device["w"] * device["l"] for device in sizing.sizes()["memcell"]["devices"].values())
    assert typical["gate_area"] == pytest.approx(hand)
    assert typical["gate_area"] == pytest.approx(1282.0, abs=0.01)


# ----------------------------------------------------------------------------
# write path and the planted faults
# ----------------------------------------------------------------------------

def exponential_p(n=1.5, temp=27.0):
    device = exponential(n, temp, gamma=0.0)
    device.kind = "p"
    return device


def test_write_offset_and_step_sigma_by_hand(devices):
    corner = analysis.Corner("tt", devices)
    corner.device["n"], corner.device["p"] = exponential(), exponential_p()
    gm = 1 / (1.5 * corner.device["n"].ut)
    unit = {"w": 1.0, "l": 4.0}
    d = {name: {"kind": kind, **unit} for name, kind in (
        ("XWE1", "n"), ("XWC", "n"), ("XWE2", "n"), ("XWS", "n"), ("XWD", "p"), ("XWU", "p"),
        ("XWT", "p"), ("XB2", "p"), ("XB1", "n"), ("XB0", "n"))}
    d["XW1"] = {"kind": "p", "w": 4.0, "l": 2.0}
    found = analysis.write_path(corner, d, {"write": 2e-9, "bias_p": 50e-9, "bias": 1e-6})

    # one 1 um by 4 um device: (Abeta^2 + (gm/Id Avt)^2) / 4 um2 + (3 nm / 1 um)^2
    def error(kind):
        beta, vt = {"n": (0.005, 7e-3), "p": (0.004, 4.5e-3)}[kind]
        return math.sqrt((beta ** 2 + (gm * vt) ** 2) / 4 + 3e-3 ** 2)

    up = math.sqrt(2 * error("n") ** 2 + 2 * error("p") ** 2)
    down = math.sqrt(2 * error("n") ** 2)
    tail = math.sqrt(2 * error("p") ** 2 + 2 * error("n") ** 2)
    # input devices of 4 um by 2 um: 4.5 mV um / sqrt(8 um2) and the current factor through gm/Id
    pair = math.sqrt(2) * math.hypot(4.5e-3 / math.sqrt(8), math.sqrt(0.004 ** 2 / 8 + (3e-3 / 4) ** 2) / gm)
    assert found["write_offset_pair"] == pytest.approx(pair, rel=1e-3)
    assert found["write_offset_mirrors"] == pytest.approx(math.hypot(up, down) / gm, rel=1e-3)
    assert found["step_sigma_up"] == pytest.approx(math.hypot(tail, up), rel=1e-3)
    assert found["step_sigma_down"] == pytest.approx(math.hypot(tail, down), rel=1e-3)
    # the up path runs through two mirrors, the down path through one
    assert found["step_sigma_up"] > found["step_sigma_down"]


def test_fault_copies_leave_the_sizes_alone():
    table = sizing.sizes()
    wide = sizing.widened(table, 60)
    small = sizing.missized(table, "XNA", 5)
    assert wide["holdcore"]["inner_switch"]["w"] == pytest.approx(30.0)
    assert table["holdcore"]["inner_switch"]["w"] == 0.5
    device, before = small["memcell"]["devices"]["XNA"], table["memcell"]["devices"]["XNA"]
    assert (device["w"], device["l"]) == pytest.approx((0.58, 4.0))
    assert device["w"] / device["l"] == pytest.approx(before["w"] / before["l"])
    assert (before["w"], before["l"]) == (2.9, 20.0)


def test_missized_device_weighs_most_in_dg(devices):
    shares = analysis.analyse(sizing.sizes(), analysis.Corner("ss_hot", devices))["mismatch"]
    assert shares[sizing.MISSIZED[0]] == pytest.approx(max(shares.values()), rel=1e-9)


def test_fault_predictions_cross_the_limits():
    found = sizing.predictions()
    assert min(figures["drift_widened"] for figures in found.values()) > 0.02
    assert max(found[name]["pair_sigma_missized"] for name in ("tt", "ss_hot", "ff_cold")) > 0.02


@pytest.mark.parametrize("patch, device, key, factor", [
    ("widened_hold_switch", None, "w", sizing.WIDENED),
    ("missized_pair_device", sizing.MISSIZED[0], "w", 1 / sizing.MISSIZED[1]),
    ("missized_pair_device", sizing.MISSIZED[0], "l", 1 / sizing.MISSIZED[1])])
def test_fault_patches_carry_the_sizes_that_sizing_predicts(patch, device, key, factor):
    text = (ROOT / "tests" / "faults" / f"{patch}.patch").read_text()
    assert text.startswith("Deliberate test bug")
    table = json.loads((ROOT / "design" / "sizes.json").read_text())
    entry = table["holdcore"]["inner_switch"] if device is None else table["memcell"]["devices"][device]
    removed = [line for line in text.splitlines() if line.startswith(f'-        "{key}": ')
               or line.startswith(f'-      "{key}": ')]
    added = [line for line in text.splitlines() if line.startswith(f'+        "{key}": ')
             or line.startswith(f'+      "{key}": ')]
    assert float(removed[0].split(":")[1].strip(" ,")) == entry[key]
    assert float(added[0].split(":")[1].strip(" ,")) == pytest.approx(entry[key] * factor)


def test_read_linearity_figures(typical):
    assert typical["tail_range"] == pytest.approx(2 * typical["i0"] / typical["g_high"], rel=1e-9)
    states = [typical[f"read_lin_{name}"] for name in ("low", "mid", "high")]
    assert typical["read_lin"] == max(states)
    # the MOS bridge saturates in weak inversion, so the low end reads worst
    assert typical["read_lin_low"] == max(states)


# ----------------------------------------------------------------------------
# derived sizes
# ----------------------------------------------------------------------------

def test_derived_currents_by_hand():
    devices = sizing.sizes()["memcell"]["devices"]
    # I0 of 4 uA from 1 uA through XB0 1.5/30 needs W/L of 0.2 at L 20 um
    assert devices["XT1"]["w"] == devices["XT2"]["w"] == pytest.approx(4.0)
    # 0.3 uA needs W/L of 0.015 at L 20 um
    assert devices["XB1"]["w"] == pytest.approx(0.3)
    # 1.6 nA from 0.3 uA through XB2 5.6/1 needs W/L of 0.02987, so L 10 um at W 0.3 um
    assert devices["XWT"]["l"] == pytest.approx(10.0)


def test_derived_bridge_meets_its_target_within_one_grid_step(devices):
    table = sizing.sizes()
    corner = analysis.Corner("tt", devices)
    width = table["memcell"]["devices"]["XRA"]["w"]
    assert table["memcell"]["devices"]["XRB"]["w"] == width

    def g_mid(value):
        trial = copy.deepcopy(table)
        trial["memcell"]["devices"]["XRA"]["w"] = trial["memcell"]["devices"]["XRB"]["w"] = value
        return analysis.analyse(trial, corner)["g_mid"]

    target = sizing.TARGETS["g_mid"]
    assert g_mid(width - sizing.GRID) < target < g_mid(width + sizing.GRID)


def test_bridge_target_out_of_reach_fails(devices, monkeypatch):
    monkeypatch.setitem(sizing.TARGETS, "g_mid", 1.0)
    start = {name: {"kind": kind, "w": w, "l": l} for name, (kind, w, l) in sizing.MEMCELL.items()}
    with pytest.raises(analysis.AnalysisError, match="no bridge width"):
        sizing.derive(start, analysis.Corner("tt", devices))


def test_every_size_is_inside_the_model_range():
    for name, device in sizing.sizes()["memcell"]["devices"].items():
        # a long device is a stack of gates of 10 um at most, each at least 0.45 um
        gates = math.ceil(device["l"] / 10.0 - 1e-9)
        assert 0.45 <= device["l"] / gates <= 10.0, name


@pytest.mark.parametrize("shares, expected", [
    ({"XNA": 0.004, "XCTL": 0.003}, "XNA"), ({"XCTL": 0.003, "XNA": 0.004}, "XNA"),
    ({"XM1": 0.002, "XNA": 0.001}, "XM1")])
def test_largest_share_in_either_order(shares, expected):
    assert sizing.largest_share({"mismatch": shares}) == (expected, max(shares.values()))


def test_breakdown_names_the_largest_share():
    text = sizing.breakdown(sizing.predictions())
    assert "largest share at tt: XNA" in text or "largest share at tt: XNP" in text


def test_committed_hand_states_are_current():
    found = sizing.predictions()
    assert json.loads((ROOT / "design" / "hand_states.json").read_text()) == sizing.hand_states(found)


def test_hand_state_lies_inside_the_window_at_every_corner():
    found = sizing.predictions()
    states = sizing.hand_states(found)
    assert states["vmid"] == pytest.approx(float(re.search(r"vmid = (\S+)", sizing.bench_parameters(found))[1]))
    for name in found:
        assert states[name]["g_low_us"] < states[name]["g_state_us"] < states[name]["g_high_us"]
