# ----------------------------------------------------------------------------
# cells/holdcore.py  hold switch and cap_cmim hold capacitor
# ----------------------------------------------------------------------------

from .. import design
from ..primitives import Block, cmim_array, guard, hv_row, tgate
from ..primitives.block import union
from ..primitives.cmim import TOP_STRAP, array_size, tab_x, top_plate_tab
from ..primitives.mos import MODELS
from ..tech.templates import tap_width

PORTS = "Z M H F S SB VDD VSS"

# buses on Metal4 above the switches, bottom to top
BUSES = ("VSS", "VDD", "S", "SB", "Z", "M", "F", "H")
BUS_PITCH = 500
BUS_WIDTH = 200
RISER = 200

# switches: (name, a, b, gate of the NMOS, gate of the PMOS)
TGATES = (("s1", "Z", "M", "S", "SB"), ("s3", "M", "F", "SB", "S"), ("s4", "Z", "F", "SB", "S"))


def nm(um):
    return int(round(um * 1000 / 5)) * 5


def sizes():
    hold = design.load()["holdcore"]
    return {
        "inner": {"w": nm(hold["inner_switch"]["w"]), "l": nm(hold["inner_switch"]["l"])},
        "tgate": {"wn": nm(hold["tgate"]["wn"]), "wp": nm(hold["tgate"]["wp"]), "l": nm(hold["tgate"]["l"])},
        "cap": {"rows": hold["cap"]["rows"], "columns": hold["cap"]["columns"], "unit": nm(hold["cap"]["unit"])},
    }


def um(value):
    return f"{value / 1000:g}u"


def netlists():
    s = sizes()
    t, inner, cap = s["tgate"], s["inner"], s["cap"]
    lines = []
    for name, a, b, gate_n, gate_p in TGATES:
        lines.append(f"X{name.upper()}N {a} {gate_n} {b} VSS {MODELS['n']} w={um(t['wn'])} l={um(t['l'])} ng=1")
        lines.append(f"X{name.upper()}P {a} {gate_p} {b} VDD {MODELS['p']} w={um(t['wp'])} l={um(t['l'])} ng=1")
    lines.append(f"XS2 M S H VSS {MODELS['n']} w={um(inner['w'])} l={um(inner['l'])} ng=1")
    for k in range(cap["rows"] * cap["columns"]):
        lines.append(f"XC{k + 1} H VSS cap_cmim w={um(cap['unit'])} l={um(cap['unit'])}")
    return {"holdcore": (PORTS, lines)}


class Risers:
    """Metal3 risers from terminals to the Metal4 buses."""

    def __init__(self, block):
        self.block = block
        self.taps = []

    def add(self, net, x, y, bottom="Metal2", grow="y"):
        block = self.block
        if bottom == "Metal1":
            block.via("Metal1", "Metal3", x, y, grow=grow)
        else:
            block.via("Metal2", "Metal3", x, y, area=False)
        self.taps.append((net, x, y))

    def gate(self, net, strap):
        """A riser off the top of a gate strap, clear of the Metal2 strap below it."""
        (x0, y0), (x1, y1) = strap
        lift = 45
        self.block.rect("Metal1", x0, y0, x1, y1 + lift + 145)
        self.add(net, self.block.tech.snap((x0 + x1) / 2), y1 + lift, bottom="Metal1", grow="x")


def holdcore():
    s = sizes()
    block = Block("holdcore")
    tech = block.tech
    t = s["tgate"]
    risers = Risers(block)

    # switches in one row, each in its rings
    x = 0
    spacing = tech.rules["NW_f1"] + tap_width(tech) + 500
    terminals = {}
    for name, a, b, gate_n, gate_p in TGATES:
        found = tgate(block, name, t["wn"], t["wp"], t["l"], origin=(x, 0))
        terminals[name] = found
        x = tech.snap(block.extent()[1][0] + spacing)
    inner = hv_row(block, "s2", "n", s["inner"]["w"], s["inner"]["l"], 1, origin=(x, 0))
    ring = guard(block, "s2_ptap", "p", ["s2"])
    devices = block.extent()
    oxide = union([block.box(part) for part in block.parts if part.endswith(("ptap", "ntap"))])
    grow = tech.rules["TGO_a"]
    block.rect("ThickGateOx", oxide[0][0] - grow, oxide[0][1] - grow, oxide[1][0] + grow, oxide[1][1] + grow)

    # risers from the transmission gates
    for name, a, b, gate_n, gate_p in TGATES:
        found = terminals[name]
        nmos, pmos, ptap, ntap = found["parts"]
        gap = (block.box(ptap)[1][0] + block.box(ntap)[0][0]) // 2
        risers.add(a, tech.snap(gap - 250), (found["a"][0][1] + found["a"][1][1]) // 2)
        risers.add(b, tech.snap(gap + 250), (found["b"][0][1] + found["b"][1][1]) // 2)
        for part, net in ((nmos, gate_n), (pmos, gate_p)):
            risers.gate(net, block.pin_box(part, "g"))
        (rx0, ry0), (rx1, ry1) = block.pin_box(ptap, "n")
        risers.add("VSS", rx0 + tap_width(tech) // 2, (ry0 + ry1) // 2, bottom="Metal1")
        (rx0, ry0), (rx1, ry1) = block.pin_box(ntap, "n")
        risers.add("VDD", rx1 - tap_width(tech) // 2, (ry0 + ry1) // 2, bottom="Metal1")

    # risers from the inner switch, whose strips jog out on Metal2
    for pin, net, side in (("sd0", "M", -1), ("sd1", "H", 1)):
        (sx0, sy0), (sx1, sy1) = block.pin_box("s2", pin)
        sx, sy = (sx0 + sx1) // 2, block.active("s2")[0][1] + s["inner"]["w"] // 2
        block.via("Metal1", "Metal2", sx, sy, area=False)
        out = sx + side * 150
        reach = out + side * 205  # the lone jog needs M2.d
        block.rect("Metal2", sx - side * 145, sy - 145, reach, sy + 145)
        risers.add(net, out, sy)
    risers.gate("S", block.pin_box("s2", "g"))
    (rx0, ry0), (rx1, ry1) = block.pin_box("s2_ptap", "n")
    risers.add("VSS", rx1 - tap_width(tech) // 2, (ry0 + ry1) // 2, bottom="Metal1")

    # buses and the risers up to them
    base = tech.snap(devices[1][1] + 1000)
    bus_y = {net: base + k * BUS_PITCH for k, net in enumerate(BUSES)}
    left = devices[0][0]
    spans = {}
    for net, rx, ry in risers.taps:
        block.wire("Metal3", [(rx, ry), (rx, bus_y[net])], RISER)
        block.via("Metal3", "Metal4", rx, bus_y[net], area=False)
        low, high = spans.get(net, (rx, rx))
        spans[net] = (min(low, rx), max(high, rx))

    # hold capacitor over the switches, its bottom plate on VSS
    cap = s["cap"]
    width, height = array_size(cap["rows"], cap["columns"], cap["unit"])
    centre = (devices[0][0] + devices[1][0]) // 2
    origin = (tech.snap(centre - width / 2), tech.snap(devices[0][1] - 600 + tech.rules["Mim_c"]))
    plates = cmim_array(block, cap["rows"], cap["columns"], cap["unit"], origin)
    first = plates["units"][0]
    vx = (first[0][0] + first[1][0]) // 2
    block.via("Metal4", "Metal5", vx, bus_y["VSS"], area=False)
    spans["VSS"] = (min(spans["VSS"][0], vx), max(spans["VSS"][1], vx))

    # hold node: a TopMetal1 tab past the bottom plate down to the H bus
    bottom_right = plates["bottom"][1][0]
    unit = next(u for u in plates["units"] if u[0][1] <= bus_y["H"] - TOP_STRAP // 2 and u[1][1] >= bus_y["H"] + TOP_STRAP // 2
                and u[1][0] == plates["top"][1][0])
    pad_x = tab_x(block, bottom_right)
    top_plate_tab(block, unit, pad_x, bus_y["H"])
    spans["H"] = (spans["H"][0], pad_x)

    # buses, labelled at their left ends
    for net, y in bus_y.items():
        low, high = spans[net]
        start = min(low, left)
        block.wire("Metal4", [(start, y), (high, y)], BUS_WIDTH)
        block.port(net, "Metal4", start - 100, y - 100, start + 300, y + 100)
    return block


CELLS = {"holdcore": holdcore}
