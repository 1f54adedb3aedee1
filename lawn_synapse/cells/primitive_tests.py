# ----------------------------------------------------------------------------
# cells/primitive_tests.py  one test cell for each layout primitive
# ----------------------------------------------------------------------------

from ..primitives import Block, cascoded_mirror, cc_pair, cmim_array, guard, hv_row, strap, tgate
from ..primitives import device_row, mirror, pair
from ..primitives.mirror import to_ring
from ..primitives.mos import MODELS, row_netlist
from ..primitives.rings import tie_dummies

# test sizes in nm
ROW = dict(w=2000, l=450, nf=4)
PROW = dict(w=2000, l=450, nf=4)
TGATE = dict(wn=1000, wp=2000, l=450)
CMIM = dict(rows=2, columns=2, unit=10000)
RING_DEVICE = dict(w=1000, l=450)

# matched structures: W and L of one finger in nm; A is the mirror's input
NMIRROR = dict(kind="n", w=2000, l=2000, lc=1000, pattern="DADBBDAD")
PMIRROR = dict(kind="p", w=2000, l=2000, lc=1000, pattern="DBBDAADBBD")
PAIR = dict(kind="n", w=4000, l=2000, pattern="DABBAD")
STACK = dict(kind="n", w=2000, l=1000, pattern="DABBAD", bulk="VSS",
             devices={"A": ("DA", "G", "VSS", 2), "B": ("DB", "G", "VSS", 2)})


def _row(name, kind, sizes, bulk):
    block = Block(name)
    row = hv_row(block, "m", kind, sizes["w"], sizes["l"], sizes["nf"], dummies=True)
    ring = guard(block, "ring", "p" if kind == "n" else "n", ["m"], net=bulk)
    (_, bottom), (_, top) = block.active("m")
    source = strap(block, "m", range(0, sizes["nf"] + 1, 2), bottom + 145)
    drain = strap(block, "m", range(1, sizes["nf"] + 1, 2), top - 145)

    tie_dummies(block, "m", "ring")
    ring_box = block.pin_box("ring", "s")
    block.port("S", "Metal2", source[0] - 100, bottom + 45, source[0] + 100, bottom + 245)
    block.port("D", "Metal2", drain[0] - 100, top - 245, drain[0] + 100, top - 45)
    gate = block.pin_box("m", "g")
    block.port("G", "Metal1", *gate[0], *gate[1])
    block.port(bulk, "Metal1", *ring_box[0], *ring_box[1])
    return block


def nmos_row():
    return _row("pt_nmos_row", "n", ROW, "VSS")


def pmos_row():
    return _row("pt_pmos_row", "p", PROW, "VDD")


def _ring(name, kind, net):
    """The smallest device in a ring: the ring must tie its bulk for LVS to pass."""
    block = Block(name)
    hv_row(block, "m", "n" if kind == "p" else "p", RING_DEVICE["w"], RING_DEVICE["l"])
    guard(block, "ring", kind, ["m"], net=net)
    box = block.pin_box("ring", "s")
    block.port(net, "Metal1", *box[0], *box[1])
    for port, pin in (("D", "sd1"), ("G", "g"), ("S", "sd0")):
        (x0, y0), (x1, y1) = block.pin_box("m", pin)
        block.port(port, "Metal1", x0, y0, x1, y1)
    return block


def ptap_ring():
    return _ring("pt_ptap_ring", "p", "VSS")


def ntap_ring():
    return _ring("pt_ntap_ring", "n", "VDD")


def tgate_cell():
    block = Block("pt_tgate")
    t = tgate(block, "tg", **TGATE)
    for net, key, layer in (("A", "a", "Metal2"), ("B", "b", "Metal2"), ("S", "s", "Metal1"),
                            ("SB", "sb", "Metal1"), ("VSS", "vss", "Metal1"), ("VDD", "vdd", "Metal1")):
        (x0, y0), (x1, y1) = t[key]
        if layer == "Metal2":
            x1 = x0 + 400
        block.port(net, layer, x0, y0, x1, y1)
    return block


def cmim_cell():
    block = Block("pt_cmim")
    c = cmim_array(block, **CMIM)
    (x0, y0), (x1, y1) = c["units"][0]
    block.port("PLUS", "TopMetal1", x0, y0, x0 + 2000, y0 + 2000)
    (bx0, by0), _ = c["bottom"]
    block.port("MINUS", "Metal5", bx0, by0, bx0 + 500, by0 + 2000)
    return block


def _mirror(name, sizes):
    block = Block(name)
    found = cascoded_mirror(block, "cm", **sizes)
    rail = mirror.rail_of(sizes["kind"])
    for net in ("IN", "OUT"):
        (x0, y0), (x1, y1) = found[net]
        block.port(net, "Metal2", x0, y0, x0 + 400, y1)
    for net, layer in (("VC", "Metal1"), ("XA", "Metal3"), ("XB", "Metal3"), (rail, "Metal1")):
        (x0, y0), (x1, y1) = found[net]
        block.port(net, layer, x0, y0, x1, y1)
    return block


def nmirror():
    return _mirror("pt_nmirror", NMIRROR)


def pmirror():
    return _mirror("pt_pmirror", PMIRROR)


def pair_cell():
    block = Block("pt_pair")
    found = cc_pair(block, "dp", **PAIR)
    for net, layer in (("DA", "Metal2"), ("DB", "Metal2"), ("TAIL", "Metal2"), ("GA", "Metal1"),
                       ("GB", "Metal1"), ("VSS", "Metal1")):
        (x0, y0), (x1, y1) = found[net]
        if layer == "Metal2":
            x1 = min(x1, x0 + 400)
        block.port(net, layer, x0, y0, x1, y1)
    return block


def stack_cell():
    """A 1:1 mirror whose devices are each two gates in series, as long devices are drawn."""
    block = Block("pt_stack")
    device_row(block, "row", **STACK)
    guard(block, "ring", "p", ["row"], net="VSS")
    to_ring(block, block.pin_box("row", "bulk"), "ring", "left")
    for net in ("DA", "DB"):
        (x0, y0), (x1, y1) = block.pin_box("row", f"sd_{net}")
        block.port(net, "Metal2", x0, y0, x1, y1)
    (x0, y0), (x1, y1) = block.pin_box("row", "sd_VSS")
    band = block.box("ring")[1][0] - 150
    block.rect("Metal2", x1 - 10, y0, band + 100, y1)
    block.via("Metal1", "Metal2", band, (y0 + y1) // 2, area=False)
    for pin, net in (("g_G", "G"), ("s", "VSS")):
        part = "ring" if net == "VSS" else "row"
        (x0, y0), (x1, y1) = block.pin_box(part, pin)
        block.port(net, "Metal1", x0, y0, x1, y1)
    return block


CELLS = {
    "pt_nmos_row": nmos_row,
    "pt_pmos_row": pmos_row,
    "pt_ptap_ring": ptap_ring,
    "pt_ntap_ring": ntap_ring,
    "pt_tgate": tgate_cell,
    "pt_cmim": cmim_cell,
    "pt_nmirror": nmirror,
    "pt_pmirror": pmirror,
    "pt_pair": pair_cell,
    "pt_stack": stack_cell,
}

MIRROR_PORTS = "IN OUT VC XA XB"


def um(nm):
    return f"{nm / 1000:g}u"


def netlists():
    """SPICE text of each test cell, from the same sizes as its layout."""
    n, p, t, c = ROW, PROW, TGATE, CMIM
    rows = []
    for name, kind, sizes, bulk in (("pt_nmos_row", "n", n, "VSS"), ("pt_pmos_row", "p", p, "VDD")):
        model = MODELS[kind]
        rows.append((name, f"D G S {bulk}", [
            f"XM1 D G S {bulk} {model} w={um(sizes['w'] * sizes['nf'])} l={um(sizes['l'])} ng={sizes['nf']}",
            f"XDUMMY1 S {bulk} {bulk} {bulk} {model} w={um(sizes['w'])} l={um(sizes['l'])} ng=1",
            f"XDUMMY2 S {bulk} {bulk} {bulk} {model} w={um(sizes['w'])} l={um(sizes['l'])} ng=1",
        ]))
    d = RING_DEVICE
    rows.append(("pt_ptap_ring", "D G S VSS", [f"XM1 D G S VSS {MODELS['n']} w={um(d['w'])} l={um(d['l'])} ng=1"]))
    rows.append(("pt_ntap_ring", "D G S VDD", [f"XM1 D G S VDD {MODELS['p']} w={um(d['w'])} l={um(d['l'])} ng=1"]))
    rows.append(("pt_tgate", "A B S SB VDD VSS", [
        f"XMN A S B VSS {MODELS['n']} w={um(t['wn'])} l={um(t['l'])} ng=1",
        f"XMP A SB B VDD {MODELS['p']} w={um(t['wp'])} l={um(t['l'])} ng=1",
    ]))
    units = [f"XC{k + 1} PLUS MINUS cap_cmim w={um(c['unit'])} l={um(c['unit'])}" for k in range(c["rows"] * c["columns"])]
    rows.append(("pt_cmim", "PLUS MINUS", units))
    for name, sizes in (("pt_nmirror", NMIRROR), ("pt_pmirror", PMIRROR)):
        rail = mirror.rail_of(sizes["kind"])
        rows.append((name, f"{MIRROR_PORTS} {rail}", mirror.netlist("", **sizes)))
    rows.append(("pt_pair", "DA DB GA GB TAIL VSS", pair.netlist("", **PAIR)))
    rows.append(("pt_stack", "DA DB G VSS", row_netlist("", **STACK)))
    return {name: (ports, lines) for name, ports, lines in rows}
