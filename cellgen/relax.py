"""Compiled solve of the placement's difference constraints, many pad assignments at a time."""

import numba
import numpy as np

# places in the rules array, which is passed in because numba's cache would keep stale globals
POLY_SPACE, CROSSING_SPACE, DIFF_END, SIDE_DIFF, SIDE_POLY, CROSSING_SIDE, GRID, PER_UM = range(8)


def rule_array(poly_space, crossing_space, diff_end, side_diff, side_poly, crossing_side, grid):
    return np.array([poly_space, crossing_space, diff_end, side_diff, side_poly, crossing_side,
                     grid, round(1 / grid)], np.float64)


@numba.njit(cache=True)
def solve(codes, spots, shapes, inside, anchors, anchor_offsets,
          lower, edges, gaps, chain_bounds, ends, inside_gap, crossing, beside, contacts, rules):
    """Snapped least positions, extent and feasibility for each row of codes, which picks
    one pad option of each component from the tables shapes to anchor_offsets.

    Every solve visits its edges in the order of the Python solve that this replaces, so
    that the 1e-9 tolerance settles ties alike: the constant edges up to chain_bounds[0],
    each component's chain and inside pad, the gaps between components, li1 along the
    contact row, the constant edges past chain_bounds[-1], and the pads beside crossing
    contacts.
    """
    trials, components = codes.shape
    count = lower.shape[0]
    crossings = crossing.shape[0]
    capacity = edges.shape[0] + 3 * components + crossings + 2 * beside.shape[0]
    tail = np.empty(capacity, np.int64)
    head = np.empty(capacity, np.int64)
    gap = np.empty(capacity)
    item_kind = np.empty(components + crossings, np.int64)
    item_ref = np.empty(components + crossings, np.int64)
    found = np.zeros((trials, count))
    extent = np.zeros(trials)
    feasible = np.zeros(trials, np.bool_)

    for t in range(trials):
        code = codes[t]
        n = 0

        # fixed row constraints
        for e in range(chain_bounds[0]):
            tail[n], head[n], gap[n] = edges[e, 0], edges[e, 1], gaps[e]
            n += 1

        # stripes of one component, and an inside pad between its outer stripes
        for c in range(components):
            for e in range(chain_bounds[c], chain_bounds[c + 1]):
                tail[n], head[n], gap[n] = edges[e, 0], edges[e, 1], gaps[e]
                n += 1
            if inside[c, code[c]]:
                tail[n], head[n], gap[n] = ends[c, 0], ends[c, 1], inside_gap[c]
                n += 1

        # poly of neighbouring components
        for c in range(components - 1):
            tail[n], head[n] = ends[c, 1], ends[c + 1, 0]
            gap[n] = shapes[c, code[c], 1] - shapes[c + 1, code[c + 1], 0] + rules[POLY_SPACE]
            n += 1

        # li1 along the contact row: crossings in name order before each pad, then the rest
        items = 0
        for number in range(components + 1):
            for k in range(crossings):
                if (number < components and spots[k] == number) or (number == components and spots[k] >= components):
                    item_kind[items], item_ref[items] = 1, k
                    items += 1
            if number < components:
                item_kind[items], item_ref[items] = 0, number
                items += 1
        for m in range(1, items):
            a, b = item_ref[m - 1], item_ref[m]
            if item_kind[m - 1] == 0 and item_kind[m] == 0:
                continue
            if item_kind[m - 1] == 1 and item_kind[m] == 1:
                tail[n], head[n], gap[n] = crossing[a], crossing[b], rules[CROSSING_SPACE]
            elif item_kind[m - 1] == 0:
                tail[n], head[n] = anchors[a, code[a], 1], crossing[b]
                gap[n] = anchor_offsets[a, code[a], 1] + rules[CROSSING_SPACE]
            else:
                tail[n], head[n] = crossing[a], anchors[b, code[b], 0]
                gap[n] = rules[CROSSING_SPACE] - anchor_offsets[b, code[b], 0]
            n += 1

        # walls of li1 between crossing nets
        for e in range(chain_bounds[components], edges.shape[0]):
            tail[n], head[n], gap[n] = edges[e, 0], edges[e, 1], gaps[e]
            n += 1

        # pads on either side of a crossing contact
        for s in range(beside.shape[0]):
            contact, left, right = beside[s, 0], beside[s, 1], beside[s, 2]
            if left >= 0 and left != right and not inside[left, code[left]] and beside[s, 3]:
                tail[n], head[n] = anchors[left, code[left], 1], contact
                gap[n] = anchor_offsets[left, code[left], 1] + rules[CROSSING_SPACE]
                n += 1
            if right >= 0 and left != right and not inside[right, code[right]] and beside[s, 4]:
                tail[n], head[n] = contact, anchors[right, code[right], 0]
                gap[n] = rules[CROSSING_SPACE] - anchor_offsets[right, code[right], 0]
                n += 1

        # lower bounds
        x = found[t]
        x[:] = lower
        for c in range(components):
            first = ends[c, 0]
            x[first] = max(x[first], rules[SIDE_POLY] - shapes[c, code[c], 0])

        # Bellman-Ford, at most count + 1 sweeps
        settled = False
        for _ in range(count + 1):
            changed = False
            for e in range(n):
                value = x[tail[e]] + gap[e]
                if x[head[e]] < value - 1e-9:
                    x[head[e]] = value
                    changed = True
            if not changed:
                settled = True
                break
        if not settled:
            continue
        feasible[t] = True

        # kit.snap: the nearest double to a whole number of grid steps; adding 0.0 turns -0.0 into 0.0
        for i in range(count):
            x[i] = np.rint(x[i] / rules[GRID]) / rules[PER_UM] + 0.0

        # right-hand extent
        right = 0.0
        for i in contacts:
            right = max(right, x[i] + rules[DIFF_END] + rules[SIDE_DIFF])
        for c in range(components):
            right = max(right, x[ends[c, 1]] + shapes[c, code[c], 1] + rules[SIDE_POLY])
        for i in crossing:
            right = max(right, x[i] + rules[CROSSING_SIDE])
        extent[t] = right
    return found, extent, feasible


def warm():
    """Compile solve on a two-variable problem with the argument types that place uses."""
    solve(np.zeros((1, 1), np.int64), np.zeros(0, np.int64),
          np.zeros((1, 1, 2)), np.zeros((1, 1), np.bool_), np.zeros((1, 1, 2), np.int64), np.zeros((1, 1, 2)),
          np.zeros(2), np.array([[0, 1]], np.int64), np.array([0.5]), np.array([1, 1], np.int64),
          np.array([[0, 0]], np.int64), np.zeros(1), np.zeros(0, np.int64), np.zeros((0, 5), np.int64),
          np.array([1], np.int64), rule_array(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.005))
