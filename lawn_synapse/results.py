# ----------------------------------------------------------------------------
# results.py  schematic results table from a memcell sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from . import sizing
from .design import read_json

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "memcell"
CHARACTERISE = ROOT / "build" / "signoff" / "memcell_characterise"
LIMITS = ROOT / "signoff" / "memcell.limits.toml"
OUT = ROOT / "doc" / "schematic_results.md"

# hand figure beside each row: key of the sizing predictions, scale, and how it is read
PREDICTED = {
    "gmax_gmin": ("window_ratio", 1, "Gmax/Gmin"),
    "gmin": ("g_low", 1e6, "G at the low end"),
    "zero_cross": ("zero_cross_budget", 100, "share at 10 mV offset"),
    "supply": ("supply_high", 1e6, "at the high end"),
    "mismatch": ("pair_sigma", 100, "pair sigma, write stage, follower and clamps left out"),
    "steps_inc": ("step_count", 0.8, "0.8 x window over one step"),
    "steps_dec": ("step_count", 0.8, "0.8 x window over one step"),
    "retention": ("injection_share", 100, "inner switch injection only"),
}


# state step of one write pulse at tt: the write_mc figure, and the hand
# figure of its sigma over its mean
STEPS = (("up_mv", "step_sigma_up", "incremental"), ("down_mv", "step_sigma_down", "decremental"))
AGREE = 1.5


class ResultsError(ValueError):
    pass


def limits(path=LIMITS):
    rows = {}
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        if row.get("stretch"):
            continue
        rows[row["name"]] = row
    return rows


def values(path):
    """{row: {corner: [values]}} of the schematic items of a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist; run signoff run signoff/memcell.toml first")
    found = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path} does not have the columns row, where, value, unit, netlist")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: cannot read the value {record['value']!r}") from None
            corner = record["where"].split(",")[0].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return found


def write_steps(folder, corner="tt"):
    """{figure: [value of each sample]} of up_mv and down_mv in the write_mc runs at one corner."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"))
    if not runs:
        raise ResultsError(f"{folder} holds no write_mc run at {corner}")
    found = {figure: [] for figure, _, _ in STEPS}
    for run in runs:
        text = run.read_text()
        for figure in found:
            match = re.search(rf"^{figure} = (\S+)\s*$", text, re.M)
            try:
                value = float(match.group(1)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ResultsError(f"{run} gives no number for {figure}")
            found[figure].append(value)
    return found


def step_table(found, predicted):
    """Mean and sigma of the state step over the samples, beside the hand figures at tt."""
    typical = predicted["tt"]
    lines = ["| train | samples | mean step (mV) | hand step (mV) | sigma over mean | hand | ratio |",
             "|---|---|---|---|---|---|---|"]
    for figure, key, train in STEPS:
        values = found[figure]
        if len(values) < 2:
            raise ResultsError(f"{figure} has {len(values)} samples; a sigma needs two")
        mean = statistics.mean(values)
        spread = statistics.stdev(values) / mean
        hand = typical[key]
        ratio = spread / hand
        flag = "" if 1 / AGREE <= ratio <= AGREE else f" (outside {AGREE:g} times)"
        lines.append(f"| {train} | {len(values)} | {mean:.2f} | {typical['step'] * 1e3:.2f} | "
                     f"{spread * 100:.1f} % | {hand * 100:.1f} % | {ratio:.2f}{flag} |")
    return "\n".join(lines)


def worst(row, numbers):
    """Least value for a lower limit, greatest for an upper one."""
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table(rows, found, predicted, corners):
    header = "| row | limit | " + " | ".join(corners) + " | hand | status |"
    lines = [header, "|" + "---|" * (len(corners) + 4)]
    for name, row in rows.items():
        bound = " and ".join(f"{'at least' if key == 'min' else 'at most'} {row[key]:g}" for key in ("min", "max")
                             if key in row)
        cells, status = [], "not measured"
        measured = found.get(name, {})
        for corner in corners:
            if corner in measured:
                value = worst(row, measured[corner])
                cells.append(f"{value:.4g}" + ("" if met(row, value) else " (missed)"))
            else:
                cells.append("not run" if row.get("corners") is None or corner in row["corners"] else "not asked")
        if measured:
            status = "met" if all(met(row, worst(row, v)) for v in measured.values()) else "missed"
        hand = ""
        if name in PREDICTED and predicted:
            key, scale, text = PREDICTED[name]
            pick = min if "min" in row and "max" not in row else max
            asked = {c: f for c, f in predicted.items() if c in row.get("corners", predicted)}
            corner, figures = pick(asked.items(), key=lambda item: item[1][key])
            hand = f"{figures[key] * scale:.3g} at {corner} ({text})"
        lines.append(f"| {name} | {bound} {row.get('unit', '')} | " + " | ".join(cells) + f" | {hand} | {status} |")
    return "\n".join(lines)


def write(run=RUN, out=OUT, predicted=None, characterise=CHARACTERISE):
    report = read_json(Path(run) / "report.json", "signoff run signoff/memcell.toml", ResultsError, ResultsError)
    found = values(Path(run) / "spec" / "values.csv")
    rows = limits()
    corners = ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
    if predicted is None:
        predicted = sizing.predictions()
    body = table(rows, found, predicted, corners)
    steps = step_table(write_steps(Path(characterise) / "spec" / "write_mc"), predicted)
    text = f"""# Memcell results on the schematic

This file is generated by lawn_synapse/results.py from build/signoff/memcell/spec/values.csv and report.json of the
run `signoff run signoff/memcell.toml` (signoff {report.get('version', '?')}, verdict {report.get('verdict', '?')}),
in which every row was held to the memcell schematic because the cell has no layout yet. Do not edit it.

## 1. Rows at every corner

Each cell gives the worst value of the row at that corner: the least for a lower limit, the greatest for an upper
one. Retention runs at 85 C at every corner. Mismatch is the sigma of 40 samples and is asked at tt, ss_hot and
ff_cold only. The hand column is the prediction of `python -m lawn_synapse.sizing` at its worst corner, where the
hand analysis has one.

{body}

## 2. Write path at tt

The write_mc bench of the `make characterise` run (signoff/memcell_characterise.toml) prints the state step of
one pulse (the change of the hold node over five pulses of 0.5 V and 10 us, over five) for each of 40 mismatch
samples. The table gives its mean and its sigma over the mean beside the hand figures of
`python -m lawn_synapse.sizing`: the step of the whole write current into the hold capacitor for 10 us, and the
sigma of the write current from the kit's mismatch coefficients (tail, bias chain and the mirrors of each path).
The ratio is the bench's spread over the hand figure. The hand step leaves out the charge that the switches move at
the S edges of a pulse. That charge does not depend on the write sense, so it adds to the step of one sense and
takes from the other.

{steps}
"""
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/schematic_results.md from the last memcell run.")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--characterise", default=str(CHARACTERISE))
    args = parser.parse_args(argv)
    try:
        write(args.run, args.out, characterise=args.characterise)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
