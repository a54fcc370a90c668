"""The router's compiled path search against a plain Python one, the spacing test at its
limit, the remembered licon places, and a netlist that no placement routes."""

import heapq

import numpy as np
import pytest

from cellgen import channel, order, place, route, search, spice, stick
from cellgen.channel import LEVELS, LEVEL_NAMES
from cellgen.spice import Device, Schematic

from .conftest import ROOT

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def python_path(router, net, sources, targets, li1, met1, vias=()):
    """The search in plain Python, with heapq on (cost, node, parent) tuples."""
    li1_others = [(n, r) for n, r in li1 if n != net]
    met1_others = [(n, r) for n, r in met1 if n != net]

    def stub_clear(node):
        stub = router.stubs.get(node)
        return stub is None or channel.clear(stub, net, li1_others)

    def crossing_clear(node):
        if node not in router.crossing_nodes.get(net, ()):
            return True
        others = [(n, r) for n, r in li1_others if r is not router.rail_top]
        return channel.clear(channel.crossing_li1(router.xs[node[1]], route.HEIGHT), net, others)

    def neighbours(node):
        layer, index, level = node
        levels = range(len(LEVEL_NAMES)) if layer == 0 else router.met1_levels
        if layer == 0 or level != route.ROW_LEVEL:
            if index > 0:
                yield (layer, index - 1, level)
            if index + 1 < len(router.xs):
                yield (layer, index + 1, level)
        for step in (-1, 1):
            if level + step in levels:
                yield (layer, index, level + step)
        if router.allow_met1 and level in router.met1_levels:
            yield (1 - layer, index, level)

    def ok(a, b):
        pa, pb = router._point(a), router._point(b)
        if pa[0] != pb[0]:
            return channel.clear(channel.met1_pad(pa[1:]), net, met1_others, channel.M1_SPACE) and \
                route.mcon_clear(pa[1:], vias)
        if pa[0] == "li1":
            return channel.clear(channel.wire(pa[1:], pb[1:]), net, li1_others) and \
                all(router._row_allowed(net, p) for p in (pa, pb))
        return channel.clear(channel.met1_wire(pa[1:], pb[1:]), net, met1_others, channel.M1_SPACE)

    queue = [(0.0, node, None) for node in sorted(sources)]
    heapq.heapify(queue)
    came = {}
    while queue:
        cost, node, parent = heapq.heappop(queue)
        if node in came:
            continue
        if parent is None and not stub_clear(node):
            continue
        came[node] = parent
        if node in targets and crossing_clear(node) and stub_clear(node):
            path = [node]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return cost, path[::-1]
        for step in neighbours(node):
            if step in came or not ok(node, step):
                continue
            (la, x1, l1), (lb, x2, l2) = router._point(node), router._point(step)
            if la != lb:
                length = route.VIA_COST
            else:
                length = abs(x2 - x1) + abs(LEVELS[l2] - LEVELS[l1]) + (0.02 if l1 != l2 else 0.0)
                if la == "met1":
                    length *= route.MET1_COST
            heapq.heappush(queue, (cost + length, step, node))
    return None


@pytest.fixture(scope="module")
def router():
    cell = spice.read(ROOT / "lib" / "at_mux2i_1.spice")
    pairs, _ = order.row_pairs(cell.devices, cell.ports)
    placement = place.candidates(cell, pairs, 1)[0]
    found = route.Router(placement)
    found.allow_met1 = True
    return found


def fixed(router):
    return list(router.fixed) + [(net, channel.pad_li1(x, "v")) for net, x in router.pl.pads]


def test_every_net_takes_the_python_path(router):
    # each net from its first terminal to the rest, over the cell's fixed li1 and the rails' met1
    compared = 0
    for net, groups in sorted(router.terminals.items()):
        if len(groups) < 2:
            continue
        sources = {router._node(p) for p in groups[0]}
        targets = {router._node(p) for g in groups[1:] for p in g}
        li1, met1 = fixed(router), list(router.met1_fixed)
        assert router._path(net, sources, targets, li1, met1) == python_path(router, net, sources, targets, li1, met1)
        compared += 1
    assert compared >= 4


@pytest.mark.parametrize("start, first", [(2, "up"), (3, "across")])
def test_equal_cost_tie_is_broken_as_in_python(router, start, first):
    # up then across costs the same as across then up, to the last bit, so the heap's order of
    # (cost, node, parent) picks the corner with the lower x index; started from the left the
    # path goes up first, from the right it goes across first
    pm, p = LEVEL_NAMES.index("pm"), LEVEL_NAMES.index("p")
    source, target = (0, start, pm), (0, 5 - start, p)
    found = router._path("tie", {source}, {target}, [], [])
    assert found == python_path(router, "tie", {source}, {target}, [], [])
    corner = (0, start, p) if first == "up" else (0, 5 - start, pm)
    assert found[1] == [source, corner, target]


@pytest.mark.parametrize("gap, clear", [(0.17, True), (0.165, False)])
def test_spacing_test_at_the_limit(gap, clear):
    shapes = np.array([[0.0, 0.0, 0.17, 0.6]])
    limit = channel.LI_SPACE - 1e-6
    beside = (0.17 + gap, 0.0, 0.34 + gap, 0.6)
    assert search.clear(*beside, shapes, np.zeros(1, np.bool_), limit) is clear
    assert channel.clear(beside, "B", [("A", tuple(shapes[0]))]) is clear
    # the same gap at a corner, corner to corner
    step = gap / 2 ** 0.5
    corner = (0.17 + step, 0.6 + step, 0.5, 1.0)
    assert search.clear(*corner, shapes, np.zeros(1, np.bool_), limit) is (gap >= 0.17)
    # a shape of the net itself is skipped
    assert search.clear(*beside, shapes, np.ones(1, np.bool_), limit)


@pytest.mark.parametrize("gap, blocked", [(0.17, False), (0.165, True)])
def test_a_step_just_past_the_spacing_is_refused(router, gap, blocked):
    # an li1 wire along the p level below a shape of another net, at the spacing and just under it,
    # where every wire from the source's level is blocked
    source, target = (0, 2, LEVEL_NAMES.index("p")), (0, 3, LEVEL_NAMES.index("p"))
    y = LEVELS["p"] + channel.LI_HALF + gap
    wall = [("other", (router.xs[2] - 0.1, y, router.xs[3] + 0.1, y + 0.17))]
    found = router._path("tie", {source}, {target}, wall, [])
    assert found == python_path(router, "tie", {source}, {target}, wall, [])
    assert (found is None) is blocked
    if not blocked:
        assert found[1] == [source, target]


@pytest.mark.parametrize("gap, placed", [(0.17, True), (0.165, False)])
def test_contact_beside_another_net_at_the_spacing(gap, placed):
    # the contact's li1 column runs the height of its diffusion, so a wall of another net at the
    # spacing leaves it its place and one just nearer leaves it none
    rails = list(channel.rail_li1(2.3, 2.72))
    x = 1.0 + channel.LI_HALF + gap
    wall = [("Z", (x, 0.3, x + 0.17, 0.9))]
    for memo in (None, {}):
        found = route.place_licon("n", 1.0, "Y", 0.65, "nt", rails + wall, memo=memo)
        assert (found is not None) is placed


def test_a_changed_neighbourhood_is_placed_again():
    rails = list(channel.rail_li1(2.3, 2.72))
    memo = {}
    first = route.place_licon("n", 1.0, "Y", 0.65, "nt", rails, memo=memo)
    assert route.place_licon("n", 1.0, "Y", 0.65, "nt", rails, memo=memo) is first
    # a shape of another net far off leaves the neighbourhood as it was
    far = rails + [("Z", (1.9, 0.3, 2.1, 0.5))]
    assert route.place_licon("n", 1.0, "Y", 0.65, "nt", far, memo=memo) is first
    # one beside the contact moves the licon, and the answer is not taken from memory
    near = rails + [("Z", (1.25, 0.0, 1.45, 0.9))]
    moved = route.place_licon("n", 1.0, "Y", 0.65, "nt", near, memo=memo)
    assert moved == route.place_licon("n", 1.0, "Y", 0.65, "nt", near)
    assert moved != first
    assert len(memo) == 2


def test_netlist_that_no_placement_routes_fails(tmp_path, capsys):
    # a pull-down whose gate is tied to VGND has no pad to draw, so every placement fails
    cell = tmp_path / "tied.spice"
    cell.write_text("*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B\n"
                    ".subckt tied A VGND VNB VPB VPWR Y\n"
                    f"XM1 Y A VPWR VPB {P} w=1.0 l=0.15\n"
                    f"XM2 Y A VGND VNB {N} w=0.65 l=0.15\n"
                    f"XM3 Y VGND VGND VNB {N} w=0.42 l=0.15\n"
                    ".ends\n")
    assert stick.main([str(cell), "--out", str(tmp_path / "out")]) == 1
    assert "placements routes" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tied.stick").exists()
