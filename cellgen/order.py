"""Ordering stage: each row's devices along Euler trails of its diffusion nets."""

import math


class OrderError(ValueError):
    pass


# the search stops with an error past this many equally good trails of one row
TRAIL_LIMIT = 20000


def device_key(device):
    return (device.gate, *sorted((device.drain, device.source)), device.w, device.l)


def trails(devices, extra=0, keep=()):
    """Every ordering of one row's devices, each turned either way, with at most extra
    breaks more than the fewest.

    A trail is a tuple of (device, left net, right net). Returns (fewest breaks,
    [(breaks, trail)]); an empty row gives (0, [(0, ())]). Where a row has more
    equally good trails than the limit, its series chains are kept whole and the
    search runs again over them; nets in keep never join a chain.
    """
    devices = sorted(devices, key=device_key)
    if not devices:
        return 0, [(0, ())]
    try:
        return _search([[(d, d.source, d.drain)] for d in devices], len(devices), extra)
    except OrderError:
        links = series_chains(devices, keep)
        if len(links) == len(devices):
            raise
        return _search(links, len(devices), extra)


def series_chains(devices, keep):
    """The row's devices as chains joined at nets that only two of them reach in
    diffusion and nothing else uses: a series stack is one chain, in its own order."""
    ends = {}
    for device in devices:
        for net in (device.source, device.drain):
            ends.setdefault(net, []).append(device)
    inner = {net for net, users in ends.items()
             if len(users) == 2 and users[0] is not users[1] and net not in keep and net not in RAIL_OF}
    links, used = [], set()
    for device in devices:
        if id(device) in used:
            continue

        # back to one end of the chain
        start, came = device, None
        while True:
            net = next((n for n in (start.source, start.drain) if n in inner and n != came), None)
            if net is None:
                break
            following = next(d for d in ends[net] if d is not start)
            if following is device:
                break
            start, came = following, net
        left = start.source if came is None else next(n for n in (start.source, start.drain) if n != came)

        # then along it
        link, current, net = [], start, left
        while True:
            right = current.drain if current.source == net else current.source
            link.append((current, net, right))
            used.add(id(current))
            following = next((d for d in ends.get(right, ()) if d is not current), None) if right in inner else None
            if following is None or id(following) in used:
                break
            current, net = following, right
        links.append(link)
    return links


def _search(links, count, extra):
    best = {"breaks": math.inf, "trails": []}

    def turns(link):
        reverse = [(device, right, left) for device, left, right in reversed(link)]
        return sorted({(link[0][1], link[-1][2]): link, (reverse[0][1], reverse[-1][2]): reverse}.items(),
                      key=lambda item: item[0])

    # each link's two ways, taken once: the search asks for them millions of times on a flop
    turned = [turns(link) for link in links]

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
        for index, ways in enumerate(turned):
            if index in used:
                continue
            for (left, _), steps in ways:
                step = 1 if trail and trail[-1][2] != left else 0
                options.append((step, index, left, steps))
        options.sort(key=lambda option: option[0])
        for step, index, left, steps in options:
            trail.extend(steps)
            used.add(index)
            search(trail, used, breaks + step)
            del trail[len(trail) - len(steps):]
            used.discard(index)

    search([], set(), 0)
    return best["breaks"], best["trails"]


# extra breaks allowed when both rows then carry their gates in the same order
EXTRA_BREAKS = 2
PAIR_LIMIT = 60


def row_pairs(devices, keep=()):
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
    # nets that a gate, the other row or a pin reaches keep their contact
    pkeep = set(keep) | {d.gate for d in devices} | {n for d in ns for n in (d.source, d.drain)}
    nkeep = set(keep) | {d.gate for d in devices} | {n for d in ps for n in (d.source, d.drain)}
    pbreaks, ptrails = trails(ps, EXTRA_BREAKS, pkeep)
    nbreaks, ntrails = trails(ns, EXTRA_BREAKS, nkeep)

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
