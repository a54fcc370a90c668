"""Ordering stage: each row's devices along Euler trails of its diffusion nets."""

import math


class OrderError(ValueError):
    pass


# the search stops with an error past this many equally good trails of one row
TRAIL_LIMIT = 20000


def device_key(device):
    return (device.gate, *sorted((device.drain, device.source)), device.w, device.l)


def trails(devices, extra=0):
    """Every ordering of one row's devices, each turned either way, with at most extra
    breaks more than the fewest.

    A trail is a tuple of (device, left net, right net). Returns (fewest breaks,
    [(breaks, trail)]); an empty row gives (0, [(0, ())]).
    """
    devices = sorted(devices, key=device_key)
    count = len(devices)
    best = {"breaks": math.inf, "trails": []}
    if not devices:
        return 0, [(0, ())]

    def search(trail, used, breaks):
        if breaks > best["breaks"] + extra:
            return
        if len(trail) == count:
            if breaks < best["breaks"]:
                best["breaks"] = breaks
                best["trails"] = [t for t in best["trails"] if t[0] <= breaks + extra]
            if len(best["trails"]) >= TRAIL_LIMIT:
                raise OrderError(f"more than {TRAIL_LIMIT} orderings of one row")
            best["trails"].append((breaks, tuple(trail)))
            return
        options = []
        for index, device in enumerate(devices):
            if index in used:
                continue
            for left, right in sorted({(device.source, device.drain), (device.drain, device.source)}):
                step = 1 if trail and trail[-1][2] != left else 0
                options.append((step, index, left, right))
        options.sort(key=lambda option: option[0])
        for step, index, left, right in options:
            trail.append((devices[index], left, right))
            used.add(index)
            search(trail, used, breaks + step)
            trail.pop()
            used.discard(index)

    search([], set(), 0)
    return best["breaks"], best["trails"]


# extra breaks allowed when both rows then carry their gates in the same order
EXTRA_BREAKS = 2
PAIR_LIMIT = 40


def row_pairs(devices):
    """Pairs of (P trail, N trail), best first, and the fewest breaks of the two rows.

    The rows are placed each on its own x positions, so the k-th P gate and the
    k-th N gate only share a stripe when their nets agree. Pairs with the fewest
    breaks come first unless more breaks let every column share its stripe:
    pairs are ranked by columns whose nets differ, then by breaks.
    """
    ps = [d for d in devices if d.kind == "p"]
    ns = [d for d in devices if d.kind == "n"]
    if transmission_gates(ps, ns):
        return mirrored_pairs(ps, ns)
    pbreaks, ptrails = trails(ps, EXTRA_BREAKS)
    nbreaks, ntrails = trails(ns, EXTRA_BREAKS)

    def gate_key(step):
        return (step[0].gate, step[1], step[2])

    def sequence(trail):
        return tuple(step[0].gate for step in trail)

    by_sequence = {}
    for breaks, trail in ntrails:
        by_sequence.setdefault(sequence(trail), []).append((breaks, trail))

    candidates = {}

    def add(pb, ptrail, nb, ntrail):
        splits = sum(1 for p, n in zip(ptrail, ntrail) if p[0].gate != n[0].gate) + abs(len(ptrail) - len(ntrail))
        key = (tuple(map(gate_key, ptrail)), tuple(map(gate_key, ntrail)))
        candidates[key] = ((splits, pb + nb, key), (ptrail, ntrail))

    for pb, ptrail in ptrails:
        for nb, ntrail in by_sequence.get(sequence(ptrail), []):
            add(pb, ptrail, nb, ntrail)
        if pb == pbreaks:
            for nb, ntrail in ntrails:
                if nb == nbreaks:
                    add(pb, ptrail, nb, ntrail)
    ranked = sorted(candidates.values(), key=lambda candidate: candidate[0])
    return [candidate[1] for candidate in ranked[:PAIR_LIMIT]], pbreaks + nbreaks


RAIL_OF = {"VPWR": "VGND", "VGND": "VPWR"}


def transmission_gates(ps, ns):
    """(P, N) devices that join the same two nets, neither of them a rail."""
    found = []
    for p in ps:
        nets = {p.drain, p.source}
        if nets & set(RAIL_OF):
            continue
        found += [(p, n) for n in ns if {n.drain, n.source} == nets]
    return found


def partner(p, ns, used):
    """The N device that stands under P in a column: its transmission-gate half, else the
    device with the same gate and the same nets, VPWR taken for VGND."""
    nets = {p.drain, p.source}
    dual = {RAIL_OF.get(net, net) for net in nets}
    for n in sorted(ns, key=device_key):
        if id(n) not in used and {n.drain, n.source} == nets and not nets & set(RAIL_OF):
            return n
    for n in sorted(ns, key=device_key):
        if id(n) not in used and n.gate == p.gate and {n.drain, n.source} == dual:
            return n
    return None


def mirrored_pairs(ps, ns):
    """Pairs whose N trail repeats the P trail column by column, so that each transmission
    gate keeps its P and N halves in one column and their nets line up."""
    pbreaks, ptrails = trails(ps)
    found = []
    for breaks, ptrail in ptrails:
        used, ntrail = set(), []
        for device, left, right in ptrail:
            n = partner(device, ns, used)
            if n is None:
                break
            used.add(id(n))
            ntrail.append((n, RAIL_OF.get(left, left), RAIL_OF.get(right, right)))
        else:
            if len(used) == len(ns):
                splits = sum(1 for p, n in zip(ptrail, ntrail) if p[0].gate != n[0].gate)
                found.append(((splits, breaks), (ptrail, tuple(ntrail))))
    if not found:
        raise OrderError("no N row repeats a P row of the transmission gates column by column")
    found.sort(key=lambda item: item[0])
    return [pair for _, pair in found[:PAIR_LIMIT]], 2 * pbreaks
