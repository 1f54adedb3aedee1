# ----------------------------------------------------------------------------
# primitives/router.py  Metal3 risers to one Metal4 bus a net
# ----------------------------------------------------------------------------

from collections import namedtuple

from ..tech.templates import SizeError

Terminal = namedtuple("Terminal", "net layer box reach")

PITCH = 500          # Metal3 and Metal4 tracks: 0.29 um pads, 0.21 um apart
WIRE = 200
PAD = 290            # risers and jogs as wide as their via pads, so no notch is left
CLEAR = 400          # free track beyond each end of a riser
LEAST_BUS = 800      # Metal4 bus long enough for Mn.d
LEAST_RISER = 800
JOG = 250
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
            x += PITCH // 2
        self.risers.append((x1, y0 - CLEAR, y1 + CLEAR, None))

    def free(self, x, low, high, net):
        """Whether a riser fits; one of the same net may share a track exactly."""
        return all(abs(x - other) >= PITCH or high < a or low > b or (owner == net and other == x)
                   for other, a, b, owner in self.risers)

    def nets(self):
        found = {}
        for terminal in self.terminals:
            found.setdefault(terminal.net, []).append(terminal)
        return found

    # ------------------------------------------------------------------------

    def buses(self, fixed=None):
        """{net: y} of each bus, a free track nearest the median of its terminals.

        fixed gives nets whose bus lies on a given track, kept free across the cell."""
        fixed = fixed or {}
        nets = self.nets()
        taken = {y: [(-10 ** 9, 10 ** 9)] for y in fixed.values()}
        found = dict(fixed)
        spans = {net: (min(t.box[0][0] for t in terms), max(t.box[1][0] for t in terms))
                 for net, terms in nets.items()}
        for net in sorted((n for n in nets if n not in fixed), key=lambda n: spans[n][0] - spans[n][1]):
            ys = sorted((t.box[0][1] + t.box[1][1]) // 2 for t in nets[net])
            wanted = track(ys[len(ys) // 2] + PITCH // 2)
            x0, x1 = spans[net][0] - PITCH, spans[net][1] + PITCH
            for step in range(400):
                y = wanted + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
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
        low, high = min(y, y_bus) - CLEAR, max(y, y_bus) + CLEAR
        middle = self.block.tech.snap((x0 + x1) / 2)
        left, right = terminal.reach or (x0, x1)
        left, right = min(left, x0), max(right, x1)
        span = max(middle - left, right - middle) - 150
        offsets = [0] + [sign * step for step in range(50, span + 1, 50) for sign in (1, -1)]
        for offset in offsets:
            x = middle + offset

            # a jog shorter than a via pad would leave its Metal2 under Mn.d
            if 0 < abs(offset) < JOG and not x0 + 145 <= x <= x1 - 145:
                continue
            if left + 145 <= x <= right - 145 or offset == 0:
                if self.free(x, low, high, terminal.net):
                    self.risers.append((x, low, high, terminal.net))
                    return x, y
        raise RouteError(f"no Metal3 room for a riser of {terminal.net} from ({x0}, {y0})..({x1}, {y1})")

    def route(self, fixed=None, reach=None):
        """Draw every riser and bus. Returns {net: (y, x0, x1)} of the buses.

        Terminals with the least room choose their riser first. reach gives
        x positions that a net's bus must span as well (a via up from it)."""
        block = self.block
        buses = self.buses(fixed)
        room = lambda t: (t.reach[1] - t.reach[0]) if t.reach else (t.box[1][0] - t.box[0][0])
        xs = {net: list(found) for net, found in (reach or {}).items()}
        for terminal in sorted(self.terminals, key=room):
            y_bus = buses[terminal.net]
            x, y = self.riser_x(terminal, y_bus)
            (bx0, by0), (bx1, by1) = terminal.box
            middle = block.tech.snap((bx0 + bx1) / 2)
            if terminal.layer == "Metal1" and x != middle and not bx0 + 145 <= x <= bx1 - 145:
                # a narrow Metal1 pin jogs on Metal2 to its riser, as tall as the via pads
                block.via("Metal1", "Metal2", middle, y, area=False)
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
            block.via("Metal3", "Metal4", x, y_bus, area=False)
            xs.setdefault(terminal.net, []).append(x)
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
