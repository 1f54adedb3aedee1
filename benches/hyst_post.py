# ----------------------------------------------------------------------------
# benches/hyst_post.py  zero crossings and lobe areas of the pinched loops
# ----------------------------------------------------------------------------

import sys

import state_post
from postlib import PostError, main, table

FREQUENCIES = (("1k", 1e3), ("1k5", 1.5e3), ("5k", 5e3), ("10k", 10e3))
LEAST_POINTS = 50
ZERO = 1e-9


def second_period(columns, frequency):
    """Samples from the last one at or before one period to the first at or after two."""
    time, voltage, current = columns["time"], columns["vd"], columns["ip"]
    period = 1 / frequency
    slack = period * 1e-6  # wrdata keeps nine digits
    first = max([k for k, t in enumerate(time) if t <= period + slack], default=None)
    last = min([k for k, t in enumerate(time) if t >= 2 * period - slack], default=None)
    if first is None or last is None:
        raise PostError(f"the run at {frequency:g} Hz does not span two periods")
    keep = range(first, last + 1)
    if len(keep) < LEAST_POINTS:
        raise PostError(f"{len(keep)} points in the second period at {frequency:g} Hz, fewer than {LEAST_POINTS}")
    return [time[k] for k in keep], [voltage[k] for k in keep], [current[k] for k in keep]


def crossings(time, voltage, current):
    """Current at each zero crossing of the voltage, by linear interpolation.

    A sample within ZERO of the peak voltage counts as a crossing itself."""
    tiny = ZERO * max(abs(v) for v in voltage)
    found = []
    for k in range(len(time)):
        if abs(voltage[k]) <= tiny:
            if not found or time[k] - found[-1][0] > 0.01 * (time[-1] - time[0]):
                found.append((time[k], current[k]))
        elif k + 1 < len(time) and abs(voltage[k + 1]) > tiny and voltage[k] * voltage[k + 1] < 0:
            share = voltage[k] / (voltage[k] - voltage[k + 1])
            found.append((time[k] + share * (time[k + 1] - time[k]), current[k] + share * (current[k + 1] - current[k])))
    return found


def zero_cross_pct(time, voltage, current):
    found = crossings(time, voltage, current)
    if len(found) < 2:
        raise PostError(f"{len(found)} zero crossings in the second period, expected 3")
    peak = max(abs(i) for i in current)
    if peak <= 0:
        raise PostError("no current flows in the second period")
    return max(abs(i) for _, i in found) / peak * 100


def lobe_area(time, voltage, current):
    """Sum of the absolute areas of I dV between consecutive zero crossings."""
    cuts = [t for t, _ in crossings(time, voltage, current)]
    edges = [time[0], *[t for t in cuts if time[0] < t < time[-1]], time[-1]]
    total = 0.0
    for start, stop in zip(edges, edges[1:]):
        area = 0.0
        for k in range(len(time) - 1):
            if start <= time[k] and time[k + 1] <= stop:
                area += (current[k] + current[k + 1]) / 2 * (voltage[k + 1] - voltage[k])
        total += abs(area)
    return total


def compute(folder):
    areas = []
    for tag, frequency in FREQUENCIES:
        columns = table(folder / f"hyst_{tag}.txt")
        for name in ("time", "vd", "ip"):
            if name not in columns:
                raise PostError(f"hyst_{tag}.txt has no column {name}")
        period = second_period(columns, frequency)
        if tag == "1k":
            yield "zero_cross_1k_pct", zero_cross_pct(*period)
        areas.append(lobe_area(*period))
    for (tag, _), area in zip(FREQUENCIES, areas):
        yield f"lobe_area_{tag}", area
    for higher, lower in zip(areas[1:], areas):
        if higher <= 0:
            raise PostError("a loop of zero area")
        yield "lobe_fall_ratio", lower / higher


if __name__ == "__main__":
    sys.exit(main(state_post.with_start(compute)))
