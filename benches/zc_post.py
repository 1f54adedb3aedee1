# ----------------------------------------------------------------------------
# benches/zc_post.py  zero-crossing share of the 1 kHz loop
# ----------------------------------------------------------------------------

import sys

from hyst_post import second_period, zero_cross_pct
import state_post
from postlib import PostError, main, table


def compute(folder):
    columns = table(folder / "hyst_1k.txt")
    for name in ("time", "vd", "ip"):
        if name not in columns:
            raise PostError(f"hyst_1k.txt has no column {name}")
    yield "zero_cross_1k_pct", zero_cross_pct(*second_period(columns, 1e3))


if __name__ == "__main__":
    sys.exit(main(state_post.with_start(compute)))
