# ----------------------------------------------------------------------------
# cells/memcell.py  VDCCTA memristor cell, netlist and layout
# ----------------------------------------------------------------------------

import math

from .. import design
from .. import tech as technology
from ..primitives import Block, cmim_array, guard
from ..primitives.cmim import TOP_STRAP, UNIT_GAP, array_size, tab_x, top_plate_tab
from ..primitives.groups import place_rows, terminals, tie_ends
from ..primitives.mos import MODELS, row_netlist
from ..primitives.router import Router, track
from ..tech.templates import SizeError, tap_width
from . import holdcore
from .holdcore import nm

PORTS = "P N S VCM VDD VSS IBIAS"

# drain, gate, source, bulk of every device; IBIAS is the bias diode's node
CONNECTIONS = {
    "XB0": "IBIAS IBIAS VSS VSS",
    "XB1": "VBP IBIAS VSS VSS",
    "XB2": "VBP VBP VDD VDD",
    "XM1": "D1 P S1 VSS",
    "XM2": "D2 N S2 VSS",
    "XT1": "S1 IBIAS VSS VSS",
    "XT2": "S2 IBIAS VSS VSS",
    "XRA": "S1 VG SM VSS",
    "XRB": "SM VG S2 VSS",
    "XLS": "VSS SM VG VG",
    "XLC": "VG VC VDD VDD",
    "XLD": "VC VC VDD VDD",
    "XCTL": "VC hold VSS VSS",
    "XD1": "D1 D1 VDD VDD",
    "XD2": "D2 D2 VDD VDD",
    "XPP": "P D2 VDD VDD",
    "XPA": "A D1 VDD VDD",
    "XPN": "N D1 VDD VDD",
    "XPB": "B D2 VDD VDD",
    "XNA": "A A VSS VSS",
    "XNP": "P A VSS VSS",
    "XNB": "B B VSS VSS",
    "XNN": "N B VSS VSS",
    "XWT": "TW VBP VDD VDD",
    "XW1": "E1 P TW VDD",
    "XW2": "E2 N TW VDD",
    "XWE1": "E1 E1 VSS VSS",
    "XWE2": "E2 E2 VSS VSS",
    "XWS": "Z E2 VSS VSS",
    "XWC": "E3 E1 VSS VSS",
    "XWD": "E3 E3 VDD VDD",
    "XWU": "Z E3 VDD VDD",
    "XCL": "VDD VCM Z VSS",
    "XCH": "VSS VCM Z Z",
    "XFT": "TF VBP VDD VDD",
    "XF1": "FA hold TF VDD",
    "XF2": "F F TF VDD",
    "XFL1": "FA FA VSS VSS",
    "XFL2": "F FA VSS VSS",
    "XINP": "SB S VDD VDD",
    "XINN": "SB S VSS VSS",
}


# ----------------------------------------------------------------------------
# floorplan: groups of rows, each group in one ring of its bulk's taps
# ----------------------------------------------------------------------------

# holdcore's switches, drawn flat among the memcell rows: drain, gate, source, bulk
SWITCHES = {
    "S1N": "Z S M VSS",
    "S1P": "Z SB M VDD",
    "S3N": "M SB F VSS",
    "S3P": "M S F VDD",
    "S4N": "Z SB F VSS",
    "S4P": "Z S F VDD",
    "S2": "hold S M VSS",
}

# A row is (name, pattern, {letter: device}); devices of a row share W and L
# of one unit, and a long device is drawn as units of gates in series. Lines
# run bottom to top, rows left to right. Matched devices are cross-coupled
# over two lines (tail, sink, drive) or common-centroid along one line.
FLOORPLAN = (
    ("nmos", "n", "VSS", (
        (("tail1", "DABD", {"A": "XT1", "B": "XT2"}),),
        (("tail2", "DBAD", {"A": "XT1", "B": "XT2"}),),
        (("na1", "DABD", {"A": "XNA", "B": "XNP"}),),
        (("na2", "DBAD", {"A": "XNA", "B": "XNP"}),),
        (("b0", "DAD", {"A": "XB0"}), ("we1", "DABD", {"A": "XWE1", "B": "XWC"})),
        (("ctl", "DAD", {"A": "XCTL"}), ("we2", "DABD", {"A": "XWE2", "B": "XWS"})),
        (("pa1", "DAAD", {"A": "XM1"}), ("pb1", "DAAD", {"A": "XM2"}), ("pb2", "DAAD", {"A": "XM2"}),
         ("pa2", "DAAD", {"A": "XM1"}), ("fl", "DABD", {"A": "XFL1", "B": "XFL2"})),
        (("deg", "DABD", {"A": "XRA", "B": "XRB"}), ("b1", "DAD", {"A": "XB1"})),
        (("s1n", "A", {"A": "S1N"}), ("s3n", "A", {"A": "S3N"}), ("s4n", "A", {"A": "S4N"}),
         ("s2", "A", {"A": "S2"}), ("inn", "A", {"A": "XINN"}), ("cl", "A", {"A": "XCL"})),
        (("nb", "DABD", {"A": "XNB", "B": "XNN"}),))),
    ("pmos", "p", "VDD", (
        (("lc1", "DABD", {"A": "XLC", "B": "XLD"}),),
        (("wt", "DAD", {"A": "XWT"}), ("s1p", "A", {"A": "S1P"}), ("s3p", "A", {"A": "S3P"}),
         ("s4p", "A", {"A": "S4P"}), ("inp", "A", {"A": "XINP"})),
        (("lc2", "DBAD", {"A": "XLC", "B": "XLD"}),),
        (("d1", "DABBAD", {"A": "XD1", "B": "XPA"}),),
        (("d2", "DABBAD", {"A": "XD2", "B": "XPP"}),),
        (("pn1", "DABD", {"A": "XPN", "B": "XPB"}), ("pn2", "DBAD", {"A": "XPN", "B": "XPB"})),
        (("w", "DABBAD", {"A": "XW1", "B": "XW2"}), ("f", "DABD", {"A": "XF1", "B": "XF2"}),
         ("bf", "DABBAD", {"A": "XB2", "B": "XFT"}), ("wd", "DABD", {"A": "XWD", "B": "XWU"})))),
    ("shift", "p", "VG", (
        (("ls", "DAD", {"A": "XLS"}),),)),
    ("clamp", "p", "Z", (
        (("ch", "DAAD", {"A": "XCH"}),),)),
)

# groups in tiers, bottom to top, each tier left to right
TIERS = (("shift", "clamp"), ("nmos",), ("pmos",))
TAPS = {"n": "p", "p": "n"}

LONGEST = 10000       # nm of one gate in a series unit
ROW_SPACE = 300       # between row cores, over Gat.b, M1.b and Mn.b
GROUP_GAP = 1300      # NWell of a ring (NW.e1) and the next ring's taps (NW.f1)
SWITCH_FINGER = 1000  # nm of one finger of the inner switch

# A lone finger has no room for its three risers within itself, so it keeps
# this space on either side, into which its strips and gate may jog.
LONE_SPACE = 5000

# Drawn extent over the sum of the groups. Measured on the first routed
# drawing of this floorplan on the sizes of design/sizes.json: 3377 um2 drawn
# (signoff's memcell.area_um2 3377.5) over 3046 um2 of groups.
PACKING = 1.109


def split(size, most, what):
    """The fewest equal parts of a size in nm, each at most most and on the 5 nm grid."""
    least = max(1, math.ceil(size / most))
    for parts in range(least, 2 * least + 1):
        if not size % (5 * parts):
            return parts
    raise SizeError(f"{what} of {size} nm splits into no parts of at most {most} nm on the grid; "
                    f"round it to a multiple of {5 * least} nm")


def series(length):
    """Gates in series for a length in nm."""
    return split(length, LONGEST, "L")


def switch_sizes():
    """{switch: (kind, W, L)} in nm, from holdcore's sizes."""
    s = holdcore.sizes()
    t, inner = s["tgate"], s["inner"]
    found = {name: (name[-1].lower(), t["wn"] if name.endswith("N") else t["wp"], t["l"])
             for name in SWITCHES if name != "S2"}
    found["S2"] = ("n", inner["w"], inner["l"])
    return found


def rows_of(devices, switches=True):
    """Every row of the floorplan with its unit W, unit L and nets: {group: (kind, bulk, lines)}.

    Rows of holdcore's switches are left out unless switches is set. A wide
    inner switch is folded into fingers between two dummies. Every dummy
    takes the least hv gate length."""
    dummy = technology.default().least_hv_length
    nets = {name: text.split() for name, text in {**CONNECTIONS, **SWITCHES}.items()}
    sizes = {name: (size["kind"], nm(size["w"]), nm(size["l"])) for name, size in devices.items()}
    if switches:
        sizes.update(switch_sizes())
    found = {}
    for group, kind, bulk, lines in FLOORPLAN:
        units = {}
        for line in lines:
            for _, pattern, letters in line:
                for letter, device in letters.items():
                    units[device] = units.get(device, 0) + pattern.count(letter)
        drawn = []
        for line in lines:
            row_line = []
            for name, pattern, letters in line:
                if any(device in SWITCHES for device in letters.values()) and not switches:
                    continue
                if "S2" in letters.values():
                    fingers = switch_fingers(sizes["S2"][1])
                    units["S2"] = fingers
                    pattern = f"D{'A' * fingers}D" if fingers > 1 else "A"
                found_sizes = set()
                row_devices = {}
                for letter, device in letters.items():
                    device_kind, w, length = sizes[device]
                    if device_kind != kind or nets[device][3] != bulk:
                        raise SizeError(f"{device} is not a {kind}mos on {bulk}, as group {group} is")
                    steps = series(length)
                    found_sizes.add((5 * round(w / units[device] / 5), length // steps, steps))
                    drain, gate, source, _ = nets[device]
                    row_devices[letter] = (drain, gate, source, steps)
                if len(found_sizes) != 1:
                    raise SizeError(f"row {name} holds devices of unequal units: {sorted(found_sizes)}")
                w, l, _ = found_sizes.pop()
                row_line.append({"name": name, "w": w, "l": l, "pattern": pattern, "devices": row_devices,
                                 "letters": letters, "dummy": dummy, "tie": "top",
                                 "space": LONE_SPACE if len(pattern) == 1 else 0})
            if row_line:
                drawn.append(row_line)
        found[group] = (kind, bulk, drawn)
    placed = {d for *_, lines in FLOORPLAN for line in lines for *_, m in line for d in m.values()}
    missing = set(CONNECTIONS) - placed
    if missing:
        raise SizeError(f"the floorplan places no {', '.join(sorted(missing))}")
    return found


def netlists():
    devices = design.load()["memcell"]["devices"]
    if set(devices) != set(CONNECTIONS):
        raise ValueError(f"design/sizes.json and cells/memcell.py name different devices: "
                         f"{sorted(set(devices) ^ set(CONNECTIONS))}")
    return {"memcell": (PORTS, drawn_lines(devices))}


def drawn_lines(devices=None):
    """The devices as the layout draws them: every series gate and every dummy of the floorplan.

    holdcore's switches come in through its subcircuit, and only the dummies
    of a folded inner switch are listed here."""
    devices = devices or design.load()["memcell"]["devices"]
    lines = []
    for group, (kind, bulk, drawn) in rows_of(devices, switches=False).items():
        for line in drawn:
            for row in line:
                names = ", ".join(f"{letter} {device}" for letter, device in sorted(row["letters"].items()))
                lines.append(f"* {row['name']}: {names}")
                lines += row_netlist(f"{row['name']}_", kind, row["w"], row["l"], row["pattern"], row["devices"],
                                     bulk, row["dummy"])
    lines.append("XHOLD Z M hold F S SB VDD VSS holdcore")

    # a folded inner switch ends in a dummy at each side
    inner = holdcore.sizes()["inner"]
    fingers = switch_fingers(inner["w"])
    if fingers > 1:
        dummy = technology.default().least_hv_length
        ends = ("M", "hold" if fingers % 2 else "M")
        for side, net in enumerate(ends, 1):
            lines.append(f"XS2_DUMMY{side} VSS VSS {net} VSS {MODELS['n']} w={inner['w'] // fingers / 1000:g}u "
                         f"l={dummy / 1000:g}u ng=1")
    return lines


def switch_fingers(width):
    """Fingers of the inner switch.

    A wide switch is folded into short fingers, so that its row keeps the
    height of the rows beside it."""
    return split(width, SWITCH_FINGER, "the inner switch's W")


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------

def draw_group(block, group, kind, bulk, drawn, origin=(0, 0)):
    """The rows of a group in one ring of its bulk's taps. Returns the row names line by line, and the ring."""
    placed = place_rows(block, group, kind, bulk, drawn, origin, gap=ROW_SPACE)
    names = [name for line in placed for name in line]
    ring = guard(block, f"{group}_ring", TAPS[kind], names, net=bulk)
    return placed, ring.name


def opening(block, ring):
    """The inner box of a ring."""
    width = tap_width(block.tech)
    (x0, y0), (x1, y1) = block.box(ring)
    return (x0 + width, y0 + width), (x1 - width, y1 - width)


def measure(group, kind, bulk, drawn):
    scratch = Block(f"measure_{group}")
    draw_group(scratch, group, kind, bulk, drawn)
    return scratch.extent()


def footprint(devices=None):
    """{group: um2} of every group drawn in its ring, wells included.

    Their sum is the least area of the cell before packing and wiring."""
    devices = devices or design.load()["memcell"]["devices"]
    found = {}
    for group, (kind, bulk, drawn) in rows_of(devices).items():
        (x0, y0), (x1, y1) = measure(group, kind, bulk, drawn)
        found[group] = (x1 - x0) * (y1 - y0) / 1e6
    return found


def stack(boxes):
    """Lower left corners of the groups' boxes in TIERS, GROUP_GAP apart."""
    corners = {}
    y = 0
    for tier in TIERS:
        x = height = 0
        for group in tier:
            (x0, y0), (x1, y1) = boxes[group]
            corners[group] = (x, y)
            x += x1 - x0 + GROUP_GAP
            height = max(height, y1 - y0)
        y += height + GROUP_GAP
    return corners


def memcell():
    devices = design.load()["memcell"]["devices"]
    block = Block("memcell")
    tech = block.tech
    groups = rows_of(devices)

    # groups at their measured extents, tier on tier
    boxes = {group: measure(group, *groups[group]) for group in groups}
    corners = stack(boxes)
    router = Router(block)
    for group, (kind, bulk, drawn) in groups.items():
        (x0, y0), _ = boxes[group]
        cx, cy = corners[group]
        placed, ring = draw_group(block, group, kind, bulk, drawn, origin=(tech.snap(cx - x0), tech.snap(cy - y0)))
        tied = tie_ends(block, placed, ring)
        terminals(block, router, placed, opening(block, ring), bulk, tied)
        router.add(bulk, "Metal1", block.pin_box(ring, "n"))

    # one thick-oxide region over every device
    devices_box = block.extent()
    grow = tech.rules["TGO_a"]
    block.rect("ThickGateOx", devices_box[0][0] - grow, devices_box[0][1] - grow,
               devices_box[1][0] + grow, devices_box[1][1] + grow)

    # Hold capacitor over the rows, bottom plate on VSS. The hold node leaves
    # through a TopMetal1 tab past the bottom plate, from the row of units
    # nearest its terminals, and both buses run on tracks of their own to the
    # vias up to the plates. The VSS bus may lie anywhere under the plate's
    # first column, whose Metal5 runs the array's height.
    cap = holdcore.sizes()["cap"]
    cap_width, cap_height = array_size(cap["rows"], cap["columns"], cap["unit"])
    middle = (devices_box[0] + devices_box[1]) // 2
    origin = (tech.snap(middle[0] - cap_width / 2), tech.snap(middle[1] - cap_height / 2))
    pad_x = tab_x(block, origin[0] + cap_width + tech.rules["Mim_c"])
    pitch = cap["unit"] + UNIT_GAP
    tabs = [y for k in range(cap["rows"]) for y in range(track(origin[1] + k * pitch + TOP_STRAP) + 500,
                                                          origin[1] + k * pitch + cap["unit"] - TOP_STRAP, 500)]
    tab_y = min(tabs, key=lambda y: abs(y - router.median("hold")))
    plate_x = tech.snap(origin[0] + cap["unit"] // 2)
    plates = [y for y in range(track(origin[1]) + 500, origin[1] + cap_height, 500) if y != tab_y]
    plate_y = min(plates, key=lambda y: abs(y - router.median("VSS")))
    buses = router.route(fixed={"hold": tab_y, "VSS": plate_y}, reach={"hold": [pad_x], "VSS": [plate_x]})

    plates = cmim_array(block, cap["rows"], cap["columns"], cap["unit"], origin)
    unit = next(u for u in plates["units"] if u[1][0] == plates["top"][1][0]
                and u[0][1] <= tab_y - TOP_STRAP // 2 and u[1][1] >= tab_y + TOP_STRAP // 2)
    top_plate_tab(block, unit, pad_x, tab_y)
    block.via("Metal4", "Metal5", plate_x, plate_y, area=False)

    # ports, labelled at the left end of their buses
    for net in (*PORTS.split(), "hold"):
        y, x0, _ = buses[net]
        block.port(net, "Metal4", x0 - 100, y - 100, x0 + 300, y + 100)
    return block


CELLS = {"memcell": memcell}
