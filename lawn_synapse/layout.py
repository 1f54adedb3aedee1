# ----------------------------------------------------------------------------
# layout.py  writes every cell's GDS
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import tech as technology
from .tech.writer import Writer


def generators():
    from .cells import holdcore, memcell, primitive_tests
    return {**primitive_tests.CELLS, **holdcore.CELLS, **memcell.CELLS}


def build(names, folder):
    tech = technology.default()
    written = []
    for name in names:
        writer = Writer(tech)
        block = generators()[name]()
        cell = block.write(writer)
        written.append(writer.write(Path(folder) / f"{name}.gds", cell))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of the lawn-synapse cells.")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    known = generators()
    unknown = [name for name in args.cells if name not in known]
    if unknown:
        print(f"unknown cells: {', '.join(unknown)}; known: {', '.join(known)}", file=sys.stderr)
        return 2
    for path in build(args.cells or list(known), args.out):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
