# ----------------------------------------------------------------------------
# benches/state_post.py  start state of a bench against the hand figures
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

from postlib import PostError, main, values

HAND = Path(__file__).resolve().parent.parent / "design" / "hand_states.json"


def hand(corner, path=HAND):
    """G at the nominal state and the window ends at one corner, in S."""
    if not corner:
        raise PostError("SIGNOFF_CORNER is not set")
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name} does not exist; run make sizes")
    try:
        table = json.loads(path.read_text())
    except ValueError as error:
        raise PostError(f"{path.name} is not JSON: {error}") from None
    if corner not in table:
        raise PostError(f"{path.name} has no corner {corner}")
    try:
        known = {name: float(table[corner][name]) * 1e-6 for name in ("g_state_us", "g_low_us", "g_high_us")}
    except (KeyError, TypeError, ValueError):
        raise PostError(f"{path.name} lacks a hand figure at {corner}") from None
    if known["g_high_us"] <= known["g_low_us"]:
        raise PostError(f"{path.name} gives no window at {corner}")
    return known


def cells(found):
    """Cell tags of the 'TAG_hold_set', 'TAG_hold_first' and 'TAG_g_first' lines, in order."""
    tags = list(dict.fromkeys(re.sub(r"_(hold_set|hold_first|g_first)$", "", name) for name in found))
    for tag in tags:
        for name in ("hold_set", "hold_first"):
            if f"{tag}_{name}" not in found:
                raise PostError(f"start.txt has no {tag}_{name}")
    if not tags:
        raise PostError("start.txt names no cell")
    return tags


def start_figures(found, known):
    """Hold-node error in mV and the distance of the first G read in % of the hand window, for each cell."""
    window = known["g_high_us"] - known["g_low_us"]
    for tag in cells(found):
        yield "hold_err_mv", abs(found[f"{tag}_hold_first"] - found[f"{tag}_hold_set"]) * 1e3
        if f"{tag}_g_first" in found:
            yield "g_start_pct", abs(found[f"{tag}_g_first"] - known["g_state_us"]) / window * 100


def figures(folder, row=False):
    """The start figures of one run; with row, each again under the name the hold_state row reads."""
    found = values(folder / "start.txt")
    for name, value in list(start_figures(found, hand(os.environ.get("SIGNOFF_CORNER", "")))):
        yield name, value
        if row:
            yield "hold_state", value


def with_start(compute):
    """A bench's own figures followed by those of its start state."""
    def both(folder):
        yield from compute(folder)
        yield from figures(folder)
    return both


if __name__ == "__main__":
    sys.exit(main(lambda folder: figures(folder, row="--row" in sys.argv[1:])))
