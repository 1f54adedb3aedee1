# ----------------------------------------------------------------------------
# tech/rules.py  SG13G2 design rules from the kit's DRC tech file
# ----------------------------------------------------------------------------

import json
from pathlib import Path

GRID_NM = 5

# rules the generators read, by the names of the kit's rule deck
NEEDED = ("Act_a", "Act_b", "Gat_a3", "Gat_a4", "Gat_b", "Gat_c", "Gat_d",
          "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1",
          "pSD_c", "pSD_c1", "pSD_d", "NW_c1", "NW_d1", "NW_e1", "NW_f1", "TGO_a",
          "TGO_c", "M1_a", "M1_b", "M1_c1", "M1_d", "V1_a", "V1_b", "V1_c", "V1_c1",
          "Mn_a", "Mn_b", "Mn_d", "Vn_a", "Vn_b", "Vn_c", "Vn_c1",
          "TV1_a", "TV1_b", "TV1_c", "TV1_d", "TM1_a", "TM1_b",
          "Mim_a", "Mim_b", "Mim_c", "Mim_d", "Mim_g")


class RuleError(ValueError):
    pass


def nm(value):
    """A rule in um as a whole number of nm on the 5 nm grid, rounded up."""
    steps = -(-round(value * 1000) // GRID_NM)
    return steps * GRID_NM


def load(path):
    """{rule: value in nm} for the rules in NEEDED, plus the raw table in um."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule file {path} does not exist")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise RuleError(f"rule file {path} is not the kit's drc_rules JSON: {error}") from None
    missing = [name for name in NEEDED if not isinstance(table.get(name), (int, float))]
    if missing:
        raise RuleError(f"rule file {path} lacks {', '.join(missing)}")
    rules = {name: nm(table[name]) for name in NEEDED}
    rules["Mim_g_um2"] = table["Mim_g"]
    rules["M1_d_um2"] = table["M1_d"]
    rules["Mn_d_um2"] = table["Mn_d"]
    return rules
