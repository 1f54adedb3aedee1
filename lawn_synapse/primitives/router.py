# ----------------------------------------------------------------------------
# primitives/router.py  Metal3 risers to one Metal4 bus a net
# ----------------------------------------------------------------------------

from collections import namedtuple

from ..tech.templates import SizeError

Terminal = namedtuple("Terminal", "net layer box reach")

PITCH = 500          # Metal3 and Metal4 tracks: 0.29 um pads, 0.21 um apart
WIRE = 200
PAD = 290            # risers and jogs as wide as their via pads, so no notch is left
CLEAR = 250          # free track beyond each end of a riser: half its pad and half of Mn.b
LEAST_BUS = 800      # Metal4 bus long enough for Mn.d
LEAST_RISER = 800
JOG = 250
RETRIES = 20         # buses moved off a track that leaves a terminal no room
LANDINGS_APART = 710 # Metal2 pads of two landings, 0.5 um tall, keep Mn.b apart
LANDING = 500        # Metal2 pad of a landing on Metal1, grown along y to Mn.d
SPACE = 210          # Mn.b
VIA_APART = 410      # Via3 cuts of one bus keep Vn.b apart
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")


class RouteError(SizeError):
    pass


def track(value):
    return int(value // PITCH) * PITCH


class Router:
    """Joins the terminals of each net by vertical Metal3 risers to a horizontal Metal4 bus.

    Every riser has a track of its own over its span, so risers of different
    nets never meet, and buses share a track only where they do not overlap."""

    def __init__(self, block):
        self.block = block
        self.terminals = []
        self.risers = []  # (x, y0, y1, net) taken on Metal3
        self.landings = []  # y of each riser's via down to its terminal, None for a blocked track
        self.metal2 = []    # (x0, y0, x1, y1, net) of the landings' and jogs' Metal2

    def add(self, net, layer, box, reach=None):
        """A terminal of a net. reach, a wider box on the same layer and track, lets the
        riser land beside the terminal, joined to it by a wire of that layer."""
        if layer not in LAYERS:
            raise RouteError(f"a terminal of {net} is on {layer}, which the router does not reach")
        (x0, y0), (x1, y1) = box
        box = ((int(x0), int(y0)), (int(x1), int(y1)))
        if reach is not None:
            (rx0, _), (rx1, _) = reach
            reach = (int(min(rx0, x0)), int(max(rx1, x1)))
        self.terminals.append(Terminal(net, layer, box, reach))

    def block_metal3(self, x0, y0, x1, y1):
        """Keep risers off a Metal3 shape drawn by something else."""
        x = x0
        while x <= x1:
            self.risers.append((x, y0 - CLEAR, y1 + CLEAR, None))
            self.landings.append(None)
            x += PITCH // 2
        self.risers.append((x1, y0 - CLEAR, y1 + CLEAR, None))
        self.landings.append(None)

    def free(self, x, low, high, net, y):
        """Whether a riser fits.

        One of the same net may share a track exactly, or stand closer than
        a track when the two landings are apart; such risers are joined on
        Metal3 where they run side by side."""
        for (other, a, b, owner), landing in zip(self.risers, self.landings):
            if abs(x - other) >= PITCH or high < a or low > b:
                continue
            if owner != net or (other != x and abs(y - landing) < LANDINGS_APART):
                return False
        return True

    def median(self, net):
        """The track nearest the median height of a net's terminals."""
        ys = sorted((t.box[0][1] + t.box[1][1]) // 2 for t in self.terminals if t.net == net)
        return track(ys[len(ys) // 2] + PITCH // 2)

    def metal2_of(self, terminal, x, y):
        """The Metal2 that a riser at x draws for its terminal: a landing pad, a jog or a thickened strap."""
        (bx0, _), (bx1, _) = terminal.box
        middle = self.block.tech.snap((bx0 + bx1) / 2)
        half = PAD // 2
        if terminal.layer == "Metal1" and x != middle and not bx0 + 145 <= x <= bx1 - 145:
            return [(min(middle, x) - half, y - half, max(middle, x) + half, y + half)]
        if terminal.layer == "Metal1":
            return [(x - half, y - LANDING // 2, x + half, y + LANDING // 2)]
        if terminal.layer == "Metal2":
            return [(min(x - half, bx0), y - half, max(x + half, bx1), y + half)]
        return []

    def metal2_free(self, shapes, net):
        """Whether Metal2 shapes keep Mn.b from those drawn for other risers; one net's may overlap."""
        for x0, y0, x1, y1 in shapes:
            for a0, b0, a1, b1, owner in self.metal2:
                gap_x, gap_y = max(a0 - x1, x0 - a1), max(b0 - y1, y0 - b1)
                if owner == net and gap_x <= 0 and gap_y <= 0:
                    continue
                if gap_x < SPACE and gap_y < SPACE:
                    return False
        return True

    def nets(self):
        found = {}
        for terminal in self.terminals:
            found.setdefault(terminal.net, []).append(terminal)
        return found

    # ------------------------------------------------------------------------

    def buses(self, fixed=None, banned=None):
        """{net: y} of each bus, a free track nearest the median of its terminals.

        fixed gives nets whose bus lies on a given track, kept free across the
        cell, and banned the tracks a net's bus may not take."""
        fixed, banned = fixed or {}, banned or {}
        nets = self.nets()
        taken = {y: [(-10 ** 9, 10 ** 9)] for y in fixed.values()}
        found = dict(fixed)
        spans = {net: (min(t.box[0][0] for t in terms), max(t.box[1][0] for t in terms))
                 for net, terms in nets.items()}
        for net in sorted((n for n in nets if n not in fixed), key=lambda n: spans[n][0] - spans[n][1]):
            wanted = self.median(net)
            x0, x1 = spans[net][0] - PITCH, spans[net][1] + PITCH
            for step in range(400):
                y = wanted + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
                if y in banned.get(net, ()):
                    continue
                if all(x1 < a or x0 > b for a, b in taken.get(y, [])):
                    taken.setdefault(y, []).append((x0, x1))
                    found[net] = y
                    break
            else:
                raise RouteError(f"no Metal4 track is free for the bus of {net}")
        return found

    def riser_x(self, terminal, y_bus):
        """The place of a riser in its terminal, nearest the middle, clear of every other riser."""
        (x0, y0), (x1, y1) = terminal.box
        y = self.block.tech.snap((y0 + y1) / 2)
        low, high = sorted((y, y_bus))
        grow = max(0, LEAST_RISER - (high - low)) // 2 + 5
        low, high = low - grow - CLEAR, high + grow + CLEAR
        middle = self.block.tech.snap((x0 + x1) / 2)
        left, right = terminal.reach or (x0, x1)
        left, right = min(left, x0), max(right, x1)
        span = max(middle - left, right - middle) - 150
        offsets = [0] + [sign * step for step in range(50, span + 1, 50) for sign in (1, -1)]

        # a track that a riser of the same net already holds is tried first
        shared = sorted({other - middle for other, _, _, owner in self.risers
                         if owner == terminal.net and left + 145 <= other <= right - 145}, key=abs)
        for offset in shared + offsets:
            x = middle + offset

            # a jog shorter than a via pad would leave its Metal2 under Mn.d
            if 0 < abs(offset) < JOG and not x0 + 145 <= x <= x1 - 145:
                continue
            if left + 145 <= x <= right - 145 or offset == 0:
                shapes = self.metal2_of(terminal, x, y)
                if self.free(x, low, high, terminal.net, y) and self.metal2_free(shapes, terminal.net):
                    self.risers.append((x, low, high, terminal.net))
                    self.landings.append(y)
                    self.metal2 += [(*shape, terminal.net) for shape in shapes]
                    return x, y
        error = RouteError(f"no Metal3 room for a riser of {terminal.net} from ({x0}, {y0})..({x1}, {y1})")
        error.terminal = terminal
        raise error

    def place(self, buses):
        """(terminal, x, y) of every riser.

        Terminals with the least room choose their riser first. A terminal
        that finds no room is moved to the front and every riser is placed
        again; one that fails a second time gives up."""
        room = lambda t: (t.reach[1] - t.reach[0]) if t.reach else (t.box[1][0] - t.box[0][0])
        order = sorted(self.terminals, key=room)
        blocked, landings = list(self.risers), list(self.landings)
        moved = set()
        while True:
            self.risers, self.landings, self.metal2 = list(blocked), list(landings), []
            placed = []
            for terminal in order:
                try:
                    placed.append((terminal, *self.riser_x(terminal, buses[terminal.net])))
                except RouteError:
                    self.risers, self.landings = blocked, landings
                    if id(terminal) in moved or terminal is order[0]:
                        raise
                    moved.add(id(terminal))
                    order.remove(terminal)
                    order.insert(0, terminal)
                    break
            else:
                return placed

    def route(self, fixed=None, reach=None):
        """Draw every riser and bus. Returns {net: (y, x0, x1)} of the buses.

        reach gives x positions that a net's bus must span as well (a via up from it)."""
        block = self.block
        fixed = fixed or {}
        banned = {}
        for attempt in range(RETRIES + 1):
            buses = self.buses(fixed, banned)
            try:
                placed = self.place(buses)
                break
            except RouteError as error:
                net = error.terminal.net
                if attempt == RETRIES or net in fixed:
                    raise
                banned.setdefault(net, set()).add(buses[net])
        xs = {net: list(found) for net, found in (reach or {}).items()}
        spans = {}
        for terminal, x, y in placed:
            y_bus = buses[terminal.net]
            (bx0, by0), (bx1, by1) = terminal.box
            middle = block.tech.snap((bx0 + bx1) / 2)
            if terminal.layer == "Metal1" and x != middle and not bx0 + 145 <= x <= bx1 - 145:
                # a narrow Metal1 pin jogs on Metal2 to its riser, as tall as the via pads
                self.via1(middle, y)
                block.wire("Metal2", [(middle, y), (x, y)], PAD)
                block.via("Metal2", "Metal3", x, y, area=False)
            else:
                if terminal.layer == "Metal2":
                    # the strap is thickened to the pad height, so that the landing
                    # leaves no notch beside the strap's own via pads
                    block.rect("Metal2", min(x - 145, bx0), y - PAD // 2, max(x + 145, bx1), y + PAD // 2)
                elif x != middle and not bx0 + 145 <= x <= bx1 - 145:
                    block.wire(terminal.layer, [(min(x, bx0 + 100), y), (max(x, bx1 - 100), y)], by1 - by0)
                self.land(terminal.layer, x, y)
            low, high = sorted((y, y_bus))
            if high - low < LEAST_RISER:
                grow = -(-(LEAST_RISER - (high - low)) // 10) * 5
                low, high = low - grow, high + grow
            block.wire("Metal3", [(x, low), (x, high)], PAD)
            spans.setdefault(terminal.net, []).append((x, low, high))
            xs.setdefault(terminal.net, []).append(x)

        # risers of one net closer than a track are joined where they run side
        # by side, and the bus takes one via where two would stand too close
        for net, found in spans.items():
            found.sort()
            for k, (left, low, high) in enumerate(found):
                for right, other_low, other_high in found[k + 1:]:
                    if 0 < right - left < PITCH and max(low, other_low) <= min(high, other_high):
                        block.rect("Metal3", left - PAD // 2, max(low, other_low) - PAD // 2,
                                   right + PAD // 2, min(high, other_high) + PAD // 2)
            vias = []
            for x in sorted({x for x, _, _ in found}):
                if not vias or x - vias[-1] >= VIA_APART:
                    if vias and x - vias[-1] < PITCH:
                        block.rect("Metal4", vias[-1], buses[net] - PAD // 2, x, buses[net] + PAD // 2)
                    vias.append(x)
                    block.via("Metal3", "Metal4", x, buses[net], area=False)

        drawn = {}
        for net, found in xs.items():
            y_bus = buses[net]
            x0, x1 = min(found), max(found)
            if x1 - x0 < LEAST_BUS:
                grow = (LEAST_BUS - (x1 - x0)) // 2
                x0, x1 = x0 - grow, x1 + grow
            block.wire("Metal4", [(x0, y_bus), (x1, y_bus)], WIRE)
            drawn[net] = (y_bus, x0, x1)
        return drawn

    def via1(self, x, y):
        """Via1 on a Metal1 pin. Metal1 encloses the cut by 0.05 um at its ends and 0.01 um at
        its sides (V1.c1, V1.c), so the pad stays inside a 0.26 um rail or strap."""
        block = self.block
        block.rect("Via1", x - 95, y - 95, x + 95, y + 95)
        block.rect("Metal1", x - 145, y - 105, x + 145, y + 105)
        block.rect("Metal2", x - 145, y - 145, x + 145, y + 145)

    def land(self, layer, x, y):
        """A via stack from the terminal's layer to Metal3, each pad grown along y to its least area."""
        block = self.block
        if layer == "Metal1":
            # Metal1 encloses the cut by 0.05 um at its ends and 0.01 um at its sides
            # (V1.c1, V1.c), so the pad stays inside a 0.26 um rail or strap
            block.rect("Via1", x - 95, y - 95, x + 95, y + 95)
            block.rect("Metal1", x - 145, y - 105, x + 145, y + 105)
            block.rect("Metal2", x - 145, y - 250, x + 145, y + 250)
            layer = "Metal2"
        if layer == "Metal2":
            block.via("Metal2", "Metal3", x, y, area=False)
        elif layer == "Metal4":
            block.via("Metal3", "Metal4", x, y, area=False)
            block.rect("Metal4", x - 145, y - 250, x + 145, y + 250)
