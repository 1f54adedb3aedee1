# ----------------------------------------------------------------------------
# tech/templates.py  SG13G2 device, tap and via templates
# ----------------------------------------------------------------------------

import numpy as np
from laygo2.object.database import TemplateLibrary
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate


class SizeError(ValueError):
    pass


class Shapes:
    """Rectangles and pins gathered for one VirtualInstance, in nm."""

    def __init__(self, tech):
        self.tech = tech
        self.rects = {}
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.tech.gds(layer, purpose)
        name = f"r{len(self.rects)}"
        self.rects[name] = Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, purpose])
        return self.rects[name]

    def pin(self, name, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.pins[name] = Pin(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, "drawing"],
                              netname=net or name)
        return self.pins[name]

    def bbox(self, layers=None):
        boxes = [r.xy for r in self.rects.values() if layers is None or r.layer[0] in layers]
        if not boxes:
            return np.array([[0, 0], [0, 0]])
        low = np.min([b[0] for b in boxes], axis=0)
        high = np.max([b[1] for b in boxes], axis=0)
        return np.array([low, high])

    def shift(self, dx, dy):
        for item in [*self.rects.values(), *self.pins.values()]:
            item.xy = np.asarray(item.xy) + np.array([dx, dy])

    def instance(self, name, cellname, transform="R0", params=None, bbox=None, centred=False):
        """A VirtualInstance whose core box starts at its origin, as laygo2's placement expects.

        A centred one (a via) keeps its origin in the middle, where laygo2's routing puts it."""
        bbox = self.bbox() if bbox is None else np.asarray(bbox)
        if not centred:
            self.shift(-bbox[0][0], -bbox[0][1])
            bbox = bbox - bbox[0]
        return VirtualInstance(name=name, libname="lawn_synapse", cellname=cellname, xy=np.array([0, 0]),
                               native_elements=dict(self.rects), shape=None, pitch=None,
                               transform=transform, unit_size=bbox[1] - bbox[0], pins=dict(self.pins),
                               params={**(params or {}), "bbox": bbox})


def cut_array(tech, shapes, cut, x0, y0, x1, y1, size, space):
    """Cuts of one size centred in a box, as many as fit at the given space."""
    pitch = size + space
    columns = max(1, (x1 - x0 - size) // pitch + 1)
    rows = max(1, (y1 - y0 - size) // pitch + 1)
    left = tech.snap(x0 + (x1 - x0 - size - (columns - 1) * pitch) / 2)
    bottom = tech.snap(y0 + (y1 - y0 - size - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            shapes.rect(cut, x, y, x + size, y + size)
    return columns * rows


# ----------------------------------------------------------------------------
# hv MOS row
# ----------------------------------------------------------------------------

def mos_geometry(tech, params):
    """Checked sizes and the x positions of one hv MOS row, in nm."""
    r = tech.rules
    kind = params.get("kind")
    if kind not in ("n", "p"):
        raise SizeError(f"MOS kind must be 'n' or 'p', not {kind!r}")
    w, l = params.get("w"), params.get("l")
    fingers = params.get("nf", 1)
    lmin = r["Gat_a3"] if kind == "n" else r["Gat_a4"]
    wmin = r["Cnt_a"] + 2 * r["Cnt_c"]
    if not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"a MOS row needs a whole number of fingers of at least 1, not {fingers!r}")
    if w is None or w < wmin:
        raise SizeError(f"W of {w} nm is under {wmin} nm, the least width that takes a source/drain contact (Cnt.a + 2 Cnt.c)")
    if l is None or l < lmin:
        raise SizeError(f"L of {l} nm is under {lmin} nm, the kit minimum for sg13_hv_{kind}mos (Gat.a{3 if kind == 'n' else 4})")
    if w % tech.grid or l % tech.grid:
        raise SizeError(f"W {w} nm and L {l} nm must lie on the {tech.grid} nm grid")
    dummies = bool(params.get("dummies", False))
    gates = fingers + 2 * dummies
    pitch = l + 2 * r["Cnt_f"] + r["Cnt_a"]
    edge = r["Cnt_c"] + r["Cnt_a"] // 2
    columns = [edge + k * pitch for k in range(gates + 1)]
    return dict(kind=kind, w=w, l=l, nf=fingers, dummies=dummies, gates=gates, pitch=pitch,
                columns=columns, width=2 * edge + gates * pitch)


def mos_shapes(tech, params):
    r = tech.rules
    g = mos_geometry(tech, params)
    s = Shapes(tech)
    w, l, columns = g["w"], g["l"], g["columns"]
    strip = r["V1_a"] + 2 * r["V1_c"]
    strip = max(strip, r["M1_a"])
    contact = r["Cnt_a"]
    endcap = r["Gat_c"]

    # diffusion, implant and well
    s.rect("Activ", 0, 0, g["width"], w)
    first = 1 if g["dummies"] else 0
    last = g["gates"] - 1 - first

    # M1 strips need the Metal1 area rule, so short ones grow downwards
    strip_area = r["M1_d_um2"] * 1e6
    strip_low = min(0, w - tech.snap_up(strip_area / strip))
    for k, x in enumerate(columns):
        s.rect("Metal1", x - strip // 2, strip_low, x + strip // 2, w)
        cut_array(tech, s, "Cont", x - contact // 2, r["Cnt_c"], x + contact // 2, w - r["Cnt_c"],
                  contact, r["Cnt_b"])
        if first <= k <= last + 1:
            s.pin(f"sd{k - first}", "Metal1", x - strip // 2, strip_low, x + strip // 2, w)

    # gate fingers and the bar that joins them
    # the bar clears the diffusion (Gat.d, Cnt.e) and its strap clears the strips (M1.b)
    bar_low = w + max(r["Gat_d"], r["Cnt_e"] - r["Cnt_d"], r["M1_b"] - (r["Cnt_d"] - r["M1_c1"]))
    bar_high = bar_low + contact + 2 * r["Cnt_d"]
    gate_x = [(columns[k] + columns[k + 1]) // 2 for k in range(g["gates"])]
    for k, x in enumerate(gate_x):
        dummy = k < first or k > last
        low = -endcap if not dummy else -(bar_high - w)
        high = bar_high if not dummy else w + endcap
        s.rect("GatPoly", x - l // 2, low, x + l // 2, high)
    active = gate_x[first:last + 1]
    s.rect("GatPoly", active[0] - l // 2, bar_low, active[-1] + l // 2, bar_high)
    strap_low, strap_high = bar_low + r["Cnt_d"] - r["M1_c1"], bar_high - r["Cnt_d"] + r["M1_c1"]
    cut_array(tech, s, "Cont", active[0] - l // 2 + r["Cnt_d"], bar_low + r["Cnt_d"],
              active[-1] + l // 2 - r["Cnt_d"], bar_high - r["Cnt_d"], contact, r["Cnt_b"])
    strap_left = active[0] - max(l // 2, contact // 2 + r["M1_c1"])
    strap_right = active[-1] + max(l // 2, contact // 2 + r["M1_c1"])
    s.rect("Metal1", strap_left, strap_low, strap_right, strap_high)
    s.pin("g", "Metal1", strap_left, strap_low, strap_right, strap_high)

    # dummy gates tie to the outer diffusion below the row
    if g["dummies"]:
        for side, (gate, outer) in enumerate(((gate_x[0], columns[0]), (gate_x[-1], columns[-1]))):
            tie_high = -(bar_low - w) - r["Cnt_d"] + r["M1_c1"]
            tie_low = -(bar_high - w) + r["Cnt_d"] - r["M1_c1"]
            s.rect("Cont", gate - contact // 2, tie_low + r["M1_c1"], gate + contact // 2,
                   tie_low + r["M1_c1"] + contact)
            left, right = sorted((outer, gate))
            half = max(contact // 2 + 10, strip // 2)
            s.rect("Metal1", left - half, tie_low, right + half, tie_high)
            s.rect("Metal1", outer - strip // 2, tie_low, outer + strip // 2, w)
            s.pin(f"b{side}", "Metal1", left - half, tie_low, right + half, tie_high)

    wells(tech, s, g["kind"], g["width"], w)
    return s, g


def wells(tech, s, kind, width, w):
    """Thick oxide around a row of diffusion width by w, and pSD and NWell for a pmos row."""
    r = tech.rules
    bbox = s.bbox()
    oxide = max(r["TGO_a"], r["TGO_c"])
    s.rect("ThickGateOx", bbox[0][0] - oxide, bbox[0][1] - oxide, bbox[1][0] + oxide, bbox[1][1] + oxide)
    if kind == "p":
        implant = 400  # pSD.i1, enclosure of a thick-oxide PFET gate
        poly = s.bbox(("GatPoly",))
        s.rect("pSD", min(-implant, poly[0][0] - r["Cnt_d"]), min(-implant, poly[0][1] - r["Cnt_d"]),
               max(width + implant, poly[1][0] + r["Cnt_d"]), max(w + implant, poly[1][1] + r["Cnt_d"]))
        well = r["NW_c1"]
        s.rect("NWell", -well, bbox[0][1] - well, width + well, bbox[1][1] + well)


def hv_mos(tech):
    def bbox(params):
        return mos_shapes(tech, params)[0].bbox(("Activ", "GatPoly", "Metal1"))

    def pins(params):
        return mos_shapes(tech, params)[0].pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        s, g = mos_shapes(tech, params)
        core = s.bbox(("Activ", "GatPoly", "Metal1"))
        instance = s.instance(name, f"hv_{g['kind']}mos", transform, params={**params, **g}, bbox=core)
        instance.params["active"] = np.asarray(s.rects["r0"].xy)
        return instance

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="hv_mos")


# ----------------------------------------------------------------------------
# taps
# ----------------------------------------------------------------------------

def tap_width(tech):
    return tech.rules["Cnt_a"] + 2 * tech.rules["Cnt_c"]


def ring_shapes(tech, params):
    """A closed tap ring whose inner edge is the box given, in nm."""
    r = tech.rules
    kind = params.get("kind")
    if kind not in ("p", "n"):
        raise SizeError(f"a tap ring is 'p' (substrate) or 'n' (well), not {kind!r}")
    x0, y0, x1, y1 = params["inner"]
    width = params.get("width", tap_width(tech))
    if width < tap_width(tech):
        raise SizeError(f"tap ring width {width} nm is under {tap_width(tech)} nm (Cont.a + 2 Cnt.c)")
    hole = min(x1 - x0, y1 - y0)
    if hole < r["Act_b"]:
        raise SizeError(f"a tap ring needs an opening of at least {r['Act_b']} nm, not {hole} nm")
    s = Shapes(tech)
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for a, b, c, d in sides:
        s.rect("Activ", a, b, c, d)
        s.rect("Metal1", a, b, c, d)
    contact, space = r["Cnt_a"], r["Cnt_b"]
    inset = r["Cnt_c"]
    cut_array(tech, s, "Cont", X0 + inset, Y0 + inset, X1 - inset, y0 - inset, contact, space)
    cut_array(tech, s, "Cont", X0 + inset, y1 + inset, X1 - inset, Y1 - inset, contact, space)
    gap = space + inset
    cut_array(tech, s, "Cont", X0 + inset, y0 + gap, x0 - inset, y1 - gap, contact, space)
    cut_array(tech, s, "Cont", x1 + inset, y0 + gap, X1 - inset, y1 - gap, contact, space)
    net = params.get("net", "VSS" if kind == "p" else "VDD")
    for name, (a, b, c, d) in zip(("s", "n", "w", "e"), sides):
        s.pin(name, "Metal1", a, b, c, d, net=net)
    if kind == "p":
        grow = r["pSD_c1"]
        for a, b, c, d in sides:
            s.rect("pSD", a - grow, b - grow, c + grow, d + grow)
    else:
        well = r["NW_e1"]
        s.rect("NWell", X0 - well, Y0 - well, X1 + well, Y1 + well)

    # thick oxide over ring and opening keeps the hv devices inside clear of TGO.b
    if params.get("oxide", True):
        oxide = r["TGO_a"]
        s.rect("ThickGateOx", X0 - oxide, Y0 - oxide, X1 + oxide, Y1 + oxide)
    return s


def tap_ring(tech):
    def bbox(params):
        return ring_shapes(tech, params).bbox(("Activ",))

    def pins(params):
        return ring_shapes(tech, params).pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        s = ring_shapes(tech, params)
        return s.instance(name, f"{params['kind']}tap_ring", transform, params=params, bbox=s.bbox(("Activ",)))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="tap_ring")


# ----------------------------------------------------------------------------
# via stacks
# ----------------------------------------------------------------------------

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


def cut_rules(tech, cut):
    """Size, space, and the enclosures of the metal below and above, in nm."""
    r = tech.rules
    if cut == "Via1":
        return r["V1_a"], r["V1_b"], r["V1_c1"], r["V1_c1"]
    if cut == "TopVia1":
        return r["TV1_a"], r["TV1_b"], r["TV1_c"], r["TV1_d"]
    return r["Vn_a"], r["Vn_b"], r["Vn_c1"], r["Vn_c1"]


def metal_width(tech, metal):
    r = tech.rules
    return {"Metal1": r["M1_a"], "TopMetal1": r["TM1_a"]}.get(metal, r["Mn_a"])


def metal_area(tech, metal):
    """Least area of one shape in um2, zero where the kit sets none."""
    return {"Metal1": tech.rules["M1_d_um2"], "TopMetal1": 0}.get(metal, tech.rules["Mn_d_um2"])


def via_shapes(tech, params):
    """Cut arrays from one metal to another, with every metal between, centred on 0, 0."""
    bottom, top = params.get("bottom", "Metal1"), params.get("top", "Metal2")
    if bottom not in METALS or top not in METALS or METALS.index(top) <= METALS.index(bottom):
        raise SizeError(f"no via stack from {bottom} to {top}")
    columns, rows = params.get("columns", 1), params.get("rows", 1)
    if columns < 1 or rows < 1:
        raise SizeError("a via stack needs at least one column and one row")
    s = Shapes(tech)
    pads = {}
    for level in range(METALS.index(bottom), METALS.index(top)):
        cut = CUTS[level]
        size, space, below, above = cut_rules(tech, cut)
        if columns > 3 and rows > 3 and cut != "TopVia1":
            space = 290  # V1.b1 and Vn.b1, arrays of more than 3 x 3
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0, y0 = -tech.snap(width / 2), -tech.snap(height / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                s.rect(cut, x, y, x + size, y + size)
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            box = [x0 - margin, y0 - margin, x0 + width + margin, y0 + height + margin]
            if metal in pads:
                box = [min(box[0], pads[metal][0]), min(box[1], pads[metal][1]),
                       max(box[2], pads[metal][2]), max(box[3], pads[metal][3])]
            pads[metal] = box
    for metal, (x0, y0, x1, y1) in pads.items():
        least = metal_width(tech, metal)
        if x1 - x0 < least:
            grow = tech.snap_up((least - (x1 - x0)) / 2)
            x0, x1 = x0 - grow, x1 + grow
        if y1 - y0 < least:
            grow = tech.snap_up((least - (y1 - y0)) / 2)
            y0, y1 = y0 - grow, y1 + grow
        while params.get("area", True) and (x1 - x0) * (y1 - y0) * 1e-6 < metal_area(tech, metal):
            if params.get("grow", "y") == "x":
                x0, x1 = x0 - tech.grid, x1 + tech.grid
            else:
                y0, y1 = y0 - tech.grid, y1 + tech.grid
        s.rect(metal, x0, y0, x1, y1)
        s.pin(metal, metal, x0, y0, x1, y1, net=params.get("net"))
    return s


def via_stack(tech, bottom, top):
    def bbox(params):
        return via_shapes(tech, {"bottom": bottom, "top": top, **(params or {})}).bbox()

    def pins(params):
        return via_shapes(tech, {"bottom": bottom, "top": top, **(params or {})}).pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        s = via_shapes(tech, {"bottom": bottom, "top": top, **(params or {})})
        return s.instance(name, f"via_{bottom}_{top}", transform, params=params, centred=True)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name=f"via_{bottom}_{top}")


def library(tech):
    templates = TemplateLibrary(name="lawn_synapse_templates")
    templates.append(hv_mos(tech))
    templates.append(tap_ring(tech))
    from .rows import hv_rows
    templates.append(hv_rows(tech))
    for low in range(len(METALS) - 1):
        for high in range(low + 1, len(METALS)):
            templates.append(via_stack(tech, METALS[low], METALS[high]))
    return templates
