"""The compiled placement solve against the plain Python relaxation it replaced."""

import itertools
import random

import numpy as np

from attest_rows import kit
from cellgen import channel, order, place, relax, spice, stick

from .conftest import ROOT


def reference(problem):
    """Problem.solve as plain Python: one edge list per solve and Bellman-Ford over it."""
    edges = list(problem.fixed)
    lower = list(problem.lower)
    for stripe in problem.stripes:
        lower[stripe.index] = max(lower[stripe.index], place.SIDE_POLY + stripe.length / 2)
    for component in problem.components:
        left, right = place.pad_extent(component)
        first = component.stripes[0]
        lower[first.index] = max(lower[first.index], place.SIDE_POLY - left)
        for a, b in zip(component.stripes, component.stripes[1:]):
            edges.append((a.index, b.index, 0.0))
        if component.pad[0] == "inside":
            last = component.stripes[-1]
            edges.append((first.index, last.index, 2 * channel.PAD_HALF - first.length / 2 - last.length / 2))
    for a, b in zip(problem.components, problem.components[1:]):
        _, right = place.pad_extent(a)
        left, _ = place.pad_extent(b)
        edges.append((a.stripes[-1].index, b.stripes[0].index, right - left + place.POLY_SPACE))

    # li1 along the contact row
    li1 = []
    for number, component in enumerate(problem.components):
        for net, before in sorted(problem.crossings.items()):
            if before == number:
                li1.append(("x", net))
        li1.append(("pad", component))
    for net, before in sorted(problem.crossings.items()):
        if before >= len(problem.components):
            li1.append(("x", net))
    for a, b in zip(li1, li1[1:]):
        if a[0] == "pad" and b[0] == "pad":
            continue
        if a[0] == "x" and b[0] == "x":
            edges.append((problem.crossing_index[a[1]], problem.crossing_index[b[1]], place.CROSSING_SPACE))
        elif a[0] == "pad":
            index, offset = place.pad_anchor(a[1], "right")
            edges.append((index, problem.crossing_index[b[1]], offset + place.CROSSING_SPACE))
        else:
            index, offset = place.pad_anchor(b[1], "left")
            edges.append((problem.crossing_index[a[1]], index, place.CROSSING_SPACE - offset))

    # walls, and pads beside crossing contacts
    if problem.schematic.half:
        edges += problem._wall_edges()
        for element, left, right in place.beside(problem, problem.crossing_index):
            components = problem.components
            if left is not None and left != right and components[left].pad[0] != "inside" \
                    and components[left].net != element.net:
                stripe, offset = place.pad_anchor(components[left], "right")
                edges.append((stripe, element.index, offset + place.CROSSING_SPACE))
            if right is not None and left != right and components[right].pad[0] != "inside" \
                    and components[right].net != element.net:
                stripe, offset = place.pad_anchor(components[right], "left")
                edges.append((element.index, stripe, place.CROSSING_SPACE - offset))

    x = relaxed(lower, edges, problem.count)
    if x is None:
        return None
    extent = 0.0
    for elements in problem.rows.values():
        for element in elements:
            if element.kind == "c":
                extent = max(extent, x[element.index] + place.DIFF_END + place.SIDE_DIFF)
    for component in problem.components:
        _, right = place.pad_extent(component)
        extent = max(extent, x[component.stripes[-1].index] + right + place.SIDE_POLY)
    for index in problem.crossing_index.values():
        extent = max(extent, x[index] + place.CROSSING_SIDE)
    return x, extent


def relaxed(lower, edges, count):
    x = list(lower)
    for _ in range(count + 1):
        changed = False
        for i, j, d in edges:
            if x[j] < x[i] + d - 1e-9:
                x[j] = x[i] + d
                changed = True
        if not changed:
            return [kit.snap(value) for value in x]
    return None


def task_of(path, half=None):
    """The first ordering of a cell, or of one half of a double-height cell, as a search task."""
    schematic = spice.read(ROOT / path)
    if half:
        schematic = stick.split(schematic)[0][half]
    pairs, _ = order.row_pairs(schematic.devices, schematic.ports)
    ptrail, ntrail = pairs[0]
    return schematic, ptrail, ntrail, next(place.band_orders(ptrail, ntrail))


def compare_states(problem, count, seed):
    """Both solves over the first crossing places and random pads; returns how many
    states conflict."""
    chooser = random.Random(seed)
    conflicts = 0
    for spots in itertools.islice(itertools.product(*place.crossing_spots(problem)), count):
        problem.crossings = dict(zip(problem.crossing_nets, spots))
        for _ in range(4):
            for component, choices in zip(problem.components, problem.options):
                component.pad = chooser.choice(choices)
            expected = reference(problem)
            assert repr(problem.solve()) == repr(expected)
            conflicts += expected is None
    return conflicts


def test_single_height_cell_solves_alike():
    compare_states(place.Problem(*task_of("lib/at_mux2i_1.spice")), 20, 1)


def test_half_with_walls_solves_alike():
    problem = place.Problem(*task_of("lib/at_mux4_2.spice", "lower"))
    assert problem.crossing_nets
    compare_states(problem, 30, 2)


def test_conflict_gives_none():
    # two crossing nets whose contacts stand in one order but cross in the other trap
    # their walls in a cycle
    problem = place.Problem(*task_of("lib/at_mux4_2.spice", "lower"))
    sides = place.contact_order(problem)
    every = (dict(zip(problem.crossing_nets, spots)) for spots in itertools.product(*place.crossing_spots(problem)))
    problem.crossings = next(crossings for crossings in every if not place.planar(crossings, sides))
    assert reference(problem) is None
    assert problem.solve() is None


def test_search_states_match():
    # every state that the search keeps, solved again on its own
    task = task_of("tests/cases/dbl_buf.spice", "lower")
    records, _ = place._solve_order(task)
    assert records
    problem = place.Problem(*task)
    for crossings, pads, x, extent in records:
        problem.crossings = crossings
        for component, pad in zip(problem.components, pads):
            component.pad = pad
        assert repr(reference(problem)) == repr((x, extent))


def kernel(lower, edges):
    """relax.solve over bare variables, with no components, crossings or contacts."""
    integers = np.zeros(0, np.int64)
    x, _, feasible = relax.solve(
        np.zeros((1, 0), np.int64), integers,
        np.zeros((0, 0, 2)), np.zeros((0, 0), np.bool_), np.zeros((0, 0, 2), np.int64), np.zeros((0, 0, 2)),
        np.array(lower, np.float64), np.array([e[:2] for e in edges], np.int64).reshape(len(edges), 2),
        np.array([e[2] for e in edges], np.float64), np.array([len(edges)], np.int64),
        np.zeros((0, 2), np.int64), np.zeros(0), integers, np.zeros((0, 5), np.int64), integers,
        place.SOLVE_RULES)
    return x[0].tolist() if feasible[0] else None


def test_tie_keeps_the_first_path():
    # two paths to x2 within the 1e-9 tolerance, either side of half a grid step: the one
    # relaxed first stands, and snapping tells them apart
    near = [(0, 2, 0.0025)]
    far = [(0, 1, 0.0025), (1, 2, 1e-13)]
    first = kernel([0.0] * 3, near + far)
    second = kernel([0.0] * 3, far + near)
    assert first == relaxed([0.0] * 3, near + far, 3)
    assert second == relaxed([0.0] * 3, far + near, 3)
    assert first[2] != second[2]


def test_cycle_and_snap():
    assert kernel([0.0, 0.0], [(0, 1, 0.1), (1, 0, 0.1)]) is None
    values = [k * kit.GRID / 2 + shift for k in range(-400, 4000) for shift in (0.0, 1e-12, -1e-12)]
    assert [v.hex() for v in kernel(values, [])] == [kit.snap(value).hex() for value in values]
