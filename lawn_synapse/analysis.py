# ----------------------------------------------------------------------------
# analysis.py  hand analysis of the memcell at one corner
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import read_json

DEVICES = Path(__file__).resolve().parent.parent / "design" / "devices.json"
BOLTZMANN_Q = 8.617333e-5
SURFACE = 0.8

# kit figures used by hand
CAP_AREA = 1.5e-15                  # F per um2 of cap_cmim at the typical corner
CAP_EDGE = 40e-18                   # F per um of cap_cmim edge
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
COX = 3.9 * 8.854e-12 / 7.4256e-9 * 1e-12   # F per um2, from the hv toxo
OVERLAP = 0.064                     # um of gate overlap on each side (hv lov)
RHIGH_SHEET = 1360.0                # ohm per square

# mismatch coefficients of the kit: Vt in V um, current factor in um, and the
# width draw in um, which does not scale with area and so dominates narrow devices
AVT = {"n": 7e-3, "p": 4.5e-3}
ABETA = {"n": 0.005, "p": 0.004}
DELTA_W = 3e-3

# mismatch groups of the memcell
GROUPS = (
    ("input pair", ("XM1", "XM2")),
    ("tails", ("XT1", "XT2")),
    ("degeneration bridge", ("XRA", "XRB")),
    ("gate drive", ("XLS", "XLC", "XLD", "XCTL")),
    ("loads and output mirrors", ("XD1", "XD2", "XPA", "XPP", "XPN", "XPB", "XNA", "XNP", "XNB", "XNN")),
    ("bias", ("XB0", "XB1", "XB2")),
)

# write stage: a negative write steers the tail into E1, and XWC and XWU
# mirror it into Z; a positive one steers it into E2, and XWS pulls it out
WRITE_UP = (("XWE1", "XWC"), ("XWD", "XWU"))
WRITE_DOWN = (("XWE2", "XWS"),)
WRITE_TAIL = (("XWT", "write"), ("XB2", "bias_p"), ("XB1", "bias_p"), ("XB0", "bias"))

# benches
READ = 0.5            # V across the cell when G is read
READS = (0.1, 0.25, 0.5, 1.0, -0.1, -0.25, -0.5, -1.0)
PULSE = (0.5, 10e-6)  # write pulse amplitude and width
HOLD = 10e-3          # retention hold time
DRIFT_LIMIT = 0.02    # retention row
ZERO_CROSS_GAIN = 1.3 # zero crossings at the state extremes: share = 1.3 Vos / 1 V
OFFSET_BUDGET = 10e-3
SWITCH_ON = 10e-9     # least current of an inner switch that passes the state


class AnalysisError(ValueError):
    pass


def load_devices(path=DEVICES):
    return read_json(path, "python -m lawn_synapse.characterise", AnalysisError, AnalysisError)


@dataclass
class Device:
    """gm/Id lookups on the characterised Id(Vgs) of one device kind at one corner."""

    kind: str
    vgs: np.ndarray
    current: np.ndarray
    n: float
    gamma: float
    ut: float

    def vgs_at(self, w, l, current, vsb=0.0):
        """Gate-source voltage that carries current through W/L, with the NMOS body effect."""
        per_ratio = current / (w / l)
        log = np.log(np.maximum(self.current, 1e-30))
        if not log[0] < math.log(per_ratio) < log[-1]:
            raise AnalysisError(f"{current:.3g} A through {w}/{l} is outside the characterised range")
        shift = self.gamma * (math.sqrt(SURFACE + vsb) - math.sqrt(SURFACE)) if self.kind == "n" else 0.0
        return float(np.interp(math.log(per_ratio), log, self.vgs)) + shift

    def current_at(self, w, l, vgs, vsb=0.0):
        shift = self.gamma * (math.sqrt(SURFACE + vsb) - math.sqrt(SURFACE)) if self.kind == "n" else 0.0
        return float(np.interp(vgs - shift, self.vgs, self.current)) * (w / l)

    def gm_over_id(self, w, l, current):
        step = 1e-3
        low, high = self.vgs_at(w, l, current * (1 - step)), self.vgs_at(w, l, current * (1 + step))
        return 2 * step / (high - low)


class Corner:
    """Devices, supply, temperature and capacitor corner of one specification corner."""

    def __init__(self, name, devices):
        if name not in devices:
            raise AnalysisError(f"design/devices.json has no corner {name}")
        entry = devices[name]
        self.name, self.vdd, self.temp, self.cap = name, entry["vdd"], entry["temp"], entry["cap"]
        ut = BOLTZMANN_Q * (self.temp + 273.15)
        self.device = {}
        for kind, key in (("n", "nmos"), ("p", "pmos")):
            data = entry[key]
            self.device[kind] = Device(kind, np.array(data["table"]["vgs"]), np.array(data["table"]["id"]),
                                       data["n"], data.get("gamma", 0.0), ut)


def ratio(devices, out, reference):
    a, b = devices[out], devices[reference]
    return (a["w"] / a["l"]) / (b["w"] / b["l"])


def hold_capacitance(hold, corner):
    cap = hold["cap"]
    unit = cap["unit"]
    per_unit = unit * unit * CAP_AREA + 4 * unit * CAP_EDGE
    return cap["rows"] * cap["columns"] * per_unit * CAP_SCALE[corner.cap]


def device_error(corner, device, current):
    """Sigma of the relative drain current of one device at a fixed gate voltage."""
    area = device["w"] * device["l"]
    kind = device["kind"]
    gm_over_id = corner.device[kind].gm_over_id(device["w"], device["l"], current)
    return math.sqrt((ABETA[kind] ** 2 + (gm_over_id * AVT[kind]) ** 2) / area + (DELTA_W / device["w"]) ** 2)


def mirror_error(corner, devices, names, current):
    """Sigma of the current ratio of matched devices carrying one current each."""
    return math.sqrt(sum(device_error(corner, devices[name], current) ** 2 for name in names))


def analyse(sizes, corner, state=None):
    """Predicted figures of the memcell at one corner, in SI units; g_state is G at the state given."""
    memcell, hold = sizes["memcell"], sizes["holdcore"]
    d = memcell["devices"]
    n, p = corner.device["n"], corner.device["p"]
    vdd, vcm = corner.vdd, memcell["vcm"]
    ibias = memcell["ibias_ua"] * 1e-6
    found = {}

    # bias currents, from the mirror ratios
    i0 = ibias * ratio(d, "XT1", "XB0")
    i_bias_p = ibias * ratio(d, "XB1", "XB0")
    i_write = i_bias_p * ratio(d, "XWT", "XB2")
    i_follower = i_bias_p * ratio(d, "XFT", "XB2")
    found.update(i0=i0, i_write=i_write, i_follower=i_follower)

    # gate area of the memcell's own devices and the MIM that lies over them
    found["gate_area"] = sum(device["w"] * device["l"] for device in d.values())
    found["mim_area"] = hold["cap"]["rows"] * hold["cap"]["columns"] * hold["cap"]["unit"] ** 2

    # integration onto the hold capacitor; the write pair saturates, so the
    # state moves at i_write / C for any write voltage past a few n UT
    c_hold = hold_capacitance(hold, corner)
    found["c_hold"] = c_hold
    found["rc_equivalent"] = c_hold * READ / i_write
    found["step"] = i_write * PULSE[1] / c_hold
    found["swing_1k"] = i_write * 0.5e-3 / c_hold

    # a rhigh X resistor that integrates V/R onto C with the same time constant
    r_x = found["rc_equivalent"] / c_hold
    found["rhigh_squares"] = r_x / RHIGH_SHEET

    # state range: the Z clamps sit one gate voltage either side of VCM
    clamp_n = d["XCL"]
    low = vcm - n.vgs_at(clamp_n["w"], clamp_n["l"], i_write)
    for _ in range(3):
        low = vcm - n.vgs_at(clamp_n["w"], clamp_n["l"], i_write, vsb=low)
    clamp_p = d["XCH"]
    high = vcm + p.vgs_at(clamp_p["w"], clamp_p["l"], i_write)
    found.update(state_low=low, state_high=high)

    # what the NMOS inner switch passes (gate at VDD) and the follower follows
    switch = hold["inner_switch"]
    passed = 0.0
    for level in np.arange(0.0, vdd, 0.005):
        if vdd - level < n.vgs_at(switch["w"], switch["l"], SWITCH_ON, vsb=level):
            break
        passed = level
    follower_in = d["XF1"]
    follower_high = vdd - p.vgs_at(follower_in["w"], follower_in["l"], i_follower / 2) - 4 * p.ut
    found.update(switch_passes=passed, follower_high=follower_high)

    # conductance: the triode degeneration set by the state through XCTL; the
    # bridge current is the forward less the reverse saturation current of
    # each half, and the pair's gate voltages take their share of the voltage
    pair, half, ctl, shifter = d["XM1"], d["XRA"], d["XCTL"], d["XLS"]

    def gate_drive(state, common, offset=0.0, tail=i0):
        i_ctl = n.current_at(ctl["w"], ctl["l"], state)
        i_shift = max(i_ctl * ratio(d, "XLC", "XLD"), 1e-13)
        source = common - n.vgs_at(pair["w"], pair["l"], tail)
        for _ in range(3):
            source = common - n.vgs_at(pair["w"], pair["l"], tail, vsb=source)
        return source, source + p.vgs_at(shifter["w"], shifter["l"], i_shift) + offset, i_ctl

    def bridge(source, gate, across):
        forward = n.current_at(half["w"], half["l"], gate - source, vsb=source)
        reverse = n.current_at(half["w"], half["l"], gate - source - across / 2, vsb=source)
        return forward - reverse

    def conductance(state, across=READ, offset=0.0, tail=i0):
        """Terminal current over voltage, by bisection on the bridge current.

        N is held at VCM, so the pair's common mode is VCM + across / 2 for
        either sign; the pair is symmetric, so the sign does nothing else."""
        source, gate, _ = gate_drive(state, vcm + across / 2, offset, tail)
        across = abs(across)
        low_current, high_current = 0.0, tail * (1 - 1e-6)
        for _ in range(60):
            current = (low_current + high_current) / 2
            shift = n.vgs_at(pair["w"], pair["l"], tail + current) - n.vgs_at(pair["w"], pair["l"], tail - current)
            if bridge(source, gate, max(across - shift, 0.0)) > current:
                low_current = current
            else:
                high_current = current
        return 2 * low_current / across

    middle = (low + high) / 2
    g_low, g_high, g_mid = conductance(low), conductance(high), conductance(middle)
    i_ctl_high = gate_drive(high, vcm)[2]
    found["i_ctl_high"] = i_ctl_high
    found.update(g_low=g_low, g_high=g_high, g_mid=g_mid, state_mid=middle,
                 window_ratio=g_high / g_low if g_low > 0 else math.inf)
    if state is not None:
        found["g_state"] = conductance(state)

    # supply at the high end: six tail-sized branches, the bias chain, the
    # write and follower tails, and the control current twice
    supply = (6 * i0 + ibias + i_bias_p + i_write + i_follower + i_ctl_high * (1 + ratio(d, "XLC", "XLD")))
    found["supply_high"] = supply

    # zero crossings: G at the state extremes of the 1 kHz sine over G(mid),
    # and the compression of the peak current at 1 V
    small = conductance(middle, 0.02)
    extreme = max(conductance(min(middle + found["swing_1k"] / 2, high), 0.02),
                  conductance(max(middle - found["swing_1k"] / 2, low), 0.02)) / small
    compression = conductance(middle, 1.0) / small
    found.update(g_extreme_over_mid=extreme, compression=compression)

    # read linearity: G at each read voltage against G at +0.5 V, and the
    # most current that the tails let the pair steer against G(high) x 1 V
    for name, state in (("low", low), ("mid", middle), ("high", high)):
        found[f"read_lin_{name}"] = max(abs(conductance(state, volts) / conductance(state) - 1) for volts in READS)
    found["read_lin"] = max(found[f"read_lin_{name}"] for name in ("low", "mid", "high"))
    found["tail_range"] = 2 * i0 / (g_high * 1.0)
    found["zero_cross_budget"] = ZERO_CROSS_GAIN * OFFSET_BUDGET / 1.0 * extreme / compression

    # mismatch of two cells at mid-window, read at +0.5 V
    i_ctl_mid = gate_drive(middle, vcm + READ / 2)[2]
    found["mismatch"] = mismatch(corner, d, i0, ibias, i_ctl_mid, g_mid,
                                 lambda **change: conductance(middle, **change) / g_mid - 1)
    found["offset_sigma"] = READ * math.hypot(found["mismatch"]["XM1"], found["mismatch"]["XM2"])
    found["pair_sigma"] = math.sqrt(2 * sum(share ** 2 for share in found["mismatch"].values()))
    for group, names in GROUPS:
        found[f"sigma {group}"] = math.sqrt(2 * sum(found["mismatch"][name] ** 2 for name in names))
        found[f"area {group}"] = sum(d[name]["w"] * d[name]["l"] for name in names)

    # retention: leakage budget and the charge the inner switch injects as S falls
    window = high - low
    found["leak_budget"] = DRIFT_LIMIT * window * c_hold / HOLD
    gate_area = switch["w"] * switch["l"]
    channel = gate_area * COX * max(vdd - middle - n.vgs_at(switch["w"], switch["l"], 1e-9, vsb=middle), 0.0)
    overlap = switch["w"] * OVERLAP * COX * vdd
    injection = (channel / 2 + overlap) / c_hold
    found["injection"] = injection
    found["injection_share"] = injection / window
    found["widening_to_fail"] = DRIFT_LIMIT / found["injection_share"]

    found.update(write_path(corner, d, {"write": i_write, "bias_p": i_bias_p, "bias": ibias}))
    return found


def write_path(corner, d, currents):
    """Input-referred offset of the write stage and the sigma of its step, up and down.

    At balance each input device carries half the tail, and the mirror errors
    of the two paths into Z are referred to the input through the gm of one
    device. A 0.5 V pulse steers the whole tail into one path, so the step
    then carries the tail's error and that path's mirror errors."""
    half = currents["write"] / 2
    pair = d["XW1"]
    area = pair["w"] * pair["l"]
    gm_over_id = corner.device[pair["kind"]].gm_over_id(pair["w"], pair["l"], half)
    current_only = math.sqrt(ABETA[pair["kind"]] ** 2 / area + (DELTA_W / pair["w"]) ** 2)
    pair_offset = math.sqrt(2) * math.hypot(AVT[pair["kind"]] / math.sqrt(area), current_only / gm_over_id)

    def path(mirrors, current):
        return math.sqrt(sum(mirror_error(corner, d, names, current) ** 2 for names in mirrors))

    mirror_offset = math.hypot(path(WRITE_UP, half), path(WRITE_DOWN, half)) / gm_over_id
    tail = math.sqrt(sum(device_error(corner, d[name], currents[key]) ** 2 for name, key in WRITE_TAIL))
    return {"write_offset_pair": pair_offset, "write_offset_mirrors": mirror_offset,
            "write_offset": math.hypot(pair_offset, mirror_offset),
            "step_sigma_up": math.hypot(tail, path(WRITE_UP, currents["write"])),
            "step_sigma_down": math.hypot(tail, path(WRITE_DOWN, currents["write"]))}


def mismatch(corner, d, i0, ibias, i_ctl, g_mid, change_of_g):
    """{device: sigma of the relative G of one cell that its own draw gives}.

    change_of_g(offset=V) is the relative change of G for a bridge gate
    shifted by V, and change_of_g(tail=A) for a tail current of A."""
    p = corner.device["p"]
    i_read = g_mid * READ
    step = 1e-3
    per_volt = change_of_g(offset=step) / step
    per_tail = change_of_g(tail=i0 * (1 + step)) / step
    i_shift = i_ctl * ratio(d, "XLC", "XLD")
    shifter = d["XLS"]
    shifter_gm = p.gm_over_id(shifter["w"], shifter["l"], i_shift)
    share = dict.fromkeys(d, 0.0)

    # input pair: each threshold is an input offset on the 0.5 V read
    for name in ("XM1", "XM2"):
        share[name] = AVT["n"] / math.sqrt(d[name]["w"] * d[name]["l"]) / READ

    # tails and the P-side current path: a branch current error reaches P
    # whole and is weighed against the read current; the D1 side carries
    # I0 + i_read / 2 and the D2 side I0 - i_read / 2
    for name in ("XT1", "XT2"):
        share[name] = device_error(corner, d[name], i0) * i0 / i_read
    for names, current in ((("XD1", "XPA", "XNA", "XNP"), i0 + i_read / 2), (("XD2", "XPP"), i0 - i_read / 2)):
        for name in names:
            share[name] = device_error(corner, d[name], current) * current / i_read

    # the bridge halves in series: a half's threshold moves half of the gate drive
    for name in ("XRA", "XRB"):
        half = d[name]
        area = half["w"] * half["l"]
        share[name] = 0.5 * math.sqrt((per_volt * AVT["n"]) ** 2 / area + ABETA["n"] ** 2 / area
                                      + (DELTA_W / half["w"]) ** 2)

    # gate drive: the shifter's threshold, and its bias current through its gm/Id
    area = shifter["w"] * shifter["l"]
    current_only = math.sqrt(ABETA["p"] ** 2 / area + (DELTA_W / shifter["w"]) ** 2)
    share["XLS"] = per_volt * math.hypot(AVT["p"] / math.sqrt(area), current_only / shifter_gm)
    share["XLC"] = per_volt * device_error(corner, d["XLC"], i_shift) / shifter_gm
    share["XLD"] = per_volt * device_error(corner, d["XLD"], i_ctl) / shifter_gm
    share["XCTL"] = per_volt * device_error(corner, d["XCTL"], i_ctl) / shifter_gm

    # XB0 sets I0 of its own cell. XB1 and XB2 feed only the write stage and
    # the follower, and XPN, XPB, XNB and XNN drive only N, which the mismatch
    # bench holds at VCM, so these count nothing here.
    share["XB0"] = abs(per_tail) * device_error(corner, d["XB0"], ibias)
    return share
