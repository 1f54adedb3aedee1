# ----------------------------------------------------------------------------
# primitives/cmim.py  cap_cmim unit array with common plates
# ----------------------------------------------------------------------------

from ..tech.templates import SizeError

# plates of neighbouring units stay apart (TM1.b) and join through straps, so
# that no plate grows past the 30 um that would need slits (Slt.c)
UNIT_GAP = 1800
TOP_STRAP = 1640
BOTTOM_STRAP = 1000
CUT_PITCH = 1260
SLIT_FREE = 29000
TAB_REACH = 310      # the tab's Metal5 pad clears the bottom plate (Mn.b)


def unit_cuts(block, x0, y0, size):
    tech = block.tech
    inset, cut = 420, tech.rules["TV1_a"]
    count = (size - 2 * inset - cut) // CUT_PITCH + 1
    start = tech.snap((size - cut - (count - 1) * CUT_PITCH) / 2)
    for i in range(count):
        for j in range(count):
            x, y = x0 + start + i * CUT_PITCH, y0 + start + j * CUT_PITCH
            block.rect("Vmim", x, y, x + cut, y + cut)
    return count * count


def cmim_array(block, rows, columns, unit, origin=(0, 0)):
    """rows x columns square MIM units of side unit (nm), top plates on TopMetal1, bottom on Metal5.

    Returns the unit boxes and the boxes of the two plates' outlines."""
    tech = block.tech
    if not isinstance(rows, int) or not isinstance(columns, int) or rows < 1 or columns < 1:
        raise SizeError(f"a MIM array needs whole rows and columns of at least 1, not {rows} x {columns}")
    least = tech.snap_up(max(tech.rules["Mim_a"], 1300 ** 2 / 1000))
    enclosure = tech.rules["Mim_c"]
    if unit < least:
        raise SizeError(f"MIM unit of {unit} nm is under {least} nm (MIM.a and MIM.f)")
    if unit + 2 * enclosure > SLIT_FREE or unit * unit / 1e6 > tech.rules["Mim_g_um2"]:
        raise SizeError(f"MIM unit of {unit} nm needs slits in its plates (Slt.c) or is over MIM.g")
    if unit % tech.grid:
        raise SizeError(f"MIM unit {unit} nm is off the {tech.grid} nm grid")
    x, y = origin
    pitch = unit + UNIT_GAP
    units = []
    for row in range(rows):
        for column in range(columns):
            ux, uy = x + column * pitch, y + row * pitch
            block.rect("MIM", ux, uy, ux + unit, uy + unit)
            block.rect("TopMetal1", ux, uy, ux + unit, uy + unit)
            block.rect("Metal5", ux - enclosure, uy - enclosure, ux + unit + enclosure, uy + unit + enclosure)
            unit_cuts(block, ux, uy, unit)
            units.append(((ux, uy), (ux + unit, uy + unit)))

    # straps between neighbours, top plate over bottom plate
    middle = unit // 2
    for row in range(rows):
        for column in range(columns):
            ux, uy = x + column * pitch, y + row * pitch
            if column + 1 < columns:
                block.rect("TopMetal1", ux + unit, uy + middle - TOP_STRAP // 2, ux + pitch, uy + middle + TOP_STRAP // 2)
                block.rect("Metal5", ux + unit, uy + middle - BOTTOM_STRAP // 2, ux + pitch, uy + middle + BOTTOM_STRAP // 2)
            if row + 1 < rows:
                block.rect("TopMetal1", ux + middle - TOP_STRAP // 2, uy + unit, ux + middle + TOP_STRAP // 2, uy + pitch)
                block.rect("Metal5", ux + middle - BOTTOM_STRAP // 2, uy + unit, ux + middle + BOTTOM_STRAP // 2, uy + pitch)
    top = ((x, y), (x + columns * pitch - UNIT_GAP, y + rows * pitch - UNIT_GAP))
    bottom = ((top[0][0] - enclosure, top[0][1] - enclosure), (top[1][0] + enclosure, top[1][1] + enclosure))
    return {"units": units, "top": top, "bottom": bottom, "unit": unit}


def array_size(rows, columns, unit):
    """Width and height of the top plates of a unit array, in nm."""
    return columns * (unit + UNIT_GAP) - UNIT_GAP, rows * (unit + UNIT_GAP) - UNIT_GAP


def tab_x(block, bottom_right):
    """Where a via to the top plate lands, just past the bottom plate's right edge."""
    return block.tech.snap(bottom_right + block.tech.rules["Mn_b"] + TAB_REACH)


def top_plate_tab(block, unit, x, y):
    """A TopMetal1 tab from a unit's right edge to a stack down to Metal4 at x, y."""
    block.rect("TopMetal1", unit[1][0] - 10, y - TOP_STRAP // 2, x + TOP_STRAP // 2, y + TOP_STRAP // 2)
    block.via("Metal5", "TopMetal1", x, y, area=False)
    block.via("Metal4", "Metal5", x, y, area=False)
