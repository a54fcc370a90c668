"""The router's shortest-path search over the channel's grid, compiled with numba.

A node is (layer, x index, level) in the router; here it is one integer,
(layer * len(xs) + index) * levels + level, which sorts as the tuple does, so
the heap pops in the same order as a heap of (cost, node, parent) tuples.
"""

import math

import numba
import numpy as np

NO_PARENT = -1


@numba.njit(cache=True)
def clear(x1, y1, x2, y2, shapes, skip, limit):
    """True when the rectangle keeps limit from every shape not skipped."""
    for k in range(shapes.shape[0]):
        if skip[k]:
            continue
        dx = max(0.0, x1 - shapes[k, 2], shapes[k, 0] - x2)
        dy = max(0.0, y1 - shapes[k, 3], shapes[k, 1] - y2)
        if not math.hypot(dx, dy) >= limit:
            return False
    return True


@numba.njit(cache=True)
def _less(cost, node, parent, a, b):
    if cost[a] != cost[b]:
        return cost[a] < cost[b]
    if node[a] != node[b]:
        return node[a] < node[b]
    return parent[a] < parent[b]


@numba.njit(cache=True)
def _swap(cost, node, parent, a, b):
    cost[a], cost[b] = cost[b], cost[a]
    node[a], node[b] = node[b], node[a]
    parent[a], parent[b] = parent[b], parent[a]


@numba.njit(cache=True)
def _push(cost, node, parent, size, c, n, p):
    cost[size], node[size], parent[size] = c, n, p
    k = size
    while k > 0:
        up = (k - 1) // 2
        if not _less(cost, node, parent, k, up):
            break
        _swap(cost, node, parent, k, up)
        k = up
    return size + 1


@numba.njit(cache=True)
def _pop(cost, node, parent, size):
    c, n, p = cost[0], node[0], parent[0]
    size -= 1
    cost[0], node[0], parent[0] = cost[size], node[size], parent[size]
    k = 0
    while True:
        left = 2 * k + 1
        if left >= size:
            break
        least = left
        if left + 1 < size and _less(cost, node, parent, left + 1, left):
            least = left + 1
        if not _less(cost, node, parent, least, k):
            break
        _swap(cost, node, parent, k, least)
        k = least
    return size, c, n, p


@numba.njit(cache=True)
def _step_ok(a, b, nx, nlev, xs, ys, li1, li1_skip, met1, met1_skip, vias, row_ok, row_level, sizes):
    """The spacing test of one step: a via pad, an li1 wire or a met1 wire."""
    li_half, m1_half, pad_x, pad_y, mcon_half, li_limit, m1_limit, mcon_limit = sizes
    la, ia, va = a // (nx * nlev), (a // nlev) % nx, a % nlev
    lb, ib, vb = b // (nx * nlev), (b // nlev) % nx, b % nlev
    xa, ya, xb, yb = xs[ia], ys[va], xs[ib], ys[vb]
    if la != lb:
        if not clear(xa - pad_x, ya - pad_y, xa + pad_x, ya + pad_y, met1, met1_skip, m1_limit):
            return False
        for k in range(vias.shape[0]):
            if vias[k, 0] == xa and vias[k, 1] == ya:
                continue
            dx = max(0.0, (xa - mcon_half) - (vias[k, 0] + mcon_half), (vias[k, 0] - mcon_half) - (xa + mcon_half))
            dy = max(0.0, (ya - mcon_half) - (vias[k, 1] + mcon_half), (vias[k, 1] - mcon_half) - (ya + mcon_half))
            if not math.hypot(dx, dy) >= mcon_limit:
                return False
        return True
    if la == 0:
        if not clear(min(xa, xb) - li_half, min(ya, yb) - li_half, max(xa, xb) + li_half, max(ya, yb) + li_half,
                     li1, li1_skip, li_limit):
            return False
        return (va != row_level or row_ok[ia]) and (vb != row_level or row_ok[ib])
    return clear(min(xa, xb) - m1_half, min(ya, yb) - m1_half, max(xa, xb) + m1_half, max(ya, yb) + m1_half,
                 met1, met1_skip, m1_limit)


@numba.njit(cache=True)
def shortest(nx, nlev, xs, ys, met1_levels, row_level, allow_met1, sources, targets,
             stubs, has_stub, crossing, has_crossing, li1, li1_skip, li1_rail, met1, met1_skip,
             vias, row_ok, sizes, via_cost, met1_cost):
    """(cost, nodes) of the cheapest path from any source to a target, or (-1, empty).

    A contact reached at a level outside its diffusion needs li1 down or up to its licon
    (its stub), so a source is taken only when its stub is clear, and a target only when
    its stub and its rail crossing wire are."""
    li_limit = sizes[5]
    count = 2 * nx * nlev
    capacity = 8 * count + sources.shape[0] + 8
    cost = np.empty(capacity, np.float64)
    node = np.empty(capacity, np.int64)
    parent = np.empty(capacity, np.int64)
    came = np.full(count, -2, np.int64)
    size = 0
    for k in range(sources.shape[0]):
        size = _push(cost, node, parent, size, 0.0, sources[k], NO_PARENT)
    crossing_skip = li1_skip | li1_rail
    steps = np.empty(6, np.int64)
    while size > 0:
        size, c, n, p = _pop(cost, node, parent, size)
        if came[n] != -2:
            continue
        if p == NO_PARENT and has_stub[n] and not clear(stubs[n, 0], stubs[n, 1], stubs[n, 2], stubs[n, 3],
                                                        li1, li1_skip, li_limit):
            continue
        came[n] = p
        if targets[n]:
            good = True
            if has_crossing[n]:
                good = clear(crossing[n, 0], crossing[n, 1], crossing[n, 2], crossing[n, 3],
                             li1, crossing_skip, li_limit)
            if good and has_stub[n]:
                good = clear(stubs[n, 0], stubs[n, 1], stubs[n, 2], stubs[n, 3], li1, li1_skip, li_limit)
            if good:
                length = 1
                k = n
                while came[k] != NO_PARENT:
                    k = came[k]
                    length += 1
                path = np.empty(length, np.int64)
                k = n
                for position in range(length - 1, -1, -1):
                    path[position] = k
                    k = came[k]
                return c, path

        # neighbours; met1 never runs along the contact row, where it would cover other nets' pads
        layer, index, level = n // (nx * nlev), (n // nlev) % nx, n % nlev
        found = 0
        if layer == 0 or level != row_level:
            if index > 0:
                steps[found] = n - nlev
                found += 1
            if index + 1 < nx:
                steps[found] = n + nlev
                found += 1
        for change in (-1, 1):
            other = level + change
            if 0 <= other < nlev and (layer == 0 or met1_levels[other]):
                steps[found] = n + change
                found += 1
        if allow_met1 and met1_levels[level]:
            steps[found] = n + (1 - 2 * layer) * nx * nlev
            found += 1

        for k in range(found):
            step = steps[k]
            if came[step] != -2:
                continue
            if not _step_ok(n, step, nx, nlev, xs, ys, li1, li1_skip, met1, met1_skip, vias, row_ok,
                            row_level, sizes):
                continue
            other_layer, other_level = step // (nx * nlev), step % nlev
            if other_layer != layer:
                length = via_cost
            else:
                length = abs(xs[(step // nlev) % nx] - xs[index]) + abs(ys[other_level] - ys[level]) + \
                    (0.02 if other_level != level else 0.0)
                if layer == 1:
                    length *= met1_cost
            size = _push(cost, node, parent, size, c + length, step, n)
    return -1.0, np.empty(0, np.int64)


def shapes_array(shapes):
    """(rectangles, nets) of a shape list, as an n x 4 array and a list."""
    if not shapes:
        return np.zeros((0, 4)), []
    return np.array([rect for _, rect in shapes], dtype=np.float64), [net for net, _ in shapes]


def warm():
    """Compile (or load) the search once, so that the router's worker processes, forked
    afterwards, start with it."""
    empty = np.zeros((0, 4))
    none = np.zeros(0, np.bool_)
    flags = np.zeros(2, np.bool_)
    shortest(1, 1, np.zeros(1), np.zeros(1), np.ones(1, np.bool_), 0, False, np.zeros(1, np.int64),
             np.ones(2, np.bool_), np.zeros((2, 4)), flags, np.zeros((2, 4)), flags, empty, none, none,
             empty, none, np.zeros((0, 2)), np.ones(1, np.bool_), (0.0,) * 8, 0.5, 4.0)
