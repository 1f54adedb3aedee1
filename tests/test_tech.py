# ----------------------------------------------------------------------------
# tests/test_tech.py  technology set-up: layers, rules, kits
# ----------------------------------------------------------------------------

import pytest

from lawn_synapse import tech
from lawn_synapse.tech.layers import LayerMapError
from lawn_synapse.tech.rules import RuleError, nm

from conftest import CASES


def test_layers_match_the_kit_numbers(kit):
    # numbers as printed in the kit's layer table
    assert kit.gds("Activ") == (1, 0)
    assert kit.gds("GatPoly") == (5, 0)
    assert kit.gds("Metal1") == (8, 0)
    assert kit.gds("Metal1", "pin") == (8, 2)
    assert kit.gds("Metal1", "text") == (8, 25)
    assert kit.gds("Metal5") == (67, 0)
    assert kit.gds("TopMetal1") == (126, 0)
    assert kit.gds("MIM") == (36, 0)
    assert kit.gds("Vmim") == (129, 0)
    assert kit.gds("ThickGateOx") == (44, 0)


def test_rules_in_nm(kit):
    assert kit.rules["Gat_a3"] == 450
    assert kit.rules["Gat_a4"] == 400
    assert kit.rules["Cnt_a"] == 160
    assert kit.rules["TM1_a"] == 1640


def test_rule_rounds_up_to_grid():
    assert nm(0.155) == 155
    assert nm(0.1575) == 160
    assert nm(0.16) == 160


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.load("nokit")


def test_unknown_layer_is_refused(kit):
    with pytest.raises(tech.KitError, match="Metal9"):
        kit.gds("Metal9")


def test_missing_map_fails(tmp_path):
    with pytest.raises(LayerMapError, match="does not exist"):
        tech.load(map_path=tmp_path / "none.map")


def test_garbled_map_names_its_line():
    with pytest.raises(LayerMapError, match=r"garbled.map:3: cannot read"):
        tech.load(map_path=CASES / "garbled.map")


def test_map_lacking_a_metal_fails():
    with pytest.raises(LayerMapError, match="lacks Metal3"):
        tech.load(map_path=CASES / "no_metal3.map")


def test_missing_properties_fail(tmp_path):
    with pytest.raises(LayerMapError, match="do not exist"):
        tech.load(properties_path=tmp_path / "none.lyp")


def test_garbled_rules_fail():
    with pytest.raises(RuleError, match="not the kit's drc_rules JSON"):
        tech.load(rules_path=CASES / "garbled_rules.json")


def test_rules_lacking_entries_fail():
    with pytest.raises(RuleError, match="lacks"):
        tech.load(rules_path=CASES / "rules_lacking.json")
