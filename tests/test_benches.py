# ----------------------------------------------------------------------------
# tests/test_benches.py  memcell benches on an ideal cell of known figures
# ----------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lawn_synapse import sizing

ROOT = Path(__file__).resolve().parent.parent
MOCK = ROOT / "tests" / "cases" / "mock_memcell.spice"
POSTS = {"hyst": "hyst_post.py", "pulse": "pulse_post.py", "retention": "retention_post.py", "zc_mc": "zc_post.py",
         "read_lin": "read_lin_post.py", "mc_pair": "state_post.py", "write_mc": "state_post.py",
         "hold_state": "state_post.py", "sedge_stress": "state_post.py"}


def run(bench, folder, mock=MOCK, edit=None):
    """The deck as signoff would run it, with the ideal cell in place of memcell; edit changes its text."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = (edit(text) if edit else text).splitlines()
    header = [lines[0], f".param vdd=3.3 vmid=1.0 tmid=0.3m ibias=1u vcm=1.65 cbias={sizing.CBIAS_PF:g}p",
              f".include {ROOT / 'design' / 'nodeset.spice'}", f".include {mock}"]
    (folder / "run.sp").write_text("\n".join(header + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    output = result.stdout
    if bench in POSTS:
        post = subprocess.run([sys.executable, str(ROOT / "benches" / POSTS[bench])], capture_output=True,
                              text=True, env={"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "PATH": "/usr/bin:/bin"})
        assert post.returncode == 0, post.stderr
        output += post.stdout
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        found.setdefault(name, []).append(float(value))
    return found


def test_window(tmp_path):
    found = run("window", tmp_path)
    assert found["gmin_us"][0] == pytest.approx(0.05, rel=1e-3)
    assert found["gmax_us"][0] == pytest.approx(0.25, rel=1e-3)
    assert found["gmax_gmin"][0] == pytest.approx(5.0, rel=1e-3)
    # 10 uA in the cell and the 1 uA bias current, counted too
    assert found["idd_ua"] == pytest.approx([11.0] * 6, rel=1e-3)


def test_hyst(tmp_path):
    found = run("hyst", tmp_path)
    assert found["zero_cross_1k_pct"][0] < 0.1
    # the ideal cell's lobe area falls as 1/f
    assert found["lobe_fall_ratio"] == pytest.approx([1.5, 5 / 1.5, 2.0], rel=0.02)


def test_pulse(tmp_path):
    # 10 mV a pulse over a 1.2 V state range: 120 pulses, 96 from 10 to 90 %
    found = run("pulse", tmp_path)
    assert found["steps_inc"][0] == pytest.approx(96, abs=1)
    assert found["steps_dec"][0] == pytest.approx(96, abs=1)


def test_pulse_decremental_train_starts_from_the_high_end(tmp_path):
    # 5 mV a pulse: the incremental train ends at 83 %, inside the band that the
    # decremental one is counted over, so the deck programs the high end first.
    # The decremental train then passes 90 % at pulse 24 and runs out at 200.
    slow = tmp_path / "slow.spice"
    slow.write_text(MOCK.read_text().replace(".param k=2000", ".param k=1000"))
    folder = tmp_path / "bench"
    folder.mkdir()
    found = run("pulse", folder, slow)
    assert found["steps_inc_reached"] == [0]
    assert found["steps_dec_reached"] == [0]
    assert found["steps_dec"][0] == pytest.approx(176, abs=1)


def test_retention(tmp_path):
    found = run("retention", tmp_path)
    assert found["window_ratio"][0] == pytest.approx(5.0, rel=1e-3)
    assert found["drift_pct"][0] < 0.05


def test_mc_pair(tmp_path):
    found = run("mc_pair", tmp_path)
    assert found["ga_us"][0] == pytest.approx(0.15, rel=1e-3)
    assert abs(found["dg_pct"][0]) < 1e-6


def test_array(tmp_path):
    found = run("array", tmp_path)
    assert found["wrong_cells"] == [0]
    assert found["disturb_pct"][0] < 1e-3


@pytest.fixture
def reversed_mock(tmp_path):
    """The ideal cell with the state's sense swapped: a positive voltage raises G."""
    text = MOCK.read_text().replace(".param k=2000", ".param k=-2000")
    text = text.replace("(v(P,N) > 0) && (v(hold) < xhi)", "(v(P,N) < 0) && (v(hold) < xhi)")
    text = text.replace("(v(P,N) < 0) && (v(hold) > xlo)", "(v(P,N) > 0) && (v(hold) > xlo)")
    path = tmp_path / "reversed.spice"
    path.write_text(text)
    return path


def test_pulse_fails_on_a_reversed_cell(tmp_path, reversed_mock):
    with pytest.raises(AssertionError, match="no window to step through"):
        run("pulse", tmp_path, reversed_mock)


def test_window_sees_a_reversed_cell(tmp_path, reversed_mock):
    found = run("window", tmp_path, reversed_mock)
    assert found["gmax_gmin"][0] == pytest.approx(0.2, rel=1e-3)


def test_array_counts_cells_that_cannot_be_written(tmp_path):
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(MOCK.read_text().replace(".param k=2000", ".param k=0"))
    folder = tmp_path / "bench"
    folder.mkdir()
    found = run("array", folder, stuck)
    assert found["wrong_cells"] == [4]


def test_sedge(tmp_path):
    found = run("sedge", tmp_path)
    assert found["dump_pct"] == pytest.approx([0.0, 0.0], abs=0.01)


def test_sedge_stress_passes_every_edge(tmp_path):
    # 10 mV a pulse from the 1.0 V state: 20 incremental pulses down to 0.8 V,
    # 26 decremental up to 1.06 V, and the later trains end on the 0.4 V clamp
    found = run("sedge_stress", tmp_path)
    assert found["edges_completed"] == [2000]
    assert found["edges_driven"] == [2000]
    assert found["edges_missed"] == [0]
    assert found["hold_most"][0] == pytest.approx(1.06, abs=0.01)
    assert found["hold_least"][0] == pytest.approx(0.4, abs=0.01)
    assert found["hold_err_mv"] == pytest.approx([0], abs=1e-6)


@pytest.mark.parametrize("past, edges", [("- 1n", 20), ("+ 1n", 21)])
def test_sedge_stress_counts_an_edge_once_its_ramp_has_ended(tmp_path, past, edges):
    # a run that ends just before or just after the end of the 11th rising ramp
    end = f".tran 0.1u {{t0 + 10 * period + edge {past}}} 0 2u"
    found = run("sedge_stress", tmp_path, edit=lambda text: text.replace(".tran 0.1u {tend} 0 2u", end))
    assert found["edges_completed"] == [edges]
    assert found["edges_driven"] == [2000]
    assert found["edges_missed"] == [2000 - edges]


def test_write_mc(tmp_path):
    # five 10 mV steps from the 1.0 V state: 0.2 uS x 0.05 / 1.2 over 0.15 uS
    found = run("write_mc", tmp_path)
    assert found["wrong_way"] == [0]
    assert found["up_pct"][0] == pytest.approx(100 * 0.2 * 0.05 / 1.2 / 0.15, rel=0.02)
    assert found["down_pct"][0] == pytest.approx(100 * 0.2 * 0.05 / 1.2 / 0.15, rel=0.02)


def test_write_mc_counts_a_reversed_cell(tmp_path, reversed_mock):
    assert run("write_mc", tmp_path, reversed_mock)["wrong_way"] == [2]


# the ideal cell at the 1.0 V state: 0.25 - 0.2 x 0.6 / 1.2 = 0.15 uS, against
# the hand G of the nominal state at tt over the hand window at tt
def hand_distance(g_us=0.15):
    known = json.loads((ROOT / "design" / "hand_states.json").read_text())["tt"]
    return abs(g_us - known["g_state_us"]) / (known["g_high_us"] - known["g_low_us"]) * 100


def test_mc_pair_start_state(tmp_path):
    found = run("mc_pair", tmp_path)
    assert found["hold_err_mv"] == pytest.approx([0, 0], abs=1e-6)
    assert found["g_start_pct"] == pytest.approx([hand_distance()] * 2, rel=1e-3)


def test_hold_state_prints_every_start_under_the_row_name(tmp_path):
    found = run("hold_state", tmp_path)
    assert found["hold_err_mv"] == pytest.approx([0, 0, 0], abs=1e-6)
    assert found["g_start_pct"] == pytest.approx([hand_distance()] * 2, rel=1e-3)


def test_start_figures_of_the_sine_and_read_benches(tmp_path):
    for bench, holds in (("zc_mc", 1), ("hyst", 4), ("read_lin", 3), ("write_mc", 1)):
        folder = tmp_path / bench
        folder.mkdir()
        found = run(bench, folder)
        assert found["hold_err_mv"] == pytest.approx([0] * holds, abs=1e-3), bench
