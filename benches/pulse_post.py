# ----------------------------------------------------------------------------
# benches/pulse_post.py  pulses from 10 to 90 % of the window
# ----------------------------------------------------------------------------

import sys

from postlib import PostError, main, table, values

LOW, HIGH = 0.1, 0.9
FIRST = 5


def steps(conductances, start, stop):
    """Pulses between the first read past start and the first read past stop.

    Returns the count and whether the train reached stop; a train that ends
    first gives the pulses counted so far, a lower bound."""
    rising = stop > start
    past = (lambda g, level: g >= level) if rising else (lambda g, level: g <= level)
    first = next((k for k, g in enumerate(conductances) if past(g, start)), None)
    if first is None:
        raise PostError(f"the train never passed {start:g} S")
    last = next((k for k, g in enumerate(conductances) if k >= first and past(g, stop)), None)
    if last is None:
        return len(conductances) - first, False
    return last - first, True


def check_sense(conductances, rising, name):
    """A train must move G its own way over its first pulses; the first read is the one before them."""
    moved = conductances[FIRST] - conductances[0]
    if (moved <= 0) if rising else (moved >= 0):
        raise PostError(f"the {name} train moved G the other way ({moved:+.3g} S over {FIRST} pulses)")


def check_start(conductances, gmin, window, rising, name):
    """The read before a train must lie outside the band that the train is counted over."""
    share = (conductances[0] - gmin) / window
    if (share > LOW) if rising else (share < HIGH):
        edge = f"{LOW:.0%} or below" if rising else f"{HIGH:.0%} or above"
        raise PostError(f"the {name} train starts at {share:.1%} of the window, inside the band it is counted "
                        f"over, and must start at {edge}")


def compute(folder):
    ends = values(folder / "pulse_ends.txt", ("gmin", "gmax"))
    gmin, gmax = ends["gmin"], ends["gmax"]
    if gmin <= 0 or gmax <= gmin:
        raise PostError(f"no window to step through: Gmin {gmin:g} S, Gmax {gmax:g} S")
    window = gmax - gmin
    counts, reached_both = [], True
    for name, file, rising in (("inc", "pulse_inc.txt", True), ("dec", "pulse_dec.txt", False)):
        columns = table(folder / file)
        if "g" not in columns:
            raise PostError(f"{file} has no column g")
        reads = columns["g"]
        if len(reads) <= FIRST:
            raise PostError(f"{file} holds {len(reads) - 1} pulses, fewer than {FIRST}")
        train = "incremental" if rising else "decremental"
        check_sense(reads, rising, train)
        check_start(reads, gmin, window, rising, train)
        low, high = gmin + LOW * window, gmin + HIGH * window
        count, reached = steps(reads, low, high) if rising else steps(reads, high, low)
        counts.append(count)
        reached_both = reached_both and reached
        yield f"steps_{name}", count
        yield f"steps_{name}_reached", 1 if reached else 0
    yield "steps_least", min(counts)

    # A train that stops short gives a lower bound, and the ratio of two lower
    # bounds can pass a cell whose steps differ, so no ratio is printed then.
    if reached_both:
        yield "write_symmetry", max(counts) / min(counts)
    else:
        print("post: a train did not cross the 10 to 90 % band, so write_symmetry is not printed", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main(compute))
