# ----------------------------------------------------------------------------
# tests/test_post.py  post scripts of the memcell benches
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import hyst_post  # noqa: E402
import pulse_post  # noqa: E402
import read_lin_post  # noqa: E402
import retention_post  # noqa: E402
import zc_post  # noqa: E402
from postlib import PostError  # noqa: E402


def figures(module, folder):
    found = {}
    for name, value in module.compute(folder):
        found.setdefault(name, []).append(value)
    return found


# ----------------------------------------------------------------------------
# retention
# ----------------------------------------------------------------------------

def write_retention(folder, gmin=1e-7, gmax=5e-7, drifts=None):
    drifts = drifts or {}
    lines = [f"gmin = {gmin}", f"gmax = {gmax}"]
    for state in retention_post.STATES:
        for hold in retention_post.HOLDS:
            before = gmin + 0.5 * (gmax - gmin)
            lines.append(f"{state}_{hold}_before = {before}")
            lines.append(f"{state}_{hold}_after = {before + drifts.get((state, hold), 0.0)}")
    (folder / "retention.txt").write_text("\n".join(lines) + "\n")


def test_retention_drift_just_past_limit(tmp_path):
    write_retention(tmp_path, drifts={("mid", "pos"): 0.0201 * 4e-7})
    assert figures(retention_post, tmp_path)["drift_pct"][0] == pytest.approx(2.01)


def test_retention_takes_the_worst_in_either_order(tmp_path):
    write_retention(tmp_path, drifts={("low", "zero"): 0.01 * 4e-7, ("high", "neg"): -0.03 * 4e-7})
    assert figures(retention_post, tmp_path)["drift_pct"][0] == pytest.approx(3.0)
    write_retention(tmp_path, drifts={("low", "zero"): -0.03 * 4e-7, ("high", "neg"): 0.01 * 4e-7})
    assert figures(retention_post, tmp_path)["drift_pct"][0] == pytest.approx(3.0)


def test_retention_collapsed_window_prints_100(tmp_path):
    write_retention(tmp_path, gmin=1e-7, gmax=3.99e-7)
    found = figures(retention_post, tmp_path)
    assert found["drift_pct"] == [100.0]
    assert found["window_ratio"][0] == pytest.approx(3.99)
    write_retention(tmp_path, gmin=1e-7, gmax=4.0e-7)
    assert figures(retention_post, tmp_path)["drift_pct"] == [0.0]


def test_retention_pinned_state_prints_100(tmp_path):
    # a shorted hold capacitor: both ends read the same G
    write_retention(tmp_path, gmin=2e-7, gmax=2e-7)
    assert figures(retention_post, tmp_path)["drift_pct"] == [100.0]


def test_retention_refuses_non_positive_gmin(tmp_path):
    write_retention(tmp_path, gmin=-1e-7, gmax=5e-7)
    with pytest.raises(PostError, match="not positive"):
        figures(retention_post, tmp_path)


def test_retention_missing_and_garbled_input(tmp_path):
    with pytest.raises(PostError, match="not written"):
        figures(retention_post, tmp_path)
    (tmp_path / "retention.txt").write_text("gmin = 1e-7\ngmax = 5e-7\n")
    with pytest.raises(PostError, match="lacks"):
        figures(retention_post, tmp_path)
    write_retention(tmp_path)
    with open(tmp_path / "retention.txt", "a") as handle:
        handle.write("mid_pos_after = nan?\n")
    with pytest.raises(PostError, match="cannot read"):
        figures(retention_post, tmp_path)


# ----------------------------------------------------------------------------
# hysteresis
# ----------------------------------------------------------------------------

def memristor_wave(frequency, offset=0.0, points=2000, rate=2000.0, g0=2e-7, dg=1e-7):
    """A flux-controlled memristor: G falls with the integral of V (decremental)."""
    rows = []
    period = 1 / frequency
    for k in range(points + 1):
        t = 2 * period * k / points
        v = math.sin(2 * math.pi * frequency * t)
        flux = (1 - math.cos(2 * math.pi * frequency * t)) / (2 * math.pi * frequency)
        g = g0 - dg * rate * flux
        rows.append((t, v, g * v + offset))
    return rows


def write_wave(folder, tag, rows, names=("time", "vd", "ip")):
    text = " ".join(names) + "\n" + "".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows)
    (folder / f"hyst_{tag}.txt").write_text(text)


def write_hyst(folder, offset=0.0):
    for tag, frequency in hyst_post.FREQUENCIES:
        write_wave(folder, tag, memristor_wave(frequency, offset))


def test_hyst_pinched_loop_has_no_zero_crossing_current(tmp_path):
    write_hyst(tmp_path)
    found = figures(hyst_post, tmp_path)
    assert found["zero_cross_1k_pct"][0] < 0.05
    assert len(found["lobe_fall_ratio"]) == 3
    # the lobe area of this memristor falls as 1/f
    expected = [1.5, 5 / 1.5, 2.0]
    for ratio, hand in zip(found["lobe_fall_ratio"], expected):
        assert ratio == pytest.approx(hand, rel=0.02)


def test_hyst_offset_current_sets_the_figure(tmp_path):
    write_hyst(tmp_path, offset=4e-9)
    rows = memristor_wave(1e3, 4e-9)
    peak = max(abs(row[2]) for row in rows[len(rows) // 2:])
    assert figures(hyst_post, tmp_path)["zero_cross_1k_pct"][0] == pytest.approx(4e-9 / peak * 100, rel=0.01)


def test_zero_crossing_takes_the_largest_in_either_order():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    voltage = [-1.0, 1.0, -1.0, 1.0, -1.0]
    assert hyst_post.zero_cross_pct(time, voltage, [0.0, 2.0, 0.0, 1.0, 0.0]) == pytest.approx(50.0)
    assert hyst_post.zero_cross_pct(time, voltage, [0.0, 1.0, 0.0, 2.0, 0.0]) == pytest.approx(50.0)


def test_hyst_equal_loops_give_ratio_one(tmp_path):
    # a state rate that grows with frequency keeps every loop the same
    for tag, frequency in hyst_post.FREQUENCIES:
        write_wave(tmp_path, tag, memristor_wave(frequency, rate=2.0 * frequency))
    for ratio in figures(hyst_post, tmp_path)["lobe_fall_ratio"]:
        assert ratio == pytest.approx(1.0, rel=1e-3)


def test_hyst_missing_file_column_and_points(tmp_path):
    with pytest.raises(PostError, match="not written"):
        figures(hyst_post, tmp_path)
    write_hyst(tmp_path)
    write_wave(tmp_path, "5k", memristor_wave(5e3), names=("time", "vd", "i"))
    with pytest.raises(PostError, match="no column ip"):
        figures(hyst_post, tmp_path)
    write_wave(tmp_path, "5k", memristor_wave(5e3, points=40))
    with pytest.raises(PostError, match="fewer than"):
        figures(hyst_post, tmp_path)


def test_hyst_garbled_row(tmp_path):
    write_hyst(tmp_path)
    with open(tmp_path / "hyst_1k.txt", "a") as handle:
        handle.write("1e-3 0.5\n")
    with pytest.raises(PostError, match="2 fields for 3 names"):
        figures(hyst_post, tmp_path)


# ----------------------------------------------------------------------------
# pulses
# ----------------------------------------------------------------------------

def write_pulses(folder, inc, dec, gmin=1e-7, gmax=5e-7):
    (folder / "pulse_ends.txt").write_text(f"gmin = {gmin}\ngmax = {gmax}\n")
    (folder / "pulse_inc.txt").write_text("g\n" + "".join(f"{g}\n" for g in inc))
    (folder / "pulse_dec.txt").write_text("g\n" + "".join(f"{g}\n" for g in dec))


def staircase(start, stop, count):
    return [start + (stop - start) * min(k, count) / count for k in range(count + 20)]


def test_pulse_counts_from_10_to_90_percent(tmp_path):
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(5e-7, 1e-7, 50))
    found = figures(pulse_post, tmp_path)
    assert found["steps_inc"] == [80]
    assert found["steps_dec"] == [40]
    assert found["steps_inc_reached"] == [1]


def test_pulse_counts_just_either_side_of_the_limit(tmp_path):
    # 20 and 18 pulses across the window give 16 and 15 pulses from 10 to 90 %
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 20), staircase(5e-7, 1e-7, 18))
    found = figures(pulse_post, tmp_path)
    assert found["steps_inc"] == [16]
    assert found["steps_dec"] == [15]


def test_pulse_least_count_in_either_order(tmp_path):
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(5e-7, 1e-7, 50))
    assert figures(pulse_post, tmp_path)["steps_least"] == [40]
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 50), staircase(5e-7, 1e-7, 100))
    assert figures(pulse_post, tmp_path)["steps_least"] == [40]


def test_pulse_least_count_just_past_the_limit(tmp_path):
    # 20 pulses across the window give 16 from 10 to 90 %, 18 give 15, one under the row's 16
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 20), staircase(5e-7, 1e-7, 20))
    assert figures(pulse_post, tmp_path)["steps_least"] == [16]
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 20), staircase(5e-7, 1e-7, 18))
    assert figures(pulse_post, tmp_path)["steps_least"] == [15]


def test_write_symmetry_in_either_order(tmp_path):
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(5e-7, 1e-7, 80))
    assert figures(pulse_post, tmp_path)["write_symmetry"] == [pytest.approx(80 / 64)]
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 80), staircase(5e-7, 1e-7, 100))
    assert figures(pulse_post, tmp_path)["write_symmetry"] == [pytest.approx(80 / 64)]


def test_write_symmetry_just_either_side_of_the_limit(tmp_path):
    # 80 and 64 pulses give 1.25; 81 and 64 give 1.266
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(5e-7, 1e-7, 80))
    assert figures(pulse_post, tmp_path)["write_symmetry"][0] <= 1.25
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 102), staircase(5e-7, 1e-7, 80))
    found = figures(pulse_post, tmp_path)
    assert (found["steps_inc"], found["steps_dec"]) == ([81], [64])
    assert found["write_symmetry"][0] > 1.25


def test_write_symmetry_refuses_a_train_that_stops_short(tmp_path, capsys):
    # 0.32 % of the window up and 0.50 % down a pulse, 200 pulses each: the up
    # train counts 169 without reaching 90 %, the down train 160; the ratio of
    # these bounds, 1.06, would pass a cell whose steps differ by 1.56
    window = 4e-7
    up = [1e-7 + min(window, 0.0032 * window * k) for k in range(201)]
    down = [5e-7 - min(window, 0.005 * window * k) for k in range(201)]
    write_pulses(tmp_path, up, down)
    found = figures(pulse_post, tmp_path)
    assert found["steps_inc_reached"] == [0]
    assert found["steps_dec"] == [160] and found["steps_dec_reached"] == [1]
    assert "write_symmetry" not in found
    assert "not printed" in capsys.readouterr().err


def test_pulse_train_that_runs_backwards_fails(tmp_path):
    write_pulses(tmp_path, staircase(1e-7, 0.9e-7, 100), staircase(5e-7, 1e-7, 50))
    with pytest.raises(PostError, match="incremental train moved G the other way"):
        figures(pulse_post, tmp_path)
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(5e-7, 5.5e-7, 50))
    with pytest.raises(PostError, match="decremental train moved G the other way"):
        figures(pulse_post, tmp_path)


def test_pulse_train_too_short_gives_a_lower_bound(tmp_path):
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 400)[:200], staircase(5e-7, 1e-7, 50))
    found = figures(pulse_post, tmp_path)
    assert found["steps_inc_reached"] == [0]
    assert found["steps_inc"] == [200 - 40]


def band(share, gmin=1e-7, gmax=5e-7):
    return gmin + share * (gmax - gmin)


@pytest.mark.parametrize("start", [0.5, 0.895])
def test_pulse_decremental_train_starting_inside_the_band_fails(tmp_path, start):
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(band(start), 1e-7, 50))
    with pytest.raises(PostError, match=f"decremental train starts at {100 * start:.1f}% .* 90% or above"):
        figures(pulse_post, tmp_path)


def test_pulse_decremental_train_starting_just_above_90_percent_counts(tmp_path):
    # 1 % of the window a pulse from 90.5 %: the first read below 90 % is pulse 1, below 10 % pulse 81
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(band(0.905), band(0.005), 90))
    assert figures(pulse_post, tmp_path)["steps_dec"] == [80]


@pytest.mark.parametrize("start", [0.5, 0.105])
def test_pulse_incremental_train_starting_inside_the_band_fails(tmp_path, start):
    write_pulses(tmp_path, staircase(band(start), 5e-7, 50), staircase(5e-7, 1e-7, 50))
    with pytest.raises(PostError, match=f"incremental train starts at {100 * start:.1f}% .* 10% or below"):
        figures(pulse_post, tmp_path)


def test_pulse_incremental_train_starting_just_below_10_percent_counts(tmp_path):
    write_pulses(tmp_path, staircase(band(0.095), band(0.995), 90), staircase(5e-7, 1e-7, 50))
    assert figures(pulse_post, tmp_path)["steps_inc"] == [80]


def test_pulse_missing_and_garbled_input(tmp_path):
    with pytest.raises(PostError, match="not written"):
        figures(pulse_post, tmp_path)
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(5e-7, 1e-7, 50), gmax=0.5e-7)
    with pytest.raises(PostError, match="no window"):
        figures(pulse_post, tmp_path)
    write_pulses(tmp_path, staircase(1e-7, 5e-7, 100), staircase(5e-7, 1e-7, 50))
    (tmp_path / "pulse_dec.txt").write_text("g\n1e-7\nx\n")
    with pytest.raises(PostError, match="cannot read"):
        figures(pulse_post, tmp_path)


# ----------------------------------------------------------------------------
# the scripts as signoff runs them
# ----------------------------------------------------------------------------

def test_post_script_exits_1_without_its_input(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "retention_post.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "retention.txt was not written" in result.stderr


def test_post_script_prints_figures(tmp_path):
    write_retention(tmp_path, drifts={("mid", "zero"): 0.01 * 4e-7})
    result = subprocess.run([sys.executable, str(BENCHES / "retention_post.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "drift_pct = 1" in result.stdout


# ----------------------------------------------------------------------------
# read linearity
# ----------------------------------------------------------------------------

def write_reads(folder, conductance=None, bend=None, skip=None, extra=""):
    """Reads of a linear cell; bend maps (state, voltage) to a factor on that read's current."""
    conductance = conductance or {"low": 0.3e-6, "mid": 1.5e-6, "high": 4e-6}
    bend = bend or {}
    lines = ["state v i"]
    for voltage in read_lin_post.VOLTAGES:
        for state in read_lin_post.STATES:
            if (state, voltage) == skip:
                continue
            current = conductance[state] * voltage * bend.get((state, voltage), 1.0)
            lines.append(f"{state} {voltage + 1e-4} {current:.6E}")
    (folder / "read_lin.txt").write_text("\n".join(lines) + "\n" + extra)


def test_read_lin_voltages_are_the_hand_analysis_reads():
    from lawn_synapse import analysis
    assert read_lin_post.VOLTAGES == analysis.READS
    assert read_lin_post.REFERENCE == analysis.READ


def test_read_lin_of_a_linear_cell_is_zero(tmp_path):
    write_reads(tmp_path)
    found = figures(read_lin_post, tmp_path)
    assert found["read_lin_pct"][0] == pytest.approx(0.0, abs=1e-4)


def test_read_lin_just_either_side_of_the_limit(tmp_path):
    write_reads(tmp_path, bend={("mid", 1.0): 0.9501})
    assert figures(read_lin_post, tmp_path)["read_lin_pct"][0] == pytest.approx(4.99, abs=1e-3)
    write_reads(tmp_path, bend={("mid", -0.1): 1.0501})
    assert figures(read_lin_post, tmp_path)["read_lin_pct"][0] == pytest.approx(5.01, abs=1e-3)


def test_read_lin_takes_the_worst_state_in_either_order(tmp_path):
    write_reads(tmp_path, bend={("low", 0.1): 1.2, ("high", -1.0): 0.7})
    found = figures(read_lin_post, tmp_path)
    assert found["read_lin_low_pct"][0] == pytest.approx(20, abs=1e-3)
    assert found["read_lin_pct"][0] == pytest.approx(30, abs=1e-3)
    write_reads(tmp_path, bend={("low", 0.1): 0.7, ("high", -1.0): 1.2})
    assert figures(read_lin_post, tmp_path)["read_lin_pct"][0] == pytest.approx(30, abs=1e-3)


def test_read_lin_reference_read_sets_g(tmp_path):
    # a read at +0.5 V that is 10 % high makes every other read 9.1 % low
    write_reads(tmp_path, bend={("mid", 0.5): 1.1})
    assert figures(read_lin_post, tmp_path)["read_lin_mid_pct"][0] == pytest.approx(100 * (1 - 1 / 1.1), abs=1e-3)


def test_read_lin_missing_and_garbled_input(tmp_path):
    with pytest.raises(PostError, match="was not written"):
        figures(read_lin_post, tmp_path)
    write_reads(tmp_path, skip=("high", -0.25))
    with pytest.raises(PostError, match="no read of the high state at -0.25 V"):
        figures(read_lin_post, tmp_path)
    write_reads(tmp_path, extra="mid 0.7 1e-6\n")
    with pytest.raises(PostError, match="none of the read voltages"):
        figures(read_lin_post, tmp_path)
    write_reads(tmp_path, extra="mid 0.5 lots\n")
    with pytest.raises(PostError, match="cannot read"):
        figures(read_lin_post, tmp_path)
    (tmp_path / "read_lin.txt").write_text("low 0.5 1e-6\n")
    with pytest.raises(PostError, match="header"):
        figures(read_lin_post, tmp_path)
    write_reads(tmp_path, conductance={"low": -0.3e-6, "mid": 1.5e-6, "high": 4e-6})
    with pytest.raises(PostError, match="not positive"):
        figures(read_lin_post, tmp_path)


# ----------------------------------------------------------------------------
# zero crossings of one mismatch sample
# ----------------------------------------------------------------------------

def test_zc_figure_equals_the_hyst_figure(tmp_path):
    write_wave(tmp_path, "1k", memristor_wave(1e3, 4e-9))
    rows = memristor_wave(1e3, 4e-9)
    peak = max(abs(row[2]) for row in rows[len(rows) // 2:])
    assert figures(zc_post, tmp_path)["zero_cross_1k_pct"] == [pytest.approx(4e-9 / peak * 100, rel=0.01)]


def test_zc_missing_column_and_short_run(tmp_path):
    with pytest.raises(PostError, match="not written"):
        figures(zc_post, tmp_path)
    write_wave(tmp_path, "1k", memristor_wave(1e3), names=("time", "vd", "i"))
    with pytest.raises(PostError, match="no column ip"):
        figures(zc_post, tmp_path)
    write_wave(tmp_path, "1k", memristor_wave(1e3)[:800])
    with pytest.raises(PostError, match="does not span two periods"):
        figures(zc_post, tmp_path)
