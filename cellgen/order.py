"""Ordering stage: each row's devices along Euler trails of its diffusion nets."""

import math


class OrderError(ValueError):
    pass


# the search stops with an error past this many equally good trails of one row
TRAIL_LIMIT = 20000


def device_key(device):
    return (device.gate, *sorted((device.drain, device.source)), device.w, device.l)


def trails(devices):
    """Every ordering of one row's devices, each turned either way, with the fewest breaks.

    A trail is a tuple of (device, left net, right net). Returns (breaks, trails);
    an empty row gives (0, [()]).
    """
    devices = sorted(devices, key=device_key)
    count = len(devices)
    best = {"breaks": math.inf, "trails": []}
    if not devices:
        return 0, [()]

    def search(trail, used, breaks):
        if breaks > best["breaks"]:
            return
        if len(trail) == count:
            if breaks < best["breaks"]:
                best.update(breaks=breaks, trails=[])
            if len(best["trails"]) >= TRAIL_LIMIT:
                raise OrderError(f"more than {TRAIL_LIMIT} orderings of one row")
            best["trails"].append(tuple(trail))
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


def row_pairs(devices):
    """Pairs of (P trail, N trail) with the fewest breaks, most shared gate columns first.

    The rows are placed each on its own x positions, so the k-th P gate and the
    k-th N gate only share a stripe when their nets agree. Returns (pairs, breaks).
    """
    ps = [d for d in devices if d.kind == "p"]
    ns = [d for d in devices if d.kind == "n"]
    pbreaks, ptrails = trails(ps)
    nbreaks, ntrails = trails(ns)

    def gate_key(step):
        return (step[0].gate, step[1], step[2])

    candidates = []
    for ptrail in ptrails:
        for ntrail in ntrails:
            shared = sum(1 for p, n in zip(ptrail, ntrail) if p[0].gate == n[0].gate)
            key = (tuple(map(gate_key, ptrail)), tuple(map(gate_key, ntrail)))
            candidates.append(((-shared, key), (ptrail, ntrail)))
    candidates.sort(key=lambda candidate: candidate[0])
    return [candidate[1] for candidate in candidates], pbreaks + nbreaks
