# ----------------------------------------------------------------------------
# tests/test_sizes.py  generators refuse sizes the kit cannot build
# ----------------------------------------------------------------------------

import pytest

from lawn_synapse.primitives import Block, cmim_array, guard, hv_row, tgate
from lawn_synapse.primitives.cmim import SLIT_FREE
from lawn_synapse.primitives.tgate import LEAST_WIDTH
from lawn_synapse.tech.templates import SizeError


def row(kind="n", w=1000, l=450, nf=1):
    return hv_row(Block("t"), "m", kind, w, l, nf)


def test_width_at_least_contact_width():
    assert row(w=300)
    with pytest.raises(SizeError, match="W of 295 nm is under 300"):
        row(w=295)


def test_nmos_length_at_kit_minimum():
    assert row(l=450)
    with pytest.raises(SizeError, match="L of 445 nm is under 450 nm.*sg13_hv_nmos"):
        row(l=445)


def test_pmos_length_at_kit_minimum():
    assert row("p", l=400)
    with pytest.raises(SizeError, match="L of 395 nm is under 400 nm.*sg13_hv_pmos"):
        row("p", l=395)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, None])
def test_fingers_must_be_whole_and_positive(fingers):
    with pytest.raises(SizeError, match="fingers"):
        row(nf=fingers)


def test_kind_must_be_n_or_p():
    with pytest.raises(SizeError, match="kind"):
        row(kind="x")


def test_off_grid_size_is_refused():
    with pytest.raises(SizeError, match="grid"):
        row(w=1002)


def test_ring_opening_and_kind():
    block = Block("t")
    with pytest.raises(SizeError, match="opening"):
        guard(block, "r", "p", [], clearance=0, boxes=[((0, 0), (200, 200))])
    assert guard(block, "r2", "p", [], clearance=0, boxes=[((0, 0), (210, 210))])
    with pytest.raises(SizeError, match="'p' .* or 'n'"):
        guard(block, "r3", "x", [], boxes=[((0, 0), (2000, 2000))])


def test_ring_width_at_least_tap_width(kit):
    template = kit.templates["tap_ring"]
    assert template.generate(params=dict(kind="n", inner=(0, 0, 2000, 2000), width=300))
    with pytest.raises(SizeError, match="width 295 nm is under 300"):
        template.generate(params=dict(kind="n", inner=(0, 0, 2000, 2000), width=295))


def test_cmim_unit_limits(kit):
    least = kit.snap_up(max(kit.rules["Mim_a"], 1300 ** 2 / 1000))
    assert cmim_array(Block("t"), 1, 1, least)
    with pytest.raises(SizeError, match="under"):
        cmim_array(Block("t"), 1, 1, least - 5)
    largest = SLIT_FREE - 2 * kit.rules["Mim_c"]
    assert cmim_array(Block("t"), 1, 1, largest)
    with pytest.raises(SizeError, match="slits"):
        cmim_array(Block("t"), 1, 1, largest + 5)


@pytest.mark.parametrize("rows, columns", [(0, 1), (1, 0), (1.5, 2)])
def test_cmim_array_needs_whole_units(rows, columns):
    with pytest.raises(SizeError, match="rows and columns"):
        cmim_array(Block("t"), rows, columns, 10000)


def test_tgate_width_for_two_straps():
    assert tgate(Block("t"), "g", LEAST_WIDTH, LEAST_WIDTH, 450)
    with pytest.raises(SizeError, match="transmission gate"):
        tgate(Block("t"), "g", LEAST_WIDTH - 5, LEAST_WIDTH, 450)
    with pytest.raises(SizeError, match="transmission gate"):
        tgate(Block("t"), "g", LEAST_WIDTH, LEAST_WIDTH - 5, 450)


def test_via_stack_goes_upwards(kit):
    with pytest.raises(SizeError, match="no via stack"):
        kit.templates["via_Metal1_Metal2"].generate(params=dict(bottom="Metal3", top="Metal2"))
