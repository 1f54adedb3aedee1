# ----------------------------------------------------------------------------
# tests/test_router.py  risers and buses read back from GDS
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from lawn_synapse.primitives import Block
from lawn_synapse.primitives.router import PITCH, RouteError, Router
from lawn_synapse.tech.writer import Writer

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0)}
ORDER = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def pad(block, layer, x, y, width=2000, height=300):
    block.rect(layer, x, y, x + width, y + height)
    return (x, y), (x + width, y + height)


def nets_of(block, tmp_path, probes):
    """{probe name: net id} after a connectivity extraction of the written cell."""
    writer = Writer(block.tech)
    path = writer.write(tmp_path / f"{block.name}.gds", block.write(writer))
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(block.name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in ORDER}
    for name in ORDER:
        l2n.connect(regions[name])
    for low, high in zip(ORDER, ORDER[1:]):
        l2n.connect(regions[low], regions[high])
    l2n.extract_netlist()
    found = {}
    for name, (layer, x, y) in probes.items():
        net = l2n.probe_net(regions[layer], db.Point(x, y))
        found[name] = net.cluster_id if net else None
    return found


def test_two_nets_are_joined_and_kept_apart(tmp_path):
    block = Block("routed")
    router = Router(block)
    boxes = {"a1": pad(block, "Metal1", 0, 0), "a2": pad(block, "Metal2", 6000, 8000),
             "b1": pad(block, "Metal1", 500, 4000), "b2": pad(block, "Metal2", 5000, -3000)}
    for name, box in boxes.items():
        router.add(name[0].upper(), "Metal1" if name.endswith("1") else "Metal2", box)
    buses = router.route()
    assert set(buses) == {"A", "B"}
    assert buses["A"][0] != buses["B"][0] or buses["A"][2] < buses["B"][1] or buses["B"][2] < buses["A"][1]
    probes = {name: ("Metal1" if name.endswith("1") else "Metal2", box[0][0] + 50, box[0][1] + 150)
              for name, box in boxes.items()}
    found = nets_of(block, tmp_path, probes)
    assert found["a1"] is not None and found["a1"] == found["a2"]
    assert found["b1"] is not None and found["b1"] == found["b2"]
    assert found["a1"] != found["b1"]


def test_risers_of_two_nets_keep_a_track_apart():
    block = Block("close")
    router = Router(block)
    router.add("A", "Metal2", pad(block, "Metal2", 0, 0, width=300))
    router.add("A", "Metal2", pad(block, "Metal2", 0, 9000, width=300))
    router.add("B", "Metal2", pad(block, "Metal2", 0, 3000, width=3000))
    router.add("B", "Metal2", pad(block, "Metal2", 0, 5000, width=3000))
    router.route()
    risers = [(x, net) for x, _, _, net in router.risers if net]
    for x, net in risers:
        for other, owner in risers:
            if owner != net:
                assert abs(x - other) >= PITCH


def test_a_bus_is_moved_until_every_riser_has_room(monkeypatch):
    # B's bus first takes the track nearest its median, 500, where B's narrow
    # pin at 4,000 would need a riser down through A's; the retries ban that
    # track and the next ones until B's bus lies above A's risers
    block = Block("retry")
    router = Router(block)
    tried = []
    buses = Router.buses
    monkeypatch.setattr(Router, "buses", lambda self, fixed=None, banned=None:
                        tried.append(buses(self, fixed, banned)) or tried[-1])
    router.add("A", "Metal2", pad(block, "Metal2", 0, 0, width=300))
    router.add("A", "Metal2", pad(block, "Metal2", 0, 1500, width=300))
    router.add("B", "Metal2", pad(block, "Metal2", 0, 4000, width=300))
    router.add("B", "Metal2", pad(block, "Metal2", 10000, 0, width=300))
    router.add("B", "Metal2", pad(block, "Metal2", 10000, 500, width=300))
    drawn = router.route()
    assert tried[0]["B"] == 500
    assert len(tried) > 1
    assert drawn["B"][0] == tried[-1]["B"] > max(b for x, a, b, net in router.risers if net == "A")


def test_risers_of_one_net_closer_than_a_track_are_joined(tmp_path):
    block = Block("merged")
    router = Router(block)
    boxes = {"a1": pad(block, "Metal2", 0, 0, width=300), "a2": pad(block, "Metal2", 400, 1500, width=300),
             "a3": pad(block, "Metal2", 400, 5000, width=300)}
    for box in boxes.values():
        router.add("A", "Metal2", box)
    router.route()
    xs = sorted({x for x, _, _, net in router.risers if net == "A"})
    assert len(xs) == 2 and 0 < xs[1] - xs[0] < PITCH
    found = nets_of(block, tmp_path, {name: ("Metal2", box[0][0] + 50, box[0][1] + 150)
                                      for name, box in boxes.items()})
    assert found["a1"] is not None and found["a1"] == found["a2"] == found["a3"]


def test_a_terminal_with_no_room_fails():
    block = Block("crowded")
    router = Router(block)
    router.add("A", "Metal2", pad(block, "Metal2", 0, 0, width=300))
    router.add("A", "Metal2", pad(block, "Metal2", 0, 9000, width=300))
    router.add("B", "Metal2", pad(block, "Metal2", 0, 4000, width=300))
    router.add("B", "Metal2", pad(block, "Metal2", 0, 12000, width=300))
    with pytest.raises(RouteError, match="no Metal3 room for a riser"):
        router.route()


def test_unknown_layer_is_refused():
    with pytest.raises(RouteError, match="Metal5"):
        Router(Block("x")).add("A", "Metal5", ((0, 0), (100, 100)))
