# ----------------------------------------------------------------------------
# tests/test_primitive_benches.py  mirror and pair benches against hand figures
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import statistics
import subprocess
import tomllib
from pathlib import Path

import pytest

from lawn_synapse import netlist

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
HV = KIT / "models" / "cornerMOShv.lib"
MISMATCH = KIT / "models" / "sg13g2_moshv_mismatch.lib"
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(?i)\berror\b")


def limit(row, side):
    """A limit of signoff/primitives.toml, so the edge cases follow the file."""
    rows = {spec["name"]: spec for spec in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
    return rows[row][side]


def simulate(text, folder):
    """Figures printed as 'name = number' by one single-threaded ngspice run, and the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not HV.exists():
        pytest.fail(f"the kit's hv models are missing: {HV}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    found = {}
    for name, value in FIGURE.findall(result.stdout):
        found.setdefault(name, []).append(float(value))
    return found, log


def schematic(cell):
    return netlist.subcircuit(cell, *netlist.netlists()[cell])


def bench(name, folder, cell=None, models="mos_tt", seed=1):
    """The deck as signoff runs it at tt, on the cell's schematic unless another cell is given."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    header = [lines[0], f".lib {HV} {models}", ".temp 27", ".param vdd=3.3", f".option seed={seed}",
              cell or schematic(name)]
    found, log = simulate("\n".join(header + lines[1:]) + "\n", folder)
    assert not ERROR.search(log), log[-2000:]
    return {key: values[0] for key, values in found.items()}


def operating_point(devices, probes, folder):
    """gm, gmb, gds and Id of single kit devices at a bias, from one op."""
    lines = ["* single devices at the bench bias", f".lib {HV} mos_tt", ".temp 27", *devices, ".control", "op"]
    for label, (device, kind) in probes.items():
        for quantity in ("ids", "gm", "gmb", "gds"):
            lines.append(f"let {label}_{quantity} = abs(@n.{device}.nsg13_hv_{kind}[{quantity}])")
            lines.append(f"print {label}_{quantity}")
    lines += ["let vin = v(in)", "print vin", ".endc", ".end"]
    found, log = simulate("\n".join(lines) + "\n", folder)
    assert not ERROR.search(log), log[-2000:]
    return {key: values[0] for key, values in found.items()}


# ----------------------------------------------------------------------------
# nmos mirror
# ----------------------------------------------------------------------------

# 4 uA in, mirror drains at 0.45 V, one cascode at OUT = 1.65 V and one
# midway between IN and OUT
NMOS_BIAS = [
    "IIN 0 in 4u",
    "XD in in 0 0 sg13_hv_nmos w=4u l=2u ng=2",
    "VX x 0 0.45",
    "XM x in 0 0 sg13_hv_nmos w=4u l=2u ng=2",
    "IBIAS 0 vc 4u",
    "XR vc vc x 0 sg13_hv_nmos w=4u l=1u ng=2",
    "VOUT out 0 1.65",
    "EMID mid 0 POLY(2) in 0 out 0 0 0.5 0.5",
    "XCO out vc x 0 sg13_hv_nmos w=4u l=1u ng=2",
    "XCM mid vc x 0 sg13_hv_nmos w=4u l=1u ng=2",
]
NMOS_DEVICES = {"mirror": ("xm", "nmos"), "cascode": ("xco", "nmos"), "middle": ("xcm", "nmos")}


@pytest.fixture(scope="module")
def nmirror(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nmirror")
    return operating_point(NMOS_BIAS, NMOS_DEVICES, folder / "op"), bench("pt_nmirror", folder / "bench")


def test_nmirror_rout_against_hand(nmirror):
    # at tt: (51.6 + 12.3) uS / 0.505 uS / 0.392 uS = 323 MOhm
    point, found = nmirror
    cascode = point["cascode_gm"] + point["cascode_gmb"]
    rout = cascode / point["cascode_gds"] / point["mirror_gds"]
    assert rout == pytest.approx(323e6, rel=0.05)
    assert found["rout_mohm"] == pytest.approx(rout / 1e6, rel=0.15)


def test_nmirror_ratio_against_hand(nmirror):
    # At tt the cascode drains differ by 1.65 - 0.79 = 0.86 V. Midway, the
    # cascode's gds / (gm + gmb) is 0.575 / 61.3 = 9.4 mV/V, which puts XB
    # 8.1 mV above XA. The mirror's gds / Id of 0.392 / 3.90 = 0.101 /V turns
    # that into +0.081 %.
    point, found = nmirror
    drains = 1.65 - point["vin"]
    shift = drains * point["middle_gds"] / (point["middle_gm"] + point["middle_gmb"])
    error = 100 * point["mirror_gds"] / point["mirror_ids"] * shift
    assert error == pytest.approx(0.081, rel=0.05)
    assert found["ratio_err_pct"] == pytest.approx(error, rel=0.2)


# ----------------------------------------------------------------------------
# pmos mirror
# ----------------------------------------------------------------------------

# output side at 4 uA (four fingers), mirror drains 0.5 V below VDD
PMOS_BIAS = [
    "VDD vdd 0 3.3",
    "IIN in 0 2u",
    "XD in in vdd vdd sg13_hv_pmos w=4u l=2u ng=2",
    "VX x 0 2.8",
    "XM x in vdd vdd sg13_hv_pmos w=8u l=2u ng=4",
    "IBIAS vc 0 4u",
    "XR vc vc x vdd sg13_hv_pmos w=8u l=1u ng=4",
    "VOUT out 0 1.65",
    "EMID mid 0 POLY(2) in 0 out 0 0 0.5 0.5",
    "XCO out vc x vdd sg13_hv_pmos w=8u l=1u ng=4",
    "XCM mid vc x vdd sg13_hv_pmos w=8u l=1u ng=4",
]
PMOS_DEVICES = {name: (device, "pmos") for name, (device, _) in NMOS_DEVICES.items()}


@pytest.fixture(scope="module")
def pmirror(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pmirror")
    return operating_point(PMOS_BIAS, PMOS_DEVICES, folder / "op"), bench("pt_pmirror", folder / "bench")


def test_pmirror_rout_against_hand(pmirror):
    # at tt: (38.8 + 15.7) uS / 63.2 nS / 51.3 nS = 16.8 GOhm
    point, found = pmirror
    cascode = point["cascode_gm"] + point["cascode_gmb"]
    rout = cascode / point["cascode_gds"] / point["mirror_gds"]
    assert rout == pytest.approx(16.8e9, rel=0.05)
    assert found["rout_mohm"] == pytest.approx(rout / 1e6, rel=0.15)


def test_pmirror_ratio_against_hand(pmirror):
    # At tt the cascode drains differ by 2.40 - 1.65 = 0.75 V. Midway, the
    # cascode's gds / (gm + gmb) is 75.9 / 54.3 = 1.40 mV/V, which puts XB
    # 1.05 mV below XA. The mirror's gds / Id of 51.3 / 3.99 = 0.0129 /V turns
    # that into +0.00135 %.
    point, found = pmirror
    drains = point["vin"] - 1.65
    shift = drains * point["middle_gds"] / (point["middle_gm"] + point["middle_gmb"])
    error = 100 * point["mirror_gds"] / point["mirror_ids"] * shift
    assert error == pytest.approx(0.00135, rel=0.05)
    assert found["ratio_err_pct"] == pytest.approx(error, rel=0.2)


# ----------------------------------------------------------------------------
# mirror benches on ideal mirrors
# ----------------------------------------------------------------------------

def ideal_mirror(name, rail, gain, resistance):
    """A mirror of exact gain and output resistance, with IN 0.8 V from its rail."""
    if rail == "VSS":
        lines = ["VIN IN VSS 0.8", f"FOUT OUT VSS VIN {gain}", f"ROUT OUT VSS {resistance}"]
    else:
        lines = ["VIN VDD IN 0.8", f"FOUT VDD OUT VIN {gain}", f"ROUT VDD OUT {resistance}"]
    lines += [f"RXA XA {rail} 1g", f"RXB XB {rail} 1g"]
    return netlist.subcircuit(name, f"IN OUT VC XA XB {rail}", lines)


@pytest.mark.parametrize("name, rail, ratio", [("pt_nmirror", "VSS", 1), ("pt_pmirror", "VDD", 2)])
def test_mirror_bench_reads_a_ratio_just_past_the_limit(tmp_path, name, rail, ratio):
    row = name.removeprefix("pt_") + "_ratio"
    past = 1.05 * limit(row, "max")
    found = bench(name, tmp_path, ideal_mirror(name, rail, ratio * (1 + past / 100), 1e15))
    assert found["ratio_err_pct"] == pytest.approx(past, rel=1e-3)


@pytest.mark.parametrize("name, rail, ratio", [("pt_nmirror", "VSS", 1), ("pt_pmirror", "VDD", 2)])
def test_mirror_bench_reads_a_rout_just_past_the_limit(tmp_path, name, rail, ratio):
    row = name.removeprefix("pt_") + "_rout"
    past = 0.95 * limit(row, "min")
    found = bench(name, tmp_path, ideal_mirror(name, rail, ratio, past * 1e6))
    assert found["rout_mohm"] == pytest.approx(past, rel=1e-3)


# ----------------------------------------------------------------------------
# pair
# ----------------------------------------------------------------------------

def kit_coefficient(name):
    text = MISMATCH.read_text()
    found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", text)
    assert found, f"{name} is not in {MISMATCH.name}"
    return float(found.group(1))


def pelgrom():
    """sigma(Vos) of the pair by hand, in mV.

    The kit draws delvto of each device, not of a pair, with sigma
    7 mV um / sqrt(W L), factuo (the current factor) with 0.5 % um / sqrt(W L)
    and L with 3 nm at any size. A pair difference has sqrt(2) times each.
    Each device is W 8 um (two fingers of 4 um) by L 2 um. At 5 uA a side an
    operating point gives gm = 52.0 uS, gm / Id = 10.4 /V, so the current
    terms count at Id / gm = 96 mV.
      threshold      sqrt(2) x 7 / sqrt(8 x 2)          = 2.47 mV
      current factor sqrt(2) x 0.5 % / sqrt(16) x 96 mV = 0.17 mV
      length         sqrt(2) x 3 nm / 2 um x 96 mV      = 0.20 mV
      together                                          = 2.49 mV
    """
    area = 8 * 2        # um2 of one device
    length_um = 2
    id_over_gm = 96     # mV
    threshold = math.sqrt(2) * kit_coefficient("sg13g2_hv_nmos_delvto_mm") * 1e3 / math.sqrt(area)
    factor = math.sqrt(2) * kit_coefficient("sg13g2_hv_nmos_factuo_mm") / math.sqrt(area) * id_over_gm
    length = math.sqrt(2) * kit_coefficient("sg13g2_hv_nmos_dl_mm") / (length_um * 1e-6) * id_over_gm
    return math.sqrt(threshold ** 2 + factor ** 2 + length ** 2)


def test_pelgrom_hand_value():
    assert pelgrom() == pytest.approx(2.49, abs=0.01)


def test_pair_sigma_against_pelgrom(tmp_path):
    # 300 pairs in one run give the sigma to about 4 %. Each pair has its own
    # drain and tail sources, as in the bench.
    pairs = 300
    lines = ["* pt_pair offsets, many pairs in one run", f".lib {HV} mos_tt_mismatch", ".temp 27", ".option seed=1",
             schematic("pt_pair"), "VCM cm 0 1.2", "VID id 0 0", "EGA ga cm id 0 0.5m", "EGB gb cm id 0 -0.5m"]
    for k in range(pairs):
        lines += [f"VDA{k} da{k} 0 1.65", f"VDB{k} db{k} 0 1.65", f"ITAIL{k} tail{k} 0 10u",
                  f"X{k} da{k} db{k} ga gb tail{k} 0 pt_pair"]
    lines += [".control", "dc VID -25 25 1"]
    for k in range(pairs):
        lines += [f"let unbalance{k} = i(VDB{k}) - i(VDA{k})", f"meas dc vos{k} when unbalance{k} = 0"]
    lines += [".endc", ".end"]
    found, _ = simulate("\n".join(lines) + "\n", tmp_path)
    offsets = [found[f"vos{k}"][0] for k in range(pairs)]
    assert statistics.stdev(offsets) == pytest.approx(pelgrom(), rel=0.12)


def test_pair_bench_sigma_over_signoff_seeds(tmp_path):
    # A sigma of 40 samples spreads by about 11 %, hence the wide band. Seeds
    # 1 to 40 give 1.87 mV on the schematic (0.75 of the hand value).
    offsets = [bench("pt_pair", tmp_path / str(seed), models="mos_tt_mismatch", seed=seed)["vos_mv"]
               for seed in range(1, 41)]
    assert 0.6 * pelgrom() < statistics.stdev(offsets) < 1.5 * pelgrom()


def test_pair_bench_sign(tmp_path):
    # 3 mV taken off the gate of A makes A the weaker side, which needs +3 mV
    cell = schematic("pt_pair").replace("XA DA GA TAIL", "VOFF GA GAI 3m\nXA DA GAI TAIL")
    assert "VOFF" in cell
    assert bench("pt_pair", tmp_path, cell)["vos_mv"] == pytest.approx(3.0, abs=0.05)


def test_pair_bench_gives_no_value_without_a_crossing(tmp_path):
    cell = schematic("pt_pair").replace("XB DB GB TAIL", "XB VSS GB TAIL")
    assert "XB VSS" in cell
    lines = (ROOT / "benches" / "pt_pair.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".lib {HV} mos_tt", ".temp 27", ".param vdd=3.3", cell] + lines[1:]) + "\n"
    found, log = simulate(text, tmp_path)
    assert "vos_mv" not in found
    assert "failed" in log
