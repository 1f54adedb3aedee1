# ----------------------------------------------------------------------------
# tests/test_state_post.py  start-state figures of the .ic benches
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import state_post  # noqa: E402
from postlib import PostError  # noqa: E402

# a window of 10 uS from 2 to 12 uS and a nominal G of 7 uS
KNOWN = {"g_state_us": 7e-6, "g_low_us": 2e-6, "g_high_us": 12e-6}


def row_limit():
    rows = tomllib.loads((ROOT / "signoff" / "memcell.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "hold_state")["max"]


def figures(found, known=KNOWN):
    out = {}
    for name, value in state_post.start_figures(found, known):
        out.setdefault(name, []).append(value)
    return out


def test_hold_error_just_either_side_of_the_limit():
    limit = row_limit()
    for error, past in ((limit + 0.01, True), (limit - 0.01, False)):
        found = {"a_hold_set": 1.546, "a_hold_first": 1.546 + error * 1e-3}
        assert (figures(found)["hold_err_mv"][0] > limit) is past


def test_hold_error_of_either_sign_is_its_size():
    for sign in (1, -1):
        found = {"a_hold_set": 1.5, "a_hold_first": 1.5 + sign * 0.003}
        assert figures(found)["hold_err_mv"] == pytest.approx([3.0])


def test_g_distance_just_either_side_of_the_limit():
    # 5 % of the 10 uS window is 0.5 uS
    limit = row_limit()
    for g, past in ((7.501e-6, True), (7.499e-6, False), (6.499e-6, True), (6.501e-6, False)):
        found = {"a_hold_set": 1.5, "a_hold_first": 1.5, "a_g_first": g}
        assert (figures(found)["g_start_pct"][0] > limit) is past


def test_every_cell_is_reported_in_either_order():
    found = {"a_hold_set": 1.5, "a_hold_first": 1.51, "b_hold_set": 1.5, "b_hold_first": 1.502}
    assert figures(found)["hold_err_mv"] == pytest.approx([10.0, 2.0])
    swapped = {"b_hold_set": 1.5, "b_hold_first": 1.502, "a_hold_set": 1.5, "a_hold_first": 1.51}
    assert figures(swapped)["hold_err_mv"] == pytest.approx([2.0, 10.0])


def test_a_fallback_start_reads_far_from_the_hand_state():
    # both cells pinned near the ground plate: about 0.045 uS each, as the
    # extracted mc_pair read before the transient operating point was off
    found = {"a_hold_set": 1.546, "a_hold_first": 0.025, "a_g_first": 0.045e-6}
    out = figures(found)
    assert out["hold_err_mv"][0] == pytest.approx(1521.0)
    assert out["g_start_pct"][0] == pytest.approx((7 - 0.045) / 10 * 100)


@pytest.mark.parametrize("found, words", [
    ({"a_hold_set": 1.5}, "no a_hold_first"),
    ({"a_hold_first": 1.5, "a_g_first": 7e-6}, "no a_hold_set"),
    ({}, "names no cell"),
])
def test_missing_values_fail(found, words):
    with pytest.raises(PostError, match=words):
        figures(found)


def hand_file(tmp_path, table):
    path = tmp_path / "hand_states.json"
    path.write_text(json.dumps(table) if not isinstance(table, str) else table)
    return path


def test_hand_figures_are_read_in_siemens(tmp_path):
    path = hand_file(tmp_path, {"tt": {"g_state_us": 7, "g_low_us": 2, "g_high_us": 12}})
    assert state_post.hand("tt", path) == pytest.approx(KNOWN)


@pytest.mark.parametrize("corner, table, words", [
    ("", {"tt": {}}, "SIGNOFF_CORNER is not set"),
    ("nokit_hot", {"tt": {"g_state_us": 7, "g_low_us": 2, "g_high_us": 12}}, "no corner nokit_hot"),
    ("tt", {"tt": {"g_state_us": 7, "g_low_us": 2}}, "lacks a hand figure"),
    ("tt", {"tt": {"g_state_us": "seven", "g_low_us": 2, "g_high_us": 12}}, "lacks a hand figure"),
    ("tt", {"tt": {"g_state_us": 7, "g_low_us": 12, "g_high_us": 2}}, "no window"),
    ("tt", "{tt", "not JSON"),
])
def test_missing_or_garbled_hand_figures_fail(tmp_path, corner, table, words):
    with pytest.raises(PostError, match=words):
        state_post.hand(corner, hand_file(tmp_path, table))


def test_missing_hand_file_fails(tmp_path):
    with pytest.raises(PostError, match="does not exist"):
        state_post.hand("tt", tmp_path / "hand_states.json")


def test_committed_hand_figures_cover_every_corner():
    corners = [corner["name"] for corner in tomllib.loads((ROOT / "signoff" / "memcell.limits.toml").read_text())["corner"]]
    for corner in corners:
        known = state_post.hand(corner)
        assert known["g_low_us"] < known["g_state_us"] < known["g_high_us"]


def run_script(folder, *arguments, corner="tt"):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(BENCHES / "state_post.py"), *arguments], capture_output=True,
                          text=True, env=env)


def test_row_option_prints_each_figure_again_for_the_row(tmp_path):
    (tmp_path / "start.txt").write_text("r_hold_set = 1.546\nr_hold_first = 1.5462\nr_g_first = 8.4654e-06\n"
                                        "w_hold_set = 1.546\nw_hold_first = 1.546\n")
    plain = run_script(tmp_path)
    assert plain.returncode == 0, plain.stderr
    assert "hold_state" not in plain.stdout
    row = run_script(tmp_path, "--row")
    lines = [line.split(" = ") for line in row.stdout.splitlines()]
    assert [name for name, _ in lines] == ["hold_err_mv", "hold_state", "g_start_pct", "hold_state",
                                           "hold_err_mv", "hold_state"]
    assert float(lines[0][1]) == pytest.approx(0.2, rel=1e-3)
    assert float(lines[2][1]) == pytest.approx(0.0, abs=1e-3)


def test_script_exits_1_on_garbled_or_missing_input(tmp_path):
    assert run_script(tmp_path).returncode == 1
    (tmp_path / "start.txt").write_text("r_hold_set = 1.546\nr_hold_first = nope\n")
    failed = run_script(tmp_path)
    assert failed.returncode == 1 and "cannot read" in failed.stderr
    (tmp_path / "start.txt").write_text("r_hold_set = 1.546\nr_hold_first = 1.546\n")
    assert run_script(tmp_path, corner="nokit_cold").returncode == 1
