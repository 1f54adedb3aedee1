# ----------------------------------------------------------------------------
# tech/rows.py  hv MOS rows holding the fingers of several devices
# ----------------------------------------------------------------------------

import itertools
from collections import namedtuple

import numpy as np
from laygo2.object.template import UserDefinedTemplate

from .templates import Shapes, SizeError, cut_array, mos_geometry, wells

DUMMY = "D"

# Metal2 straps over the diffusion: a Via1 pad of 0.29 um on each strip,
# 0.21 um between pads of neighbouring tracks (Mn.b)
TRACK_MARGIN = 145
TRACK_PITCH = 500
MOST_RUNS = 16
LANDING = 500        # Metal2 pad of a router's via stack on a Metal1 pin

Finger = namedtuple("Finger", "device gate left right unit")
Column = namedtuple("Column", "net bulk inner", defaults=(False,))


# ----------------------------------------------------------------------------
# nets of the fingers and columns
# ----------------------------------------------------------------------------

def check_pattern(pattern, devices):
    if not isinstance(pattern, str) or not pattern:
        raise SizeError(f"a row needs a pattern of at least one letter, not {pattern!r}")
    for letter, nets in devices.items():
        if not (isinstance(letter, str) and len(letter) == 1 and letter.isalpha() and letter.isupper()):
            raise SizeError(f"device names are single capital letters, not {letter!r}")
        if letter == DUMMY:
            raise SizeError(f"'{DUMMY}' marks a dummy gate and cannot name a device")
        if len(nets) not in (3, 4) or not all(isinstance(net, str) and net for net in nets[:3]):
            raise SizeError(f"device {letter} needs drain, gate and source nets, not {nets!r}")
        if len(nets) == 4 and not (isinstance(nets[3], int) and nets[3] >= 1):
            raise SizeError(f"device {letter} needs a whole number of gates in series, not {nets[3]!r}")
    unknown = sorted({c for c in pattern if c != DUMMY and c not in devices})
    if unknown:
        raise SizeError(f"pattern {pattern!r} holds {', '.join(map(repr, unknown))}, which name no device "
                        f"('{DUMMY}' is a dummy)")
    idle = sorted(letter for letter in devices if letter not in pattern)
    if idle:
        raise SizeError(f"device {', '.join(idle)} has no finger in pattern {pattern!r}")


def runs(pattern):
    """(first, last, letter) of each run of one device's fingers."""
    found = []
    for letter, group in itertools.groupby(enumerate(pattern), key=lambda item: item[1]):
        group = list(group)
        if letter != DUMMY:
            found.append((group[0][0], group[-1][0], letter))
    return found


def stack(devices, letter):
    """Gates in series in one unit of a device: a fourth entry after its nets, else 1."""
    return 1 if letter == DUMMY or len(devices[letter]) == 3 else devices[letter][3]


def plan(pattern, devices, bulk):
    """Fingers and source/drain columns of a row, left to right.

    devices maps a letter to its (drain, gate, source) nets, and optionally
    the number of gates in series that one letter of the pattern stands for.
    Units of different devices that touch share a column, so their nets there
    must agree; a dummy between two devices frees both its columns. The inner
    columns of a series unit are named letter, unit and step (A2.1)."""
    check_pattern(pattern, devices)
    gates = list(dict.fromkeys(devices[c][1] for c in pattern if c != DUMMY))
    if len(gates) > 2:
        raise SizeError(f"pattern {pattern!r} has {len(gates)} gate nets; a row has one bar above and one below")
    lead = len(pattern) - len(pattern.lstrip(DUMMY))
    trail = len(pattern) - len(pattern.rstrip(DUMMY))
    inner = DUMMY in pattern[lead:len(pattern) - trail]
    if len(gates) == 2 and inner:
        raise SizeError(f"pattern {pattern!r}: a row with two gate nets takes dummies at its ends only")
    found = runs(pattern)
    if len(found) > MOST_RUNS:
        raise SizeError(f"pattern {pattern!r} has {len(found)} runs of fingers, more than {MOST_RUNS}")

    best = None
    for flips in itertools.product((False, True), repeat=len(found)):
        columns = [None] * (len(pattern) + 1)
        roles = [None] * (len(pattern) + 1)
        fits = True
        for (first, last, letter), flip in zip(found, flips):
            drain, _, source = devices[letter][:3]
            for k in range(first, last + 2):
                source_side = ((k - first) % 2 == 0) != flip
                net, role = (source, "s") if source_side else (drain, "d")
                if columns[k] is not None and columns[k] != net:
                    fits = False
                columns[k], roles[k] = net, role
        if not fits:
            continue
        score = score_of(found, roles)
        if best is None or score > best[0]:
            best = (score, columns)
    if best is None:
        raise SizeError(f"pattern {pattern!r} cannot be drawn on one diffusion: two touching fingers of "
                        f"different devices share no net; put a dummy between them")
    edges = [Column(bulk, True) if net is None else Column(net, False) for net in best[1]]

    # series units open into their gates, with an inner column between each two
    fingers, columns, counts = [], [edges[0]], {}
    for k, letter in enumerate(pattern):
        gate = bulk if letter == DUMMY else devices[letter][1]
        counts[letter] = counts.get(letter, 0) + 1
        steps = stack(devices, letter)
        for step in range(1, steps + 1):
            right = edges[k + 1] if step == steps else Column(f"{letter}{counts[letter]}.{step}", False, True)
            unit = None if letter == DUMMY else counts[letter]
            fingers.append(Finger(None if letter == DUMMY else letter, gate, columns[-1].net, right.net, unit))
            columns.append(right)
    return fingers, columns


def score_of(found, roles):
    """Sources at the ends of each run, then a layout symmetric about the centre."""
    ends = sum((roles[first] == "s") + (roles[last + 1] == "s") for first, last, _ in found)
    size = len(roles)
    mirrored = sum(roles[k] == roles[size - 1 - k] for k in range(size))
    return (ends, mirrored)


def straps(devices, columns):
    """Nets strapped on Metal2, bottom track first: each device's source, then its drain."""
    wanted = []
    for letter in sorted(devices):
        drain, _, source = devices[letter][:3]
        wanted += [source, drain]
    used = [column.net for column in columns if not column.bulk and not column.inner]

    # a row whose every net has one column is reached on its strips and needs no strap
    if all(used.count(net) == 1 for net in used):
        return []
    return [net for net in dict.fromkeys(wanted) if net in used]


# ----------------------------------------------------------------------------
# shapes
# ----------------------------------------------------------------------------

def dummy_length(tech, params):
    """L of the dummy gates in nm: the row's own unless a dummy length is given."""
    l, dummy = params.get("l"), params.get("dummy")
    if dummy is None:
        return l
    least = tech.least_hv_length
    if not isinstance(dummy, int) or dummy < least:
        raise SizeError(f"dummy L of {dummy} nm is under {least} nm, the least hv gate length (Gat.a3)")
    if dummy % tech.grid:
        raise SizeError(f"dummy L {dummy} nm must lie on the {tech.grid} nm grid")
    return dummy


def row_geometry(tech, params):
    r = tech.rules
    pattern, devices, bulk = params.get("pattern"), params.get("devices") or {}, params.get("bulk")
    if not bulk:
        raise SizeError("a row needs the net of its bulk")
    fingers, columns = plan(pattern, devices, bulk)
    g = mos_geometry(tech, {"kind": params.get("kind"), "w": params.get("w"), "l": params.get("l"),
                            "nf": len(fingers)})

    # a dummy of its own length takes a pitch of its own
    dummy = dummy_length(tech, params)
    lengths = [dummy if finger.device is None else g["l"] for finger in fingers]
    edge = g["columns"][0]
    x = [edge]
    for length in lengths:
        x.append(x[-1] + length + 2 * r["Cnt_f"] + r["Cnt_a"])
    g.update(columns=x, width=x[-1] + edge, lengths=lengths, dummy=dummy)
    nets = straps(devices, columns)
    tracks = (g["w"] - 2 * TRACK_MARGIN) // TRACK_PITCH + 1
    if len(nets) > tracks:
        raise SizeError(f"W of {g['w']} nm holds {tracks} source/drain straps, and pattern {pattern!r} "
                        f"needs {len(nets)} ({', '.join(nets)})")
    gates = list(dict.fromkeys(f.gate for f in fingers if f.device))

    # Dummies tied at the top take their contacts beside the gate bar, so a
    # row of one gate net needs no rail below, and its bar clears the
    # diffusion by Cnt.e and M1.b alone. With a second gate net the bar above
    # still passes over the end caps of the fingers below (Gat.c + Gat.b).
    tie = params.get("tie", "rail")
    if tie not in ("rail", "top"):
        raise SizeError(f"dummies tie to the 'rail' below or at the 'top', not {tie!r}")
    lead = len(pattern) - len(pattern.lstrip(DUMMY))
    trail = len(pattern) - len(pattern.rstrip(DUMMY))
    if tie == "top" and DUMMY in pattern[lead:len(pattern) - trail]:
        raise SizeError(f"pattern {pattern!r}: dummies tied at the top stand at the row's ends only")
    gap = max(r["Gat_d"], r["Cnt_e"] - r["Cnt_d"], r["M1_b"] - (r["Cnt_d"] - r["M1_c1"]))
    if tie == "rail" or len(gates) > 1:
        gap = max(gap, r["Gat_c"] + r["Gat_b"])

    # A via landed on the bar has a Metal2 pad of LANDING. It keeps Mn.b from
    # the top strap's pads, or in a row without straps from the pad of a via
    # landed on the middle of a strip.
    bar = r["Cnt_a"] + 2 * r["Cnt_d"]
    if nets:
        pad = TRACK_MARGIN + (len(nets) - 1) * TRACK_PITCH + r["V1_a"] // 2 + r["V1_c1"]
    else:
        least = min(0, g["w"] - tech.snap_up(r["M1_d_um2"] * 1e6 / max(r["V1_a"] + 2 * r["V1_c"], r["M1_a"])))
        pad = tech.snap_up((least + g["w"]) / 2) + LANDING // 2
    gap = max(gap, pad + r["Mn_b"] + LANDING // 2 - bar // 2 - g["w"])
    g.update(pattern=pattern, fingers=fingers, sd_columns=columns, straps=nets, gate_nets=gates, gap=gap,
             bar=bar, tie=tie, lead=lead, trail=trail)
    return g


def via1(tech, s, x, y):
    r = tech.rules
    half, pad = r["V1_a"] // 2, r["V1_a"] // 2 + r["V1_c1"]
    s.rect("Via1", x - half, y - half, x + half, y + half)
    s.rect("Metal1", x - pad, y - pad, x + pad, y + pad)
    s.rect("Metal2", x - pad, y - pad, x + pad, y + pad)


def row_shapes(tech, params):
    r = tech.rules
    g = row_geometry(tech, params)
    s = Shapes(tech)
    w, l, columns, gap, bar = g["w"], g["l"], g["columns"], g["gap"], g["bar"]
    contact = r["Cnt_a"]
    strip = max(r["V1_a"] + 2 * r["V1_c"], r["M1_a"])
    endcap = r["Gat_c"]
    fingers, nets = g["fingers"], g["sd_columns"]
    gate_x = [(columns[k] + columns[k + 1]) // 2 for k in range(len(fingers))]
    low_bar = (-gap - bar, -gap)
    high_bar = (w + gap, w + gap + bar)
    top = g["tie"] == "top"
    rail = (low_bar[0] + r["Cnt_d"] - r["M1_c1"], low_bar[1] - r["Cnt_d"] + r["M1_c1"])
    if top:
        rail = (high_bar[0] + r["Cnt_d"] - r["M1_c1"], high_bar[1] - r["Cnt_d"] + r["M1_c1"])

    # diffusion, the first shape, which Block.active reads
    s.rect("Activ", 0, 0, g["width"], w)

    # source/drain strips; bulk columns reach the dummy ties, and strips of a
    # narrow row grow downwards to the Metal1 area rule
    least = min(0, w - tech.snap_up(r["M1_d_um2"] * 1e6 / strip))
    for k, (x, column) in enumerate(zip(columns, nets)):
        bottom = rail[0] if column.bulk and not top else least
        s.rect("Metal1", x - strip // 2, bottom, x + strip // 2, rail[1] if column.bulk and top else w)
        cut_array(tech, s, "Cont", x - contact // 2, r["Cnt_c"], x + contact // 2, w - r["Cnt_c"],
                  contact, r["Cnt_b"])
        s.pin(f"col{k}", "Metal1", x - strip // 2, bottom, x + strip // 2, w, net=column.net)
        if not g["straps"] and not column.bulk and not column.inner:
            s.pin(f"sd_{column.net}", "Metal1", x - strip // 2, bottom, x + strip // 2, w, net=column.net)

    # gate fingers: the first gate net has its bar above, the second below
    sides = {net: side for net, side in zip(g["gate_nets"], ("top", "bottom"))}
    for finger, x, length in zip(fingers, gate_x, g["lengths"]):
        if finger.device is None and top:
            low, high = -endcap, high_bar[1]
        elif finger.device is None or sides[finger.gate] == "bottom":
            low, high = low_bar[0], w + endcap
        else:
            low, high = -endcap, high_bar[1]
        s.rect("GatPoly", x - length // 2, low, x + length // 2, high)
    for net, side in sides.items():
        xs = [x for finger, x in zip(fingers, gate_x) if finger.device and finger.gate == net]
        y0, y1 = high_bar if side == "top" else low_bar
        s.rect("GatPoly", xs[0] - l // 2, y0, xs[-1] + l // 2, y1)
        cut_array(tech, s, "Cont", xs[0] - l // 2 + r["Cnt_d"], y0 + r["Cnt_d"],
                  xs[-1] + l // 2 - r["Cnt_d"], y1 - r["Cnt_d"], contact, r["Cnt_b"])
        reach = max(l // 2, contact // 2 + r["M1_c1"])
        m0, m1 = y0 + r["Cnt_d"] - r["M1_c1"], y1 - r["Cnt_d"] + r["M1_c1"]
        s.rect("Metal1", xs[0] - reach, m0, xs[-1] + reach, m1)
        s.pin(f"g_{net}", "Metal1", xs[0] - reach, m0, xs[-1] + reach, m1, net=net)

    # dummy gates tie to a Metal1 rail below the row, which joins the bulk
    # columns; with a gate bar below, the rail stops short of it at each end.
    # Dummies tied at the top have a short rail of their own at each end.
    dummies = [x for finger, x in zip(fingers, gate_x) if finger.device is None]
    for x in dummies:
        middle = (high_bar[0] + high_bar[1]) // 2 if top else (low_bar[0] + low_bar[1]) // 2
        s.rect("Cont", x - contact // 2, middle - contact // 2, x + contact // 2, middle + contact // 2)
    half = max(contact // 2 + r["M1_c1"], strip // 2)
    groups = {}
    if "bottom" in sides.values() or top:
        lead, trail = g["lead"], g["trail"]
        if lead:
            groups["bulk_left"] = (columns[0], gate_x[lead - 1])
        if trail:
            groups["bulk_right"] = (gate_x[len(fingers) - trail], columns[-1])
    else:
        bulk_x = [x for x, column in zip(columns, nets) if column.bulk] + dummies
        if bulk_x:
            groups["bulk"] = (min(bulk_x), max(bulk_x))
    for pin, (x0, x1) in groups.items():
        s.rect("Metal1", x0 - half, rail[0], x1 + half, rail[1])
        s.pin(pin, "Metal1", x0 - half, rail[0], x1 + half, rail[1], net=params["bulk"])

    # Metal2 straps, one track for each source/drain net
    for track, net in enumerate(g["straps"]):
        y = TRACK_MARGIN + track * TRACK_PITCH
        xs = [x for x, column in zip(columns, nets) if column.net == net and not column.bulk]
        for x in xs:
            via1(tech, s, x, y)
        least = tech.snap_up(r["Mn_d_um2"] * 1e6 / r["Mn_a"])
        x0, x1 = xs[0] - r["V1_a"] // 2 - r["V1_c1"], xs[-1] + r["V1_a"] // 2 + r["V1_c1"]
        if x1 - x0 < least:
            grow = tech.snap_up((least - (x1 - x0)) / 2)
            x0, x1 = x0 - grow, x1 + grow
        s.rect("Metal2", x0, y - r["Mn_a"] // 2, x1, y + r["Mn_a"] // 2)
        s.pin(f"sd_{net}", "Metal2", x0, y - r["Mn_a"] // 2, x1, y + r["Mn_a"] // 2, net=net)

    wells(tech, s, g["kind"], g["width"], w)
    g["gate_x"] = gate_x
    return s, g


def hv_rows(tech):
    def bbox(params):
        return row_shapes(tech, params)[0].bbox(("Activ", "GatPoly", "Metal1", "Metal2"))

    def pins(params):
        return row_shapes(tech, params)[0].pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        s, g = row_shapes(tech, params)
        core = s.bbox(("Activ", "GatPoly", "Metal1", "Metal2"))
        instance = s.instance(name, f"hv_{g['kind']}rows", transform, params={**params, **g}, bbox=core)
        instance.params["active"] = np.asarray(s.rects["r0"].xy)
        return instance

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="hv_rows")
