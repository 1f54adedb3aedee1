# ----------------------------------------------------------------------------
# benches/postlib.py  reading what the decks wrote, for the post scripts
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path


class PostError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    return Path(folder)


def table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise PostError(f"{path.name} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise PostError(f"{path.name}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path.name}:{number}: cannot read '{' '.join(fields)}'") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def values(path, required=()):
    """name = number lines, as ngspice's echo writes them."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name} was not written")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise PostError(f"{path.name}:{number}: cannot read '{line.strip()}'") from None
        if not sign:
            raise PostError(f"{path.name}:{number}: cannot read '{line.strip()}'")
    missing = [name for name in required if name not in found]
    if missing:
        raise PostError(f"{path.name} lacks {', '.join(missing)}")
    return found


def main(compute):
    """Run a post script: figures on stdout, or one line on stderr and exit 1."""
    try:
        for name, value in compute(run_folder()):
            print(f"{name} = {value:.6g}")
    except PostError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0
