# ----------------------------------------------------------------------------
# tests/test_check_layout.py  guard ring and dummy check on drawn cells
# ----------------------------------------------------------------------------

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lawn_synapse import check_layout, layout
from lawn_synapse.cells.primitive_tests import ROW

ROOT = Path(__file__).resolve().parents[1]

# test geometry in nm
PITCH = 1000
L     = 400
W     = 1000
WIDTH = 300
CUT   = 160


# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------

class Sketch:
    """One cell drawn with boxes on the kit's layers, 1 nm database unit."""

    def __init__(self, kit, name="sketch"):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*self.kit.gds(layer))
        self.cell.shapes(index).insert(db.Box(x0, y0, x1, y1))

    def save(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def ring(sketch, kind, x0, y0, x1, y1, gap=0, well="box", corners=True):
    """A tap ring whose opening is the box given. A gap opens the west side below its top."""
    X0, Y0, X1, Y1 = x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1 - gap), (x1, y0, X1, y1)]
    if not corners:
        sides[:2] = [(x0, Y0, x1, y0), (x0, y1, x1, Y1)]
    for side in sides:
        sketch.box("Activ", *side)
        sketch.box("Metal1", *side)
        if kind == "p":
            sketch.box("pSD", *side)
        elif well == "sides":
            sketch.box("NWell", side[0] - 300, side[1] - 300, side[2] + 300, side[3] + 300)
    if kind == "n" and well == "box":
        sketch.box("NWell", X0 - 300, Y0 - 300, X1 + 300, Y1 + 300)
    for x in range(X0 + 70, X1 - CUT, 2 * CUT):
        sketch.box("Cont", x, Y0 + 70, x + CUT, Y0 + 70 + CUT)


def row(sketch, kind, count, x=0, y=0, w=W, order=None):
    """count gates on one diffusion along x. Returns the gate centres in nm."""
    sketch.box("Activ", x, y, x + count * PITCH, y + w)
    centres = [(x + k * PITCH + PITCH // 2, y + w // 2) for k in range(count)]
    for gx, _ in (centres if order is None else [centres[k] for k in order]):
        sketch.box("GatPoly", gx - L // 2, y - 500, gx + L // 2, y + w + 200)
    if kind == "p":
        sketch.box("pSD", x - 100, y - 600, x + count * PITCH + 100, y + w + 300)
    return centres


def around(count, w=W):
    """Opening of a ring that holds a row of count gates drawn at the origin."""
    return -1000, -1500, count * PITCH + 1000, w + 1000


def tie(sketch, gx, y=0, through="Metal1", via_at_ring=True):
    """Contact on a gate's poly below its diffusion, wired down to the ring's south side."""
    _, low, _, _ = around(1)
    sketch.box("Cont", gx - CUT // 2, y - 480, gx + CUT // 2, y - 480 + CUT)
    if through == "Metal1":
        sketch.box("Metal1", gx - 100, low - WIDTH, gx + 100, y - 300)
        return
    sketch.box("Metal1", gx - 100, y - 500, gx + 100, y - 300)
    sketch.box("Via1", gx - 95, y - 495, gx + 95, y - 305)
    sketch.box("Metal2", gx - 100, low - WIDTH, gx + 100, y - 300)
    if via_at_ring:
        sketch.box("Via1", gx - 95, low - WIDTH + 55, gx + 95, low - 55)


def tied_row(kit, kind, count, name="row", skip=(), w=W):
    """A row in its ring with every end gate tied, but for the ends listed in skip."""
    sketch = Sketch(kit, name)
    centres = row(sketch, kind, count, w=w)
    ring(sketch, "p" if kind == "n" else "n", *around(count, w))
    for end, (gx, _) in (("left", centres[0]), ("right", centres[-1])):
        if end not in skip:
            tie(sketch, gx)
    return sketch


def check(capsys, *paths):
    code = check_layout.main([str(p) for p in paths])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


def misses(lines):
    return [line for line in lines if not line.startswith("check_layout:")]


# ----------------------------------------------------------------------------
# rings
# ----------------------------------------------------------------------------

def test_nmos_in_closed_ptap_ring_passes(kit, tmp_path, capsys):
    sketch = Sketch(kit, "single")
    row(sketch, "n", 1)
    ring(sketch, "p", *around(1))
    code, out, err = check(capsys, sketch.save(tmp_path))
    assert code == 0, out + err
    assert out == ["check_layout: 1 cell read, 0 misses"]


def test_ring_with_one_grid_step_gap_fails(kit, tmp_path, capsys):
    sketch = Sketch(kit, "gap")
    row(sketch, "n", 1)
    ring(sketch, "p", *around(1), gap=5)
    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert misses(out) == ["gap: nmos gate at (0.500, 0.500) um: not inside a closed ptap ring"]


def test_ring_whose_sides_meet_only_at_corners_fails(kit, tmp_path, capsys):
    sketch = Sketch(kit, "corners")
    row(sketch, "n", 1)
    ring(sketch, "p", *around(1), corners=False)
    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert misses(out) == ["corners: nmos gate at (0.500, 0.500) um: not inside a closed ptap ring"]


def test_pmos_in_ntap_ring_inside_its_well_passes(kit, tmp_path, capsys):
    sketch = Sketch(kit, "pmos")
    row(sketch, "p", 1)
    ring(sketch, "n", *around(1))
    code, out, err = check(capsys, sketch.save(tmp_path))
    assert code == 0, out + err


def test_pmos_in_ptap_ring_fails(kit, tmp_path, capsys):
    sketch = Sketch(kit, "wrong_bulk")
    row(sketch, "p", 1)
    sketch.box("NWell", -700, -900, 1700, 1600)
    ring(sketch, "p", *around(1))
    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert misses(out) == ["wrong_bulk: pmos gate at (0.500, 0.500) um: not inside a closed ntap ring"]


def test_gate_across_the_well_edge_is_a_miss(kit, tmp_path, capsys):
    sketch = Sketch(kit, "straddle")
    row(sketch, "n", 1)
    ring(sketch, "p", *around(1))
    sketch.box("NWell", 500, -900, 1700, 1600)
    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert "neither nmos nor pmos" in misses(out)[0]


@pytest.mark.parametrize("left, right, fails", [("p", "n", "right"), ("n", "p", "left")])
def test_gate_is_judged_by_its_own_ring(kit, tmp_path, capsys, left, right, fails):
    sketch = Sketch(kit, "pair")
    shift = 5000
    for offset, kind in ((0, left), (shift, right)):
        row(sketch, "n", 1, x=offset)
        x0, y0, x1, y1 = around(1)
        ring(sketch, kind, x0 + offset, y0, x1 + offset, y1, well="sides")
    code, out, _ = check(capsys, sketch.save(tmp_path))
    x = 0.5 if fails == "left" else 5.5
    assert code == 1
    assert misses(out) == [f"pair: nmos gate at ({x:.3f}, 0.500) um: not inside a closed ptap ring"]


@pytest.mark.parametrize("outer, inner, code", [(0, 5, 0), (5, 0, 0), (5, 5, 1)])
def test_nested_rings_one_closed_is_enough(kit, tmp_path, capsys, outer, inner, code):
    sketch = Sketch(kit, "nested")
    row(sketch, "n", 1)
    x0, y0, x1, y1 = around(1)
    ring(sketch, "p", x0, y0, x1, y1, gap=inner)
    ring(sketch, "p", x0 - 1000, y0 - 1000, x1 + 1000, y1 + 1000, gap=outer)
    assert check(capsys, sketch.save(tmp_path))[0] == code


# ----------------------------------------------------------------------------
# rows and dummies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["n", "p"])
def test_row_with_tied_dummies_passes(kit, tmp_path, capsys, kind):
    code, out, err = check(capsys, tied_row(kit, kind, 4).save(tmp_path))
    assert code == 0, out + err


@pytest.mark.parametrize("end", ["left", "right"])
def test_row_missing_one_dummy_names_that_end(kit, tmp_path, capsys, end):
    code, out, _ = check(capsys, tied_row(kit, "n", 4, skip=(end,)).save(tmp_path))
    assert code == 1
    assert misses(out) == [f"row: nmos row of 4 gates at (0.000, 0.000) um: no dummy at its {end} end"]


def test_two_gates_need_dummies_and_one_does_not(kit, tmp_path, capsys):
    one = tied_row(kit, "n", 1, name="one", skip=("left", "right"))
    two = tied_row(kit, "n", 2, name="two", skip=("left", "right"))
    code, out, _ = check(capsys, one.save(tmp_path), two.save(tmp_path))
    assert code == 1
    assert misses(out) == [
        "two: nmos row of 2 gates at (0.000, 0.000) um: no dummy at its left end",
        "two: nmos row of 2 gates at (0.000, 0.000) um: no dummy at its right end",
    ]


@pytest.mark.parametrize("far, code", [("n", 1), ("p", 0)])
def test_dummy_tied_to_a_far_tap_must_match_the_bulk(kit, tmp_path, capsys, far, code):
    sketch = Sketch(kit, "far_tap")
    centres = row(sketch, "n", 3)
    ring(sketch, "p", *around(3))
    tie(sketch, centres[0][0])
    x0, _, x1, _ = around(3)
    ring(sketch, far, x0 - 4000, 4000, x0 - 2000, 6000, well="sides")

    # the right end goes over the near ring on Metal2 to the north side of the far one
    gx = centres[-1][0]
    sketch.box("Cont", gx - CUT // 2, W + 20, gx + CUT // 2, W + 180)
    sketch.box("Metal1", gx - 100, W, gx + 100, W + 200)
    sketch.box("Via1", gx - 95, W + 5, gx + 95, W + 195)
    sketch.box("Metal2", gx - 100, W, gx + 100, 6000 + WIDTH)
    sketch.box("Metal2", x0 - 4000, 6000, gx + 100, 6000 + WIDTH)
    sketch.box("Via1", x0 - 3900, 6055, x0 - 3710, 6245)
    result, out, _ = check(capsys, sketch.save(tmp_path))
    assert result == code
    if code:
        assert misses(out) == ["far_tap: nmos row of 3 gates at (0.000, 0.000) um: no dummy at its right end"]


def test_end_gate_joined_only_through_its_channel_fails(kit, tmp_path, capsys):
    sketch = tied_row(kit, "n", 4, name="channel", skip=("left",))
    _, low, _, _ = around(4)
    sketch.box("Cont", 70, W // 2 - CUT // 2, 70 + CUT, W // 2 + CUT // 2)
    sketch.box("Metal1", 50, low - WIDTH, 250, W - 100)
    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert misses(out) == ["channel: nmos row of 4 gates at (0.000, 0.000) um: no dummy at its left end"]


def test_dummy_tied_to_the_strip_past_its_channel_fails(kit, tmp_path, capsys):
    sketch = tied_row(kit, "n", 4, name="past", skip=("left",))
    _, low, _, _ = around(4)

    # outer strip to the ring, and the left dummy to the strip on its far side
    sketch.box("Cont", 70, W // 2 - CUT // 2, 70 + CUT, W // 2 + CUT // 2)
    sketch.box("Metal1", 50, low - WIDTH, 250, W - 100)
    sketch.box("Cont", 420, -480, 580, -320)
    sketch.box("Metal1", 400, -500, 1100, -300)
    sketch.box("Cont", 920, W // 2 - CUT // 2, 1080, W // 2 + CUT // 2)
    sketch.box("Metal1", 900, -500, 1100, W - 100)

    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert misses(out) == ["past: nmos row of 4 gates at (0.000, 0.000) um: no dummy at its left end"]


@pytest.mark.parametrize("via_at_ring, code", [(True, 0), (False, 1)])
def test_dummy_tied_through_metal2(kit, tmp_path, capsys, via_at_ring, code):
    sketch = Sketch(kit, "upper")
    centres = row(sketch, "n", 3)
    ring(sketch, "p", *around(3))
    tie(sketch, centres[0][0], through="Metal2", via_at_ring=via_at_ring)
    tie(sketch, centres[-1][0])
    result, out, _ = check(capsys, sketch.save(tmp_path))
    assert result == code
    if code:
        assert misses(out) == ["upper: nmos row of 3 gates at (0.000, 0.000) um: no dummy at its left end"]


@pytest.mark.parametrize("order", [None, [3, 1, 0, 2]])
def test_ends_do_not_depend_on_drawing_order(kit, tmp_path, capsys, order):
    sketch = Sketch(kit, "order")
    centres = row(sketch, "n", 4, order=order)
    ring(sketch, "p", *around(4))
    tie(sketch, centres[-1][0])
    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert misses(out) == ["order: nmos row of 4 gates at (0.000, 0.000) um: no dummy at its left end"]


@pytest.mark.parametrize("count, w", [(4, W), (2, 3000)])
@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("skip", ["left", "right"])
def test_row_turned_90_degrees(kit, tmp_path, capsys, count, w, turned, skip):
    # the 2-gate row sits on a diffusion taller than it is long, yet still runs along x
    sketch = tied_row(kit, "n", count, skip=(skip,), w=w)
    if turned:
        sketch.cell.transform(db.Trans.R90)
    end = {"left": "bottom", "right": "top"}[skip] if turned else skip
    corner = f"({-w / 1000:.3f}, 0.000)" if turned else "(0.000, 0.000)"
    code, out, _ = check(capsys, sketch.save(tmp_path))
    assert code == 1
    assert misses(out) == [f"row: nmos row of {count} gates at {corner} um: no dummy at its {end} end"]


def test_positions_worked_by_hand(kit, tmp_path, capsys):
    sketch = Sketch(kit, "hand")

    # three gates of L 400 nm drawn out of order at 4100, 2300 and 3150 nm on Activ 1800..4600 x 700..1700
    sketch.box("Activ", 1800, 700, 4600, 1700)
    for gx in (4100, 2300, 3150):
        sketch.box("GatPoly", gx - 200, 200, gx + 200, 1900)
    ring(sketch, "p", 800, -500, 5600, 2700)
    sketch.box("Cont", 4020, 220, 4180, 380)
    sketch.box("Metal1", 4000, -500 - WIDTH, 4200, 400)

    # a lone gate outside the ring, poly 9300..9750 over Activ 9000..10000 x 700..1700
    sketch.box("Activ", 9000, 700, 10000, 1700)
    sketch.box("GatPoly", 9300, 500, 9750, 1900)

    code, out, _ = check(capsys, sketch.save(tmp_path))

    # The lone gate centre is x = (9300 + 9750) / 2 = 9525 nm and y = (700 + 1700) / 2 = 1200 nm.
    # The row holds 3 gates, its corner is the Activ corner (1800, 700) nm, and its left end is the
    # gate at 2300 nm, which is not tied, while the right end at 4100 nm is tied to the ring.
    assert code == 1
    assert out == [
        "hand: nmos gate at (9.525, 1.200) um: not inside a closed ptap ring",
        "hand: nmos row of 3 gates at (1.800, 0.700) um: no dummy at its left end",
        "check_layout: 1 cell read, 2 misses",
    ]


# ----------------------------------------------------------------------------
# inputs that cannot be checked
# ----------------------------------------------------------------------------

def test_missing_file_is_an_error(tmp_path, capsys):
    code, out, err = check(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert err == [f"check_layout: error: {tmp_path / 'absent.gds'}: no such file or folder"]


def test_empty_folder_is_an_error(tmp_path, capsys):
    (tmp_path / "notes.txt").write_text("no layout here\n")
    assert check(capsys, tmp_path)[0] == 2


def test_folder_is_read_whole(kit, tmp_path, capsys):
    tied_row(kit, "n", 4, name="clean").save(tmp_path)
    tied_row(kit, "n", 4, name="faulty", skip=("right",)).save(tmp_path)
    code, out, _ = check(capsys, tmp_path)
    assert code == 1
    assert out[-1] == "check_layout: 2 cells read, 1 miss"


def test_good_file_beside_a_missing_one_is_still_an_error(kit, tmp_path, capsys):
    good = tied_row(kit, "n", 4, name="clean").save(tmp_path)
    code, out, _ = check(capsys, good, tmp_path / "absent.gds")
    assert code == 2
    assert out[-1] == "check_layout: 1 cell read, 0 misses, 1 error"


def test_random_bytes_are_an_error(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert check(capsys, path)[0] == 2


def test_gds_header_then_random_bytes_is_an_error(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(check_layout.GDS_HEADER + random.Random(7).randbytes(4096))
    assert check(capsys, path)[0] == 2


def test_truncated_gds_is_an_error(kit, tmp_path, capsys):
    whole = tied_row(kit, "n", 4, name="whole").save(tmp_path).read_bytes()
    path = tmp_path / "cut" / "whole.gds"
    path.parent.mkdir()
    path.write_bytes(whole[: len(whole) // 2])
    assert check(capsys, path)[0] == 2


def test_empty_file_is_an_error(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert check(capsys, path)[0] == 2


def test_gds_without_shapes_is_an_error(kit, tmp_path, capsys):
    code, _, err = check(capsys, Sketch(kit, "empty").save(tmp_path))
    assert code == 2
    assert "has no shapes" in err[0]


def test_gds_without_mos_passes(kit, tmp_path, capsys):
    metal = Sketch(kit, "metal")
    metal.box("Metal1", 0, 0, 1000, 1000)
    code, out, _ = check(capsys, metal.save(tmp_path))
    assert code == 0
    assert out == ["check_layout: 1 cell read, 0 misses"]


def test_several_top_cells_none_named_as_the_file_is_an_error(kit, tmp_path, capsys):
    sketch = tied_row(kit, "n", 4, name="first")
    sketch.layout.create_cell("second")
    path = tmp_path / "other.gds"
    sketch.layout.write(str(path))
    assert check(capsys, path)[0] == 2


def test_crash_is_an_error(kit, tmp_path, capsys, monkeypatch):
    def crash(*args):
        raise RuntimeError("planted")
    monkeypatch.setattr(check_layout, "check_cell", crash)
    code, _, err = check(capsys, tied_row(kit, "n", 4).save(tmp_path))
    assert code == 2
    assert err == ["check_layout: error: RuntimeError: planted"]


def test_module_runs_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lawn_synapse.check_layout", str(tmp_path / "absent.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "no such file or folder" in result.stderr


# ----------------------------------------------------------------------------
# the project's cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check_gds")
    return {path.stem: path for path in layout.build(list(layout.generators()), folder)}


@pytest.mark.parametrize("name", list(layout.generators()))
def test_project_cell_passes(built, capsys, name):
    code, out, err = check(capsys, built[name])
    assert code == 0, out + err
    assert out == ["check_layout: 1 cell read, 0 misses"]


def test_project_row_without_its_left_dummy_tie_fails(kit, built, tmp_path, capsys):
    loaded = db.Layout()
    loaded.read(str(built["pt_nmos_row"]))
    cell = loaded.cell("pt_nmos_row")
    activ, poly, cont = (loaded.layer(*kit.gds(name)) for name in ("Activ", "GatPoly", "Cont"))
    gates = (db.Region(cell.shapes(activ)) & db.Region(cell.shapes(poly))).merged()
    left = min(gates.each(), key=lambda gate: gate.bbox().left)
    finger = db.Region(cell.shapes(poly)).merged().interacting(db.Region(left))
    cuts = [shape for shape in cell.shapes(cont).each() if not finger.interacting(db.Region(shape.box)).is_empty()]
    assert cuts
    for shape in cuts:
        cell.shapes(cont).erase(shape)
    path = tmp_path / "pt_nmos_row.gds"
    loaded.write(str(path))
    code, out, _ = check(capsys, path)
    assert code == 1
    assert len(misses(out)) == 1
    count = ROW["nf"] + 2
    assert re.fullmatch(rf"pt_nmos_row: nmos row of {count} gates at \([-\d.]+, [-\d.]+\) um: no dummy at its left end",
                        misses(out)[0])


def test_project_ring_with_its_west_side_removed_fails(kit, built, tmp_path, capsys):
    loaded = db.Layout()
    loaded.read(str(built["pt_ptap_ring"]))
    cell = loaded.cell("pt_ptap_ring")
    activ = loaded.layer(*kit.gds("Activ"))
    west = min(cell.shapes(activ).each(), key=lambda shape: (shape.box.left, shape.box.width()))
    cell.shapes(activ).erase(west)
    path = tmp_path / "pt_ptap_ring.gds"
    loaded.write(str(path))
    code, out, _ = check(capsys, path)
    assert code == 1
    assert len(misses(out)) == 1
    assert misses(out)[0].endswith("not inside a closed ptap ring")
