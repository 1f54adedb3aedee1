# ----------------------------------------------------------------------------
# tests/test_memcell_layout.py  memcell floorplan, footprint and netlist
# ----------------------------------------------------------------------------

import pytest

from lawn_synapse import design
from lawn_synapse.cells import memcell
from lawn_synapse.tech.templates import SizeError


def test_long_devices_split_into_gates_on_the_grid():
    assert memcell.series(3000) == 1
    assert memcell.series(10000) == 1
    assert memcell.series(10005) == 3     # 2 gates would be 5002.5 nm
    assert memcell.series(25000) == 4     # 3 gates would be 8333.3 nm
    assert memcell.series(43000) == 5
    with pytest.raises(SizeError, match="splits into no parts"):
        memcell.series(61675)


def test_inner_switch_folds_into_fingers_of_at_most_1_um():
    assert memcell.switch_fingers(500) == 1
    assert memcell.switch_fingers(1000) == 1
    assert memcell.switch_fingers(1010) == 2
    assert memcell.switch_fingers(30000) == 30
    assert memcell.switch_fingers(2010) == 3
    with pytest.raises(SizeError, match="splits into no parts"):
        memcell.switch_fingers(2005)    # 3 to 6 fingers of 2005 nm are all off the 5 nm grid


def test_folded_switch_lists_its_dummies(monkeypatch):
    from lawn_synapse.cells import holdcore
    monkeypatch.setattr(holdcore, "sizes", lambda: {"inner": {"w": 3000, "l": 450}})
    found = [line for line in memcell.drawn_lines() if line.startswith("XS2_DUMMY")]
    # three fingers: M, hold, M, hold from left to right, so the right dummy sits on hold
    assert found == ["XS2_DUMMY1 VSS VSS M VSS sg13_hv_nmos w=1u l=0.45u ng=1",
                     "XS2_DUMMY2 VSS VSS hold VSS sg13_hv_nmos w=1u l=0.45u ng=1"]
    monkeypatch.setattr(holdcore, "sizes", lambda: {"inner": {"w": 500, "l": 450}})
    assert not [line for line in memcell.drawn_lines() if line.startswith("XS2_DUMMY")]


def test_every_dummy_takes_the_least_hv_length(kit):
    lines = [line for line in memcell.drawn_lines() if "_DUMMY" in line]
    assert lines
    assert all(f"l={kit.least_hv_length / 1000:g}u" in line.split() for line in lines)
    rows = memcell.rows_of(design.load()["memcell"]["devices"])
    assert {row["dummy"] for *_, drawn in rows.values() for line in drawn for row in line} == {kit.rules["Gat_a3"]}


def test_clamp_group_footprint_by_hand():
    # XCH, W 8 um by L 1 um, as two fingers of 4 um between dummies of 0.45 um.
    # The row is 2 x 0.15 um of contact edge plus two pitches of 0.45 + 2 Cnt.f
    # + Cnt.a = 0.83 um and two of 1.38 um, so 4.72 um wide. It runs from the
    # poly end cap 0.18 um below the diffusion to the top of the gate bar
    # 0.16 + 0.30 um above it, 4.64 um. The ring adds 0.5 um of clearance and
    # 0.3 um of taps on each side, and its NWell 0.62 um more:
    # (4.72 + 1.6 + 1.24) x (4.64 + 1.6 + 1.24) = 7.56 x 7.48 um.
    found = memcell.footprint()
    assert found["clamp"] == pytest.approx(7.56 * 7.48, abs=0.01)


def test_every_device_is_placed_once():
    devices = design.load()["memcell"]["devices"]
    placed = [device for *_, lines in memcell.FLOORPLAN for line in lines for *_, letters in line
              for device in letters.values()]
    assert sorted(set(placed)) == sorted({*memcell.CONNECTIONS, *memcell.SWITCHES})
    assert set(devices) == set(memcell.CONNECTIONS)

    # a device split over two rows draws every unit once
    rows = memcell.rows_of(devices, switches=False)
    units = {}
    for kind, bulk, lines in rows.values():
        for line in lines:
            for row in line:
                for letter, device in row["letters"].items():
                    units[device] = units.get(device, 0) + row["pattern"].count(letter)
    assert units["XT1"] == units["XT2"] == 2
    assert units["XM1"] == units["XM2"] == 4


def test_row_of_unequal_units_is_refused(monkeypatch):
    devices = {name: dict(size) for name, size in design.load()["memcell"]["devices"].items()}
    devices["XPA"]["w"] = devices["XD1"]["w"] * 1.5
    with pytest.raises(SizeError, match="row d1 holds devices of unequal units"):
        memcell.rows_of(devices)


def test_device_of_the_wrong_kind_for_its_group_is_refused():
    devices = {name: dict(size) for name, size in design.load()["memcell"]["devices"].items()}
    devices["XCH"]["kind"] = "n"
    with pytest.raises(SizeError, match="XCH is not a pmos on Z"):
        memcell.rows_of(devices)


def test_drawn_devices_keep_the_gate_area_of_the_sizes():
    # every series gate and parallel unit of a device adds back to its W x L
    import re
    devices = design.load()["memcell"]["devices"]
    drawn = {}
    for name in memcell.CONNECTIONS:
        drawn[name] = 0.0
    rows = memcell.rows_of(devices, switches=False)
    for group, (kind, bulk, lines) in rows.items():
        for line in lines:
            for row in line:
                for letter, device in row["letters"].items():
                    units = row["pattern"].count(letter)
                    steps = row["devices"][letter][3]
                    drawn[device] += units * steps * row["w"] * row["l"] / 1e6
    for name, size in devices.items():
        assert drawn[name] == pytest.approx(size["w"] * size["l"], rel=0.01), name
    text = "\n".join(memcell.drawn_lines(devices))
    assert len(re.findall(r"DUMMY", text)) == sum(row["pattern"].count("D") for *_, lines in rows.values()
                                                   for line in lines for row in line)


@pytest.mark.parametrize("areas, verdict", [((2400.0, 800.0), "met "), ((2400.0, 800.5), "MISS"),
                                            ((800.5, 2400.0), "MISS")])
def test_footprint_report_against_the_area_row(monkeypatch, areas, verdict):
    # 3200 um2 of groups at a packing ratio of 1.25 draw exactly the 4000 um2 of the row
    from lawn_synapse import sizing
    monkeypatch.setattr(memcell, "footprint", lambda devices: dict(zip(("a", "b"), areas)))
    monkeypatch.setattr(memcell, "PACKING", 1.25)
    text = sizing.footprint_report(sizing.sizes())
    assert text.splitlines()[-1].startswith(verdict)


def test_footprint_times_packing_gives_the_drawn_extent():
    (x0, y0), (x1, y1) = memcell.memcell().extent()
    drawn = (x1 - x0) * (y1 - y0) / 1e6
    estimate = sum(memcell.footprint().values()) * memcell.PACKING
    assert estimate == pytest.approx(drawn, rel=0.10)
