# ----------------------------------------------------------------------------
# design.py  reader of the committed design files
# ----------------------------------------------------------------------------

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.json"


def read_json(path, command, missing=FileNotFoundError, garbled=ValueError):
    """A JSON file, or an error that names the command that writes it."""
    path = Path(path)
    if not path.is_file():
        raise missing(f"{path} does not exist; run {command}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise garbled(f"{path} is not JSON: {error}") from None


def load(path=SIZES):
    return read_json(path, "python -m lawn_synapse.sizing")
