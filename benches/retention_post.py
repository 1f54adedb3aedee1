# ----------------------------------------------------------------------------
# benches/retention_post.py  drift of G in hold over the window
# ----------------------------------------------------------------------------

import sys

from postlib import PostError, main, values

STATES = ("low", "mid", "high")
HOLDS = ("zero", "pos", "neg")
LEAST_RATIO = 4


def drift(found):
    """Largest change of G in hold over Gmax - Gmin, in %; 100 where the window is under 4."""
    gmin, gmax = found["gmin"], found["gmax"]
    if gmin <= 0:
        raise PostError(f"Gmin of {gmin:g} S is not positive")
    if gmax / gmin < LEAST_RATIO:
        return 100.0, gmax / gmin
    worst = 0.0
    for state in STATES:
        for hold in HOLDS:
            before, after = found[f"{state}_{hold}_before"], found[f"{state}_{hold}_after"]
            worst = max(worst, abs(after - before) / (gmax - gmin) * 100)
    return worst, gmax / gmin


def compute(folder):
    required = ["gmin", "gmax"] + [f"{s}_{h}_{w}" for s in STATES for h in HOLDS for w in ("before", "after")]
    figure, ratio = drift(values(folder / "retention.txt", required))
    yield "window_ratio", ratio
    yield "drift_pct", figure


if __name__ == "__main__":
    sys.exit(main(compute))
