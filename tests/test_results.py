# ----------------------------------------------------------------------------
# tests/test_results.py  the schematic results table
# ----------------------------------------------------------------------------

import json

import pytest

from lawn_synapse import results

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    (folder / "report.json").write_text(json.dumps({"version": "test", "verdict": "OPEN"}))


def test_corner_names_are_read_from_every_form(tmp_path):
    write_run(tmp_path, ["retention,ss_hot temp=85,1.0,%,schematic",
                         'mismatch,"tt, sigma of 40 samples",1.5,%,schematic',
                         "gmin,ff_cold,0.2,uS,schematic"])
    found = results.values(tmp_path / "spec" / "values.csv")
    assert found == {"retention": {"ss_hot": [1.0]}, "mismatch": {"tt": [1.5]}, "gmin": {"ff_cold": [0.2]}}


def test_worst_in_either_order():
    upper, lower = {"max": 2}, {"min": 4}
    assert results.worst(upper, [1.0, 3.0]) == 3.0
    assert results.worst(upper, [3.0, 1.0]) == 3.0
    assert results.worst(lower, [5.0, 4.5]) == 4.5
    assert results.worst(lower, [4.5, 5.0]) == 4.5


def test_limits_just_past():
    assert results.met({"max": 2}, 2.0)
    assert not results.met({"max": 2}, 2.0001)
    assert results.met({"min": 4}, 4.0)
    assert not results.met({"min": 4}, 3.9999)
    assert results.met({"max": 0}, 0)
    assert not results.met({"max": 0}, 1)


def test_table_marks_a_missed_corner(tmp_path):
    write_run(tmp_path, ['mismatch,"ss_hot, sigma of 40 samples",2.37,%,schematic',
                         'mismatch,"tt, sigma of 40 samples",1.9,%,schematic'])
    rows = {"mismatch": {"name": "mismatch", "max": 2, "unit": "%", "corners": ["tt", "ss_hot", "ff_cold"]}}
    text = results.table(rows, results.values(tmp_path / "spec" / "values.csv"), {}, ["tt", "ss_hot", "ff_cold", "sf_hot"])
    line = text.splitlines()[-1]
    assert "2.37 (missed)" in line
    assert "| not run |" in line
    assert "not asked" in line
    assert line.endswith("| missed |")


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(results.ResultsError, match="does not exist"):
        results.values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,value\nx,1\n")
    with pytest.raises(results.ResultsError, match="columns"):
        results.values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text(HEADER + "gmin,tt,fast,uS,schematic\n")
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.values(tmp_path / "values.csv")
    with pytest.raises(results.ResultsError, match="report.json"):
        results.write(tmp_path / "none", tmp_path / "out.md", predicted={})
    (tmp_path / "report.json").write_text("{verdict")
    with pytest.raises(results.ResultsError, match="not JSON"):
        results.write(tmp_path, tmp_path / "out.md", predicted={})


# ----------------------------------------------------------------------------
# write path: state step of the write_mc samples against the hand figures
# ----------------------------------------------------------------------------

def write_samples(folder, pairs, corner="tt"):
    for number, (up, down) in enumerate(pairs, 1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"wrong_way = 0\nup_mv = {up}\ndown_mv = {down}\n")


HAND = {"tt": {"step": 10e-3, "step_sigma_up": 0.2, "step_sigma_down": 0.1}}


def test_write_steps_read_every_sample(tmp_path):
    write_samples(tmp_path, [(6.0, 8.0), (7.0, 9.0)])
    write_samples(tmp_path, [(1.0, 1.0)], corner="ff_cold")
    assert results.write_steps(tmp_path) == {"up_mv": [6.0, 7.0], "down_mv": [8.0, 9.0]}


def test_step_table_by_hand(tmp_path):
    # 8 and 12 mV: mean 10, sigma 2.83, so 28.3 % against 20 %: ratio 1.41
    write_samples(tmp_path, [(8.0, 9.0), (12.0, 11.0)])
    text = results.step_table(results.write_steps(tmp_path), HAND)
    incremental, decremental = text.splitlines()[2:]
    assert "| 10.00 | 10.00 | 28.3 % | 20.0 % | 1.41 |" in incremental
    # 9 and 11 mV: 14.1 % against 10 %
    assert "| 14.1 % | 10.0 % | 1.41 |" in decremental


def test_step_table_flags_a_spread_just_past_agreement(tmp_path):
    # sigma over mean of 30.2 % and 29.7 % against 20 %: 1.51 is flagged, 1.48 is not
    write_samples(tmp_path, [(10 - 2.135, 10 - 2.1), (10 + 2.135, 10 + 2.1)])
    hand = {"tt": {"step": 10e-3, "step_sigma_up": 0.2, "step_sigma_down": 0.2}}
    incremental, decremental = results.step_table(results.write_steps(tmp_path), hand).splitlines()[2:]
    assert incremental.endswith("| 1.51 (outside 1.5 times) |")
    assert decremental.endswith("| 1.48 |")


def test_write_steps_missing_and_garbled(tmp_path):
    with pytest.raises(results.ResultsError, match="no write_mc run"):
        results.write_steps(tmp_path)
    write_samples(tmp_path, [(6.0, "nan")])
    with pytest.raises(results.ResultsError, match="no number for down_mv"):
        results.write_steps(tmp_path)
    (tmp_path / "tt_sample_1" / "run.log").write_text("up_mv = 6.0\n")
    with pytest.raises(results.ResultsError, match="no number for down_mv"):
        results.write_steps(tmp_path)
    (tmp_path / "tt_sample_1" / "run.log").write_text("up_mv = 6.0\ndown_mv = 7.0\n")
    with pytest.raises(results.ResultsError, match="a sigma needs two"):
        results.step_table(results.write_steps(tmp_path), HAND)
