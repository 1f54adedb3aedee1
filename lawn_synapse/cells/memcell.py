# ----------------------------------------------------------------------------
# cells/memcell.py  VDCCTA memristor cell, netlist and layout
# ----------------------------------------------------------------------------

import math

from .. import design
from ..primitives import Block, cmim_array, guard, hv_row, tgate
from ..primitives.rings import tie_dummies
from ..primitives.block import union
from ..primitives.cmim import array_size, tab_x, top_plate_tab
from ..primitives.groups import ringed_rows, terminals
from ..primitives.mos import row_netlist
from ..primitives.router import Router
from ..tech.templates import SizeError, tap_width
from . import holdcore
from .holdcore import nm

PORTS = "P N S VCM VDD VSS IBIAS"
MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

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

# a row is (name, pattern, {letter: device}); devices of a row share W and L
# of one unit, and a long device is drawn as units of gates in series
FLOORPLAN = (
    ("pair", "n", "VSS", (
        (("pa1", "DAAD", {"A": "XM1"}), ("pb1", "DAAD", {"A": "XM2"})),
        (("pb2", "DAAD", {"A": "XM2"}), ("pa2", "DAAD", {"A": "XM1"})))),
    ("bias", "n", "VSS", (
        (("tail", "DABBAD", {"A": "XT1", "B": "XT2"}),),
        (("b0", "DAD", {"A": "XB0"}), ("b1", "DAD", {"A": "XB1"})))),
    ("bridge", "n", "VSS", (
        (("deg", "DABD", {"A": "XRA", "B": "XRB"}),),
        (("ctl", "DAD", {"A": "XCTL"}),))),
    ("sink", "n", "VSS", (
        (("na", "DABBAD", {"A": "XNA", "B": "XNP"}),),
        (("nb", "DABD", {"A": "XNB", "B": "XNN"}),))),
    ("write_n", "n", "VSS", (
        (("we1", "DABD", {"A": "XWE1", "B": "XWC"}), ("we2", "DABD", {"A": "XWE2", "B": "XWS"})),
        (("fl", "DABD", {"A": "XFL1", "B": "XFL2"}), ("cl", "A", {"A": "XCL"}), ("inn", "A", {"A": "XINN"})))),
    ("load", "p", "VDD", (
        (("d1", "DABBAD", {"A": "XD1", "B": "XPA"}),),
        (("d2", "DABBAD", {"A": "XD2", "B": "XPP"}),),
        (("pn", "DABD", {"A": "XPN", "B": "XPB"}),))),
    ("drive", "p", "VDD", (
        (("lc", "DABBAD", {"A": "XLC", "B": "XLD"}),),)),
    ("shift", "p", "VG", (
        (("ls", "DAD", {"A": "XLS"}),),)),
    ("write_p", "p", "VDD", (
        (("bf", "DABD", {"A": "XB2", "B": "XFT"}), ("f", "DABD", {"A": "XF1", "B": "XF2"})),
        (("w", "DABD", {"A": "XW1", "B": "XW2"}), ("wd", "DABD", {"A": "XWD", "B": "XWU"})),
        (("wt", "A", {"A": "XWT"}), ("inp", "A", {"A": "XINP"})))),
    ("clamp", "p", "Z", (
        (("ch", "A", {"A": "XCH"}),),)),
)

LONGEST = 10000       # nm of one gate in a series unit
GROUP_GAP = 1300      # NWell of a ring (NW.e1) and the next ring's taps (NW.f1)
LIFT = 250            # under the 0.5 um between a strap and its ring, less M1.b
SWITCH_FINGER = 1000  # nm of one finger of the inner switch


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


def rows_of(devices):
    """Every row of the floorplan with its unit W, unit L and nets: {group: (kind, bulk, lines)}."""
    nets = {name: text.split() for name, text in CONNECTIONS.items()}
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
                sizes = set()
                row_devices = {}
                for letter, device in letters.items():
                    size = devices[device]
                    if size["kind"] != kind or nets[device][3] != bulk:
                        raise SizeError(f"{device} is not a {kind}mos on {bulk}, as group {group} is")
                    length = nm(size["l"])
                    steps = series(length)
                    sizes.add((nm(size["w"] / units[device]), length // steps, steps))
                    drain, gate, source, _ = nets[device]
                    row_devices[letter] = (drain, gate, source, steps)
                if len(sizes) != 1:
                    raise SizeError(f"row {name} holds devices of unequal units: {sorted(sizes)}")
                w, l, _ = sizes.pop()
                row_line.append({"name": name, "w": w, "l": l, "pattern": pattern, "devices": row_devices,
                                 "letters": letters})
            drawn.append(row_line)
        found[group] = (kind, bulk, drawn)
    missing = set(CONNECTIONS) - {d for *_, lines in FLOORPLAN for line in lines for *_, m in line for d in m.values()}
    if missing:
        raise SizeError(f"the floorplan places no {', '.join(sorted(missing))}")
    return found


def netlists():
    devices = design.load()["memcell"]["devices"]
    if set(devices) != set(CONNECTIONS):
        raise ValueError(f"design/sizes.json and cells/memcell.py name different devices: "
                         f"{sorted(set(devices) ^ set(CONNECTIONS))}")
    lines = []
    for name, nets in CONNECTIONS.items():
        device = devices[name]
        lines.append(f"{name} {nets} {MODELS[device['kind']]} w={device['w']:g}u l={device['l']:g}u ng=1")
    lines.append("XHOLD Z M hold F S SB VDD VSS holdcore")
    return {"memcell": (PORTS, lines)}


def drawn_lines(devices=None):
    """The devices as the layout draws them: every series gate and every dummy of the floorplan.

    This is what LVS of the drawn cell compares with. It is not yet the
    schematic of netlists/memcell.spice, because the pulse and array benches
    lose their time step at the bias node with its dummies."""
    devices = devices or design.load()["memcell"]["devices"]
    lines = []
    for group, (kind, bulk, drawn) in rows_of(devices).items():
        for line in drawn:
            for row in line:
                names = ", ".join(f"{letter} {device}" for letter, device in sorted(row["letters"].items()))
                lines.append(f"* {row['name']}: {names}")
                lines += row_netlist(f"{row['name']}_", kind, row["w"], row["l"], row["pattern"], row["devices"],
                                     bulk)
    lines.append("XHOLD Z M hold F S SB VDD VSS holdcore")

    # a folded inner switch ends in a dummy at each side
    inner = holdcore.sizes()["inner"]
    fingers = switch_fingers(inner["w"])
    if fingers > 1:
        ends = ("M", "hold" if fingers % 2 else "M")
        for side, net in enumerate(ends, 1):
            lines.append(f"XS2_DUMMY{side} VSS VSS {net} VSS sg13_hv_nmos w={inner['w'] // fingers / 1000:g}u "
                         f"l={inner['l'] / 1000:g}u ng=1")
    return lines


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------

def inside(block, ring):
    """The x range within a ring's opening that a gate strap may be lengthened over."""
    (x0, y0), (x1, y1) = block.box(ring)
    band = tap_width(block.tech)
    return ((x0 + band + 300, y0), (x1 - band - 300, y1))


def lifted(block, strap):
    """A gate strap lengthened upwards, so that a via pad lands clear of the switch's Metal2 straps."""
    (x0, y0), (x1, y1) = strap
    block.rect("Metal1", x0, y1 - 10, x1, y1 + LIFT)
    return (x0, y1 + LIFT - 290), (x1, y1 + LIFT)


def switch_fingers(width):
    """Fingers of the inner switch.

    A wide switch is folded into short fingers. Drawn as one tall finger it
    makes the switch group tall, which moves the buses away from the T-switch
    gates, and their risers then find no Metal3 room."""
    return split(width, SWITCH_FINGER, "the inner switch's W")


def switches(block, origin):
    """holdcore's T-switch and inner switch, each in its rings. Returns router terminals."""
    s = holdcore.sizes()
    t = s["tgate"]
    tech = block.tech
    found = []
    x, y = origin
    for name, a, b, gate_n, gate_p in holdcore.TGATES:
        parts = tgate(block, name, t["wn"], t["wp"], t["l"], origin=(x, y))
        nmos, pmos, ptap, ntap = parts["parts"]
        found += [(a, "Metal2", parts["a"], None), (b, "Metal2", parts["b"], None),
                  (gate_n, "Metal1", lifted(block, parts["s"]), inside(block, ptap)),
                  (gate_p, "Metal1", lifted(block, parts["sb"]), inside(block, ntap)),
                  ("VSS", "Metal1", block.pin_box(ptap, "n"), None), ("VDD", "Metal1", block.pin_box(ntap, "n"), None)]
        x = tech.snap(union([block.box(p) for p in parts["parts"]])[1][0] + GROUP_GAP + 2000)
    fingers = switch_fingers(s["inner"]["w"])
    hv_row(block, "s2", "n", s["inner"]["w"] // fingers, s["inner"]["l"], fingers, dummies=fingers > 1,
           origin=(x, y))
    ring = guard(block, "s2_ptap", "p", ["s2"], clearance=1500)

    if fingers > 1:
        tie_dummies(block, "s2", ring.name)
    for column in range(fingers + 1):
        found.append(("hold" if column % 2 else "M", "Metal1", block.pin_box("s2", f"sd{column}"), None))
    found += [("S", "Metal1", lifted(block, block.pin_box("s2", "g")), inside(block, ring.name)),
              ("VSS", "Metal1", block.pin_box(ring.name, "n"), None)]
    return found


def measure(group, kind, bulk, drawn):
    scratch = Block(f"measure_{group}")
    ringed_rows(scratch, group, kind, bulk, drawn)
    return scratch.extent()


def footprint(devices=None):
    """{group: um2} of every group drawn in its ring, wells included, and of holdcore's switches.

    Their sum is the least area of the cell before packing and wiring."""
    devices = devices or design.load()["memcell"]["devices"]
    found = {}
    for group, (kind, bulk, drawn) in rows_of(devices).items():
        (x0, y0), (x1, y1) = measure(group, kind, bulk, drawn)
        found[group] = (x1 - x0) * (y1 - y0) / 1e6
    scratch = Block("measure_switches")
    switches(scratch, (0, 0))
    (x0, y0), (x1, y1) = scratch.extent()
    found["switches"] = (x1 - x0) * (y1 - y0) / 1e6
    return found


def pack(boxes, width):
    """Lower left corners of boxes placed in shelves of the given width, tallest first."""
    order = sorted(boxes, key=lambda name: -(boxes[name][1][1] - boxes[name][0][1]))
    corners = {}
    x = y = shelf = 0
    for name in order:
        (x0, y0), (x1, y1) = boxes[name]
        if x and x + (x1 - x0) > width:
            x, y, shelf = 0, y + shelf + GROUP_GAP, 0
        corners[name] = (x, y)
        x += x1 - x0 + GROUP_GAP
        shelf = max(shelf, y1 - y0)
    return corners


def memcell():
    devices = design.load()["memcell"]["devices"]
    block = Block("memcell")
    tech = block.tech
    groups = rows_of(devices)

    # measured extents, packed in shelves no wider than the hold capacitor
    boxes = {group: measure(group, *groups[group]) for group in groups}
    scratch = Block("measure_switches")
    switches(scratch, (0, 0))
    boxes["switches"] = scratch.extent()
    cap = holdcore.sizes()["cap"]
    cap_width, cap_height = array_size(cap["rows"], cap["columns"], cap["unit"])
    areas = sum((x1 - x0) * (y1 - y0) for (x0, y0), (x1, y1) in boxes.values())
    widest = max(x1 - x0 for (x0, _), (x1, _) in boxes.values())
    corners = pack(boxes, max(cap_width, widest, int(math.sqrt(1.3 * areas))))

    router = Router(block)
    for group, (kind, bulk, drawn) in groups.items():
        (x0, y0), _ = boxes[group]
        cx, cy = corners[group]
        names, ring = ringed_rows(block, group, kind, bulk, drawn, origin=(tech.snap(cx - x0), tech.snap(cy - y0)))
        terminals(block, router, names, ring, bulk)
    (x0, y0), _ = boxes["switches"]
    cx, cy = corners["switches"]
    for net, layer, box, reach in switches(block, (tech.snap(cx - x0), tech.snap(cy - y0))):
        router.add(net, layer, box, reach)

    # one thick-oxide region over every device
    devices_box = block.extent()
    grow = tech.rules["TGO_a"]
    block.rect("ThickGateOx", devices_box[0][0] - grow, devices_box[0][1] - grow,
               devices_box[1][0] + grow, devices_box[1][1] + grow)

    # hold capacitor over the rows, bottom plate on VSS; the hold node leaves
    # through a TopMetal1 tab past the bottom plate, and both buses run on
    # tracks of their own to the vias up to the plates
    middle = (devices_box[0] + devices_box[1]) // 2
    origin = (tech.snap(middle[0] - cap_width / 2), tech.snap(middle[1] - cap_height / 2))
    pad_x = tab_x(block, origin[0] + cap_width + tech.rules["Mim_c"])
    tab_y = (origin[1] + cap["unit"] // 2) // 500 * 500
    plate_x, plate_y = tech.snap(origin[0] + cap["unit"] // 2), tab_y + 1000
    buses = router.route(fixed={"hold": tab_y, "VSS": plate_y}, reach={"hold": [pad_x], "VSS": [plate_x]})

    plates = cmim_array(block, cap["rows"], cap["columns"], cap["unit"], origin)
    unit = next(u for u in plates["units"] if u[1][0] == plates["top"][1][0] and u[0][1] == origin[1])
    top_plate_tab(block, unit, pad_x, tab_y)
    block.via("Metal4", "Metal5", plate_x, plate_y, area=False)

    # ports, labelled at the left end of their buses
    for net in (*PORTS.split(), "hold"):
        y, x0, _ = buses[net]
        block.port(net, "Metal4", x0 - 100, y - 100, x0 + 300, y + 100)
    return block


CELLS = {"memcell": memcell}
