# ----------------------------------------------------------------------------
# check_layout.py  guard rings and dummy gates read from GDS
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import tech as technology

# layers read
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
FRONT  = ("Activ", "GatPoly", "Cont", "pSD", "NWell")

BULK = {"nmos": "ptap", "pmos": "ntap"}
ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}

# a GDS stream opens with a HEADER record: length 6, type 0x00, data type 0x02
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def gds_files(paths):
    """Files named on the command line, folders opened, in order. Returns (files, errors)."""
    files, errors = [], []
    for given in paths:
        path = Path(given)
        if path.is_dir():
            found = sorted(p for p in path.glob("*.gds") if p.is_file())
            if not found:
                errors.append(f"{path}: folder holds no .gds file")
            files += found
        elif path.is_file():
            files.append(path)
        else:
            errors.append(f"{path}: no such file or folder")
    unique = {}
    for path in files:
        unique.setdefault(path.resolve(), path)
    return list(unique.values()), errors


def read_top(path, tech):
    """The layout of one GDS file and its top cell, flattened."""
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise LayoutError(f"{path}: empty file")

    # KLayout guesses the format, so a text file could pass as CIF or DXF
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise LayoutError(f"{path}: cannot be read as GDS ({reason})") from None

    if layout.has_cell(path.stem):
        cell = layout.cell(path.stem)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path}: no cell {path.stem} and {len(tops)} top cells")
        cell = tops[0]
    cell.flatten(True)

    # a cell with no MOS (the MIM array) passes with nothing to check, but an empty one is an error
    if all(cell.shapes(index).is_empty() for index in layout.layer_indexes()):
        raise LayoutError(f"{path}: cell {cell.name} has no shapes")
    return layout, cell


# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------

def layer_index(layout, tech, name):
    return layout.layer(*tech.gds(name))


def flat(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, tech, name)))


def pieces(region):
    """Merged polygons. Corners that only touch are kept apart, because they do not conduct."""
    return list(region.merged(True, 0).each())


def tap_regions(activ, poly, psd, nwell):
    return {
        "ptap": ((activ & psd) - nwell) - poly,
        "ntap": ((activ & nwell) - psd) - poly,
    }


def holes(region):
    found = db.Region()
    for polygon in pieces(region):
        for hole in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return found


def inner_point(polygon, dbu):
    """A point inside a gate, in um: the vertex mean of one of its convex pieces."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(p.x for p in points) / len(points)
    y = sum(p.y for p in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def centre(polygon):
    box = polygon.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def at(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f}) um"


# ----------------------------------------------------------------------------
# connectivity
# ----------------------------------------------------------------------------

def connectivity(layout, cell, tech):
    """Nets through poly, contacts and every metal, with the channel cut out of the diffusion."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layer_index(layout, tech, name), name) for name in (*FRONT, *METALS, *CUTS)}
    activ, poly, psd, nwell = layers["Activ"], layers["GatPoly"], layers["pSD"], layers["NWell"]

    # Taps are kept apart from the other diffusion, because a pn junction does not conduct.
    taps = tap_regions(activ, poly, psd, nwell)
    diffusion = (activ - poly) - taps["ptap"] - taps["ntap"]
    for name, region in (*taps.items(), ("diffusion", diffusion)):
        l2n.register(region, name)
    for region in (poly, diffusion, *taps.values()):
        l2n.connect(region)
        l2n.connect(region, layers["Cont"])
    l2n.connect(layers["Cont"])
    l2n.connect(layers["Cont"], layers["Metal1"])
    for low, cut, high in zip(METALS, CUTS, METALS[1:]):
        l2n.connect(layers[low])
        l2n.connect(layers[cut])
        l2n.connect(layers[low], layers[cut])
        l2n.connect(layers[cut], layers[high])
    l2n.connect(layers[METALS[-1]])
    l2n.extract_netlist()
    return l2n, poly


def tied(l2n, poly, tap, point):
    """Whether the poly at a point shares a net with a tap of the named kind."""
    net = l2n.probe_net(poly, point)
    return net is not None and not l2n.polygons_of_net(net, l2n.layer_index(tap), True).is_empty()


# ----------------------------------------------------------------------------
# rules
# ----------------------------------------------------------------------------

def check_cell(layout, cell, tech):
    """Misses of one flattened cell, one line each."""
    dbu = layout.dbu
    name = cell.name
    activ, poly, psd, nwell = (flat(layout, cell, tech, layer) for layer in ("Activ", "GatPoly", "pSD", "NWell"))
    openings = {kind: holes(region) for kind, region in tap_regions(activ, poly, psd, nwell).items()}
    gates = sorted(pieces(activ & poly), key=lambda g: (centre(g)[0], centre(g)[1]))
    misses = []

    # gate kinds and their rings
    kinds = []
    for gate in gates:
        alone = db.Region(gate)
        x, y = centre(gate)
        if alone.interacting(nwell).is_empty():
            kind = "nmos"
        elif not alone.inside(nwell).is_empty() and not alone.inside(psd).is_empty():
            kind = "pmos"
        else:
            misses.append(f"{name}: gate at {at(x, y, dbu)}: neither nmos nor pmos (crosses NWell or lacks pSD)")
            kinds.append(None)
            continue
        kinds.append(kind)
        bulk = BULK[kind]
        if alone.inside(openings[bulk]).is_empty():
            misses.append(f"{name}: {kind} gate at {at(x, y, dbu)}: not inside a closed {bulk} ring")

    # rows and their end dummies
    rows = []
    for diffusion in pieces(activ):
        held = [k for k, gate in enumerate(gates) if not db.Region(gate).interacting(db.Region(diffusion)).is_empty()]
        if len(held) >= 2:
            rows.append((diffusion, held))
    if not rows:
        return misses
    l2n, deep_poly = connectivity(layout, cell, tech)
    for diffusion, held in sorted(rows, key=lambda r: (r[0].bbox().left, r[0].bbox().bottom)):
        corner = at(diffusion.bbox().left, diffusion.bbox().bottom, dbu)
        found = {kinds[k] for k in held}
        if len(found) != 1 or None in found:
            misses.append(f"{name}: row of {len(held)} gates at {corner}: gates not all nmos or all pmos")
            continue
        kind = found.pop()
        centres = [centre(gates[k]) for k in held]
        spread_x = max(c[0] for c in centres) - min(c[0] for c in centres)
        spread_y = max(c[1] for c in centres) - min(c[1] for c in centres)
        axis = 0 if spread_x >= spread_y else 1
        along = [c[axis] for c in centres]
        for end, value in zip(ENDS["xy"[axis]], (min(along), max(along))):
            ends = [gates[k] for k, position in zip(held, along) if position == value]
            if not all(tied(l2n, deep_poly, BULK[kind], inner_point(gate, dbu)) for gate in ends):
                misses.append(f"{name}: {kind} row of {len(held)} gates at {corner}: no dummy at its {end} end")
    return misses


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def plural(count, word, many=None):
    return f"{count} {word if count == 1 else many or word + 's'}"


def run(paths, out=None, err=None):
    """Check every file and print the misses. Returns 0 clean, 1 on a miss, 2 on an error."""
    out, err = out or sys.stdout, err or sys.stderr
    files, errors = gds_files(paths)
    for line in errors:
        print(f"check_layout: error: {line}", file=err)
    tech = technology.default()
    cells = misses = 0
    for path in files:
        try:
            layout, cell = read_top(path, tech)
            found = check_cell(layout, cell, tech)
        except LayoutError as error:
            errors.append(str(error))
            print(f"check_layout: error: {error}", file=err)
            continue
        cells += 1
        misses += len(found)
        for line in found:
            print(line, file=out)
    summary = f"check_layout: {plural(cells, 'cell')} read, {plural(misses, 'miss', 'misses')}"
    if errors:
        summary += f", {plural(len(errors), 'error')}"
    print(summary, file=out)
    if errors:
        return 2
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check guard rings and dummy gates in GDS files.")
    parser.add_argument("paths", nargs="+", help="GDS files, or folders whose .gds files are all read")
    args = parser.parse_args(argv)
    try:
        return run(args.paths)
    except Exception as error:
        # a crash must never read as a clean result
        print(f"check_layout: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
