# ----------------------------------------------------------------------------
# operating.py  operating-point hints for the memcell benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from . import characterise, design

ROOT = Path(__file__).resolve().parent.parent
NODESET = ROOT / "design" / "nodeset.spice"
PARAMS = ROOT / "design" / "bench_params.spice"
NETLISTS = [ROOT / "netlists" / "holdcore.spice", ROOT / "netlists" / "memcell.spice"]

# inner nets of the memcell that keep their names in the extracted netlist
NETS = ("ibias", "vbp", "tw", "tf", "fa", "e1", "e2", "e3", "vc", "vg", "sm",
        "s1", "s2", "a", "b", "d1", "d2", "z", "m", "f", "sb")

# nets that follow the state
STATE = ("z", "m", "f")

# the starts of the benches that set the hold node: S level, volts across
STARTS = {"read": (0, 0.5), "hold": (0, 0.0), "write": (1, 0.0)}
PREFIX = {"read": "nsr", "hold": "nsh", "write": "nsw"}


class OperatingError(RuntimeError):
    pass


def conditions(path=characterise.LIMITS):
    """(vdd, temp) of the corners, one for each supply, lowest supply first.

    A deck knows its supply but not its temperature, so the hints are chosen
    by supply, and two corners on one supply must share their temperature."""
    found = {}
    for corner in characterise.corners(path).values():
        vdd, temp = float(corner["vdd"]), float(corner["temp"])
        if found.setdefault(vdd, temp) != temp:
            raise OperatingError(f"corners at {vdd:g} V run at {found[vdd]:g} C and {temp:g} C")
    if not found:
        raise OperatingError(f"{path} has no corner")
    return sorted(found.items())


def deck(start, vdd, temp):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    cells = "\n".join(f".include {path}" for path in NETLISTS)
    probes = "\n".join(f"let x = v(xdut.{net})[0]\necho \"{net} = $&x\" >> op.txt" for net in NETS if net != "ibias")
    level, across = STARTS[start]
    return f"""* memcell operating point at the nominal state, S {'high' if level else 'low'}, {across} V across
.lib {kit}/cornerMOShv.lib mos_tt
.lib {kit}/cornerCAP.lib cap_typ
.temp {temp:g}
.param vdd = {vdd:g}
.include {PARAMS}
{cells}
VDD vdd 0 {{vdd}}
VCMREF vcm 0 {{vcm}}
VN n 0 {{vcm}}
IB vdd ib {{ibias}}
VS s 0 {{vdd * {level}}}
VP p n {across}
XDUT p n s vcm vdd 0 ib memcell
.ic v(xdut.hold) = {{vmid}}
.tran 1n 10n
.control
run
let x = v(ib)[0]
echo "ibias = $&x" > op.txt
{probes}
let x = v(xdut.hold)[0]
echo "hold = $&x" >> op.txt
.endc
.end
"""


def parse(text, vdd):
    """{net: volts} from the 'net = value' lines of op.txt; every net of NETS and the hold node."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise OperatingError(f"op.txt:{number}: cannot read '{line.strip()}'")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise OperatingError(f"op.txt:{number}: cannot read '{line.strip()}'") from None
    missing = [net for net in (*NETS, "hold") if net not in found]
    if missing:
        raise OperatingError(f"op.txt lacks {', '.join(missing)}")
    for net, value in found.items():
        if not -0.1 <= value <= vdd + 0.1:
            raise OperatingError(f"{net} sits at {value:g} V, outside the {vdd:g} V supply")
    return found


def choice(values):
    """An expression that takes the value of the supply nearest to {vdd}: [(vdd, value)], lowest first."""
    expression = f"{values[-1][1]:.3f}"
    for (low, value), (high, _) in reversed(list(zip(values, values[1:]))):
        expression = f"vdd < {(low + high) / 2:.3f} ? {value:.3f} : {expression}"
    return expression if len(values) == 1 else f"({expression})"


def lines(points, vcm, prefix):
    """One .param for each net from the operating points {vdd: {net: volts}}.

    The state nets are vmid. A net above VCM at the typical supply is written
    below VDD, the rest above ground, so that each hint keeps to its own rail."""
    supplies = sorted(points)
    middle = supplies[len(supplies) // 2]
    written = []
    for net in NETS:
        if net in STATE:
            written.append(f".param {prefix}_{net} = {{vmid}}")
        elif points[middle][net] > vcm:
            below = [(vdd, vdd - points[vdd][net]) for vdd in supplies]
            if all(round(value, 3) == 0 for _, value in below):
                written.append(f".param {prefix}_{net} = {{vdd}}")
            else:
                written.append(f".param {prefix}_{net} = {{vdd - {choice(below)}}}")
        else:
            written.append(f".param {prefix}_{net} = {{{choice([(vdd, points[vdd][net]) for vdd in supplies])}}}")
    return written


def measure(start, vdd, temp):
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        try:
            log = characterise.run_deck(folder, "op.sp", deck(start, vdd, temp))
        except characterise.CharacteriseError as error:
            raise OperatingError(str(error)) from None
        if not (folder / "op.txt").is_file():
            raise OperatingError("ngspice wrote no op.txt")
        return parse((folder / "op.txt").read_text(), vdd), log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the memcell operating-point hints for the benches.")
    parser.add_argument("--out", default=str(NODESET))
    args = parser.parse_args(argv)
    pairs = conditions()
    written = ["* nodeset.spice  memcell operating-point hints for the benches",
               "* Generated by lawn_synapse/operating.py from tt schematic operating points; do not edit.",
               "* Each hint takes the point of the nearest supply: "
               + ", ".join(f"{vdd:g} V at {temp:g} C" for vdd, temp in pairs) + "."]
    for start, (level, across) in STARTS.items():
        points = {}
        for vdd, temp in pairs:
            points[vdd], log = measure(start, vdd, temp)
            steps = [line for line in log.splitlines() if "stepping" in line or "Transient op" in line]
            print(f"{start} at {vdd:g} V, {temp:g} C: hold at {points[vdd]['hold']:.4f} V"
                  + (f"; {'; '.join(steps)}" if steps else ""))
        written += ["", f"* {start}: S {'high' if level else 'low'}, {across:g} V across, hold at vmid"]
        written += lines(points, design.load()["memcell"]["vcm"], PREFIX[start])
    Path(args.out).write_text("\n".join(written) + "\n")
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
