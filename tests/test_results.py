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
