# ----------------------------------------------------------------------------
# benches/read_lin_post.py  read current against G times V
# ----------------------------------------------------------------------------

import sys

import state_post
from postlib import PostError, main

STATES = ("low", "mid", "high")
VOLTAGES = (0.1, 0.25, 0.5, 1.0, -0.1, -0.25, -0.5, -1.0)
REFERENCE = 0.5
CLOSE = 2e-3  # V between a plateau and the voltage it stands for


def reads(path):
    """{state: {voltage: current}} from the lines 'state v i' that the deck writes."""
    if not path.is_file():
        raise PostError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["state", "v", "i"]:
        raise PostError(f"{path.name} does not start with the header 'state v i'")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 3 or fields[0] not in STATES:
            raise PostError(f"{path.name}:{number}: cannot read '{' '.join(fields)}'")
        try:
            voltage, current = float(fields[1]), float(fields[2])
        except ValueError:
            raise PostError(f"{path.name}:{number}: cannot read '{' '.join(fields)}'") from None
        match = [v for v in VOLTAGES if abs(voltage - v) <= CLOSE]
        if not match:
            raise PostError(f"{path.name}:{number}: {voltage:g} V is none of the read voltages")
        found.setdefault(fields[0], {})[match[0]] = current
    for state in STATES:
        missing = [v for v in VOLTAGES if v not in found.get(state, {})]
        if missing:
            raise PostError(f"{path.name} has no read of the {state} state at {', '.join(f'{v:g}' for v in missing)} V")
    return found


def errors(currents):
    """Largest abs(I(V) / (V G(+0.5 V)) - 1) over the read voltages of one state."""
    conductance = currents[REFERENCE] / REFERENCE
    if conductance <= 0:
        raise PostError(f"G at +{REFERENCE:g} V is {conductance:g} S, not positive")
    return max(abs(currents[v] / (v * conductance) - 1) for v in VOLTAGES)


def compute(folder):
    found = reads(folder / "read_lin.txt")
    worst = 0.0
    for state in STATES:
        share = errors(found[state]) * 100
        worst = max(worst, share)
        yield f"read_lin_{state}_pct", share
    yield "read_lin_pct", worst


if __name__ == "__main__":
    sys.exit(main(state_post.with_start(compute)))
