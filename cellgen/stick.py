"""Stick step: schematic to cells/sticks/CELL.stick, through ordering, placement and routing.

The stick file holds every x position, pad and li1 path, so the drawing is
decided by committed text.
"""

import argparse
import concurrent.futures
import io
import os
import pathlib
import sys

from attest_rows import kit
from . import channel, order, place, route, search, spice

# placements tried by the router, narrowest first
ROUTE_TRIES = 60
# li1 per um against diffusion per um2, roughly their capacitance to the substrate
WIRE_WEIGHT = 0.05


class StickError(ValueError):
    pass


def check_widths(schematic):
    for device in schematic.devices:
        top = channel.N_DIFF_TOP_MAX - channel.N_DIFF_BOTTOM if device.kind == "n" else \
            channel.P_DIFF_TOP - channel.P_DIFF_BOTTOM_MIN
        if device.w > top + 1e-9:
            raise StickError(f"{schematic.name}: {device.name} is {device.w} um wide, "
                             f"one finger of the channel holds {top:.3f} um")


def build(schematic):
    """The narrowest placement that routes, in li1 alone if any does, then the one with the
    least diffusion and wire."""
    check_widths(schematic)
    try:
        pairs, _ = order.row_pairs(schematic.devices, schematic.ports)
        placements = place.candidates(schematic, pairs, ROUTE_TRIES, workers())
    except (order.OrderError, place.PlaceError) as error:
        raise StickError(str(error)) from None

    # Sites rank first, so the placements are routed a width at a time, narrowest first, and
    # a wider one is routed only when no narrower one routes. li1 alone over every width
    # first, then with met1 over the narrowest.
    widths = sorted({p.sites for p in placements})
    failures = []
    search.warm()
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers()) as pool:
        for met1 in (False, True):
            for sites in widths if not met1 else widths[:1]:
                tries = [p for p in placements if p.sites == sites]
                scored = _route_each(pool, tries, met1)
                failures += [result[1] for result in scored if result[1] is not None]
                routed = [(result[0], number, result) for number, result in enumerate(scored) if result[1] is None]
                if routed:
                    _, number, (_, _, paths, pins, pad_li1, contacts, _) = min(routed, key=lambda item: (item[0], item[1]))
                    return tries[number], Routing(paths, pins, pad_li1, contacts)
    raise StickError(f"{schematic.name}: none of {len(placements)} placements routes; "
                     f"first: {failures[0] if failures else 'none tried'}")


def _route_each(pool, placements, met1):
    """_route's result for each placement. Placements that give the router the same input
    are routed once, and each keeps its own score."""
    distinct = {}
    for placement in placements:
        distinct.setdefault(router_input(placement), placement)
    keys = list(distinct)
    results = dict(zip(keys, pool.map(_route, [distinct[k] for k in keys], [met1] * len(keys))))
    return [_rescored(placement, results[router_input(placement)]) for placement in placements]


def router_input(placement):
    """Everything of a placement that the router reads."""
    return (placement.width, tuple(placement.contacts()), tuple(placement.pads), tuple(placement.crossings),
            tuple(sorted({placement.x[stripe.index] for stripe in placement.stripes()})),
            tuple(sorted(placement.contact_widths().items())), tuple(placement.ports),
            tuple(sorted(placement.driven_nets())))


def _rescored(placement, result):
    if result[1] is not None:
        return result
    return (score(placement, result[0][1], result[7]),) + result[1:7]


class Routing:
    def __init__(self, paths, pins, pad_li1, contacts, crossed=None):
        self.paths, self.pins, self.pad_li1, self.contacts = paths, pins, pad_li1, contacts
        self.crossed = crossed or {}


def _route(placement, met1, crossings=None):
    """(score, failure, paths, pins, pad enclosures, contacts, crossings, wire length)."""
    try:
        router = route.Router(placement, crossings)
        router.route(met1=met1)
    except route.RouteError as error:
        return None, str(error), None, None, None, None, None, None
    met1, length = route.route_score(router.paths, placement.driven_nets())
    return (score(placement, met1, length), None, router.paths, router.pins, router.pad_li1,
            router.contact_licons, router.crossed, length)


def score(placement, met1, length):
    diffusion = sum((x2 - x1) * w for rects in placement.diffusion.values() for x1, x2, w in rects)
    return (placement.sites, met1, round(diffusion + WIRE_WEIGHT * length, 4))


SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
# widths tried past the least one
WIDER_TRIES = 2
# placements of each half that are routed, mirror images included: the first HALF_LEAST, in li1
# alone too, then more up to HALF_TRIES until the half has HALF_ROUTINGS distinct crossing places
HALF_LEAST = 16
HALF_TRIES = 48
HALF_ROUTINGS = 4
# routings of one half to the crossing places of the other, nearest places first, in batches
OFFER_TRIES = 16
OFFER_BATCH = 4


def split(schematic):
    """The halves of a double-height cell, each a schematic of its own whose ports include
    the nets that cross the middle rail, and those nets."""
    halves = {"lower": [d for d in schematic.devices if d.name not in schematic.upper],
              "upper": [d for d in schematic.devices if d.name in schematic.upper]}
    if not all(halves.values()):
        raise StickError(f"{schematic.name}: a double-height cell needs devices in both halves")
    nets = {name: {n for d in devices for n in (d.drain, d.gate, d.source)} for name, devices in halves.items()}
    crossing = sorted((nets["lower"] & nets["upper"]) - set(SUPPLIES))
    both = [n for n in crossing if n in schematic.ports]
    if both:
        raise StickError(f"{schematic.name}: port {', '.join(both)} is used in both halves; "
                         "keep each signal port in one half")
    result = {}
    for name, devices in halves.items():
        ports = [p for p in schematic.ports if p in nets[name] or p in SUPPLIES] + crossing
        directions = {p: schematic.directions.get(p, "B") for p in ports}
        result[name] = spice.Schematic(f"{schematic.name}.{name}", ports, directions, devices, half=name)
    return result, crossing


def half_tries(placements):
    """The placements of a half to route, best first, each followed by its mirror image.

    The router does not treat a placement and its mirror image alike, so both are worth
    a try. Placements that the router sees alike are routed once.
    """
    found, seen = [], set()
    for placement in placements:
        for candidate in (placement, placement.mirrored()):
            if candidate.key() not in seen:
                seen.add(candidate.key())
                found.append(candidate)
        if len(found) >= HALF_TRIES:
            break
    return found[:HALF_TRIES]


def _gather(futures, done):
    """Results of routing futures in order, up to the first after which done(results) holds;
    the futures past it are cancelled."""
    results = []
    for number, future in enumerate(futures):
        if done(results):
            for rest in futures[number:]:
                rest.cancel()
            break
        results.append(future.result())
    return results


def _places(result):
    return tuple(sorted(result[6].items()))


def _free(pool, placed, met1, crossing):
    """Each half's routings (number, result) with its crossing nets free to cross anywhere,
    in the order of its placements, and the failures."""
    count = HALF_TRIES if met1 else HALF_LEAST
    futures = {name: [] for name in placed}
    # the halves take turns in the pool, so that the one that routes soon stops early
    for number in range(count):
        for name, placements in placed.items():
            if number < len(placements):
                futures[name].append(pool.submit(_route, placements[number], met1, dict.fromkeys(crossing)))

    def done(results):
        places = {_places(result) for result in results if result[1] is None}
        return len(results) >= HALF_LEAST and len(places) >= HALF_ROUTINGS

    free, failures = {}, []
    for name in placed:
        results = _gather(futures[name], done)
        free[name] = [(number, result) for number, result in enumerate(results) if result[1] is None]
        failures += [result[1] for result in results if result[1] is not None]
    return free, failures


def _agreed(placed, free):
    """The pair of free routings, one of each half, that cross at the same places with the
    least met1 and wire, as (halves, crossings), or None."""
    agreed = [(round(lower[0][1] + upper[0][1], 4), round(lower[0][2] + upper[0][2], 4), lo, up)
              for lo, lower in free["lower"] for up, upper in free["upper"] if lower[6] == upper[6]]
    if not agreed:
        return None
    _, _, lo, up = min(agreed)
    found = {name: (placed[name][number], Routing(*dict(free[name])[number][2:7]))
             for name, number in (("lower", lo), ("upper", up))}
    return found, dict(found["lower"][1].crossed)


def _offers(free, crossing):
    """(distance, taker, placement number, places, giver, number): a routing of one half offers
    its crossing places to every placement that the other half routed, nearest places first."""
    offers, seen = [], set()
    for giver, taker in (("upper", "lower"), ("lower", "upper")):
        for given, result in free[giver]:
            for number, own in free[taker]:
                distance = round(sum(abs(result[6][net] - own[6][net]) for net in crossing), 4)
                offers.append((distance, taker, number, _places(result), giver, given))
    offers.sort()
    kept = []
    for offer in offers:
        if offer[1:4] not in seen:
            seen.add(offer[1:4])
            kept.append(offer)
    return kept[:OFFER_TRIES]


def _taken(pool, placed, free, met1, crossing, failures):
    """The best offer that its taker routes, as (halves, crossings), or None.

    Offers are routed OFFER_BATCH at a time and the first batch with a routing decides,
    a fixed batch so that the result does not depend on the number of processes.
    """
    offers = _offers(free, crossing)
    for start in range(0, len(offers), OFFER_BATCH):
        batch = offers[start:start + OFFER_BATCH]
        futures = [pool.submit(_route, placed[taker][number], met1, {net: [x] for net, x in places})
                   for _, taker, number, places, _, _ in batch]
        taken = []
        for offer, future in zip(batch, futures):
            result = future.result()
            if result[1] is not None:
                failures.append(result[1])
                continue
            giver, given = offer[4:]
            score = dict(free[giver])[given][0]
            taken.append(((round(result[0][1] + score[1], 4), round(result[0][2] + score[2], 4)), offer, result))
        if taken:
            _, (_, taker, number, places, giver, given), result = min(taken, key=lambda item: item[0])
            found = {taker: (placed[taker][number], Routing(*result[2:7])),
                     giver: (placed[giver][given], Routing(*dict(free[giver])[given][2:7]))}
            return found, dict(places)
    return None


def build_double(schematic):
    """Both halves in the fewest common sites, crossing the middle rail at the same places.

    Each half is routed with its crossing nets free to cross anywhere. When no pair of
    routings agrees on the places, the places of each routing are offered to the other
    half's routed placements, those that need the least change first.
    """
    halves, crossing = split(schematic)
    solved = {}
    least = 0
    try:
        for name, half in halves.items():
            check_widths(half)
            pairs, _ = order.row_pairs(half.devices, half.ports)
            # solved once, for the least width and then for each width tried
            solved[name] = place.Solved(half, pairs, workers())
            least = max(least, solved[name].candidates(1)[0].sites)
    except (order.OrderError, place.PlaceError) as error:
        raise StickError(str(error)) from None

    failures = []
    search.warm()
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers()) as pool:
        for sites in range(least, least + WIDER_TRIES + 1):
            try:
                placed = {name: half_tries(solved[name].candidates(None, sites)) for name in halves}
            except place.PlaceError as error:
                failures.append(str(error))
                continue
            for met1 in (False, True):
                free, failed = _free(pool, placed, met1, crossing)
                failures += failed
                found = _agreed(placed, free) or _taken(pool, placed, free, met1, crossing, failures)
                if found:
                    return found
    raise StickError(f"{schematic.name}: no routing of both halves in {least} to {least + WIDER_TRIES} sites; "
                     f"first: {failures[0] if failures else 'none tried'}")


def workers():
    """Routing runs one process per core, ROUTE_JOBS at most when set."""
    count = len(os.sched_getaffinity(0))
    limit = os.environ.get("ROUTE_JOBS")
    if not limit:
        return count
    if not limit.isdigit() or int(limit) < 1:
        raise StickError(f"ROUTE_JOBS is '{limit}', not a whole number of processes")
    return min(count, int(limit))


def _fmt(value):
    return f"{value:.3f}"


def _sketch(row, elements):
    words = [row]
    for element in elements:
        if element.kind in ("c", "u"):
            words.append(element.net)
        elif element.kind == "g":
            words.append(f"[{element.net}]")
        else:
            words.append("|")
    return "  ".join(words)


def write(schematic, source, out):
    """A single-height cell, or a double-height one (a schematic with an upper half) as
    its crossings and two half sections, each in the half's own coordinates."""
    if schematic.upper:
        halves, crossed = build_double(schematic)
        pl = halves["lower"][0]
        height = kit.SITE_DOUBLE.height
    else:
        halves = {"lower": build(schematic)}
        pl = halves["lower"][0]
        height = kit.SITE.height
    lines = [f"# {schematic.name}: written by cellgen.stick from {source}, do not edit",
             f"cell {schematic.name} sites {pl.sites} width {_fmt(pl.width)} height {_fmt(height)}",
             "ports " + " ".join(f"{p}:{schematic.directions[p]}" for p in schematic.ports),
             "levels " + " ".join(f"{k} {_fmt(v)}" for k, v in channel.LEVELS.items())]
    if schematic.upper:
        lines += [f"cross {net} {_fmt(x)}" for net, x in sorted(crossed.items())]
        for name in ("lower", "upper"):
            lines += ["", f"half {name}"] + _body(*halves[name])
    else:
        lines += _body(*halves["lower"])
    out.write("\n".join(lines) + "\n")


def _body(pl, router):
    lines = [f"breaks {sum(e.kind == 'b' for row in pl.rows.values() for e in row)}",
             "",
             _sketch("p", pl.rows["p"]),
             _sketch("n", pl.rows["n"]),
             ""]
    for row in ("p", "n"):
        for x1, x2, w in pl.diffusion[row]:
            lines.append(f"diff {row} {_fmt(x1)} {_fmt(x2)} w {w:g}")
    licons = {(row, x): (y, enclosure, level) for row, x, net, y, enclosure, level in router.contacts}
    for row in ("p", "n"):
        for element in pl.rows[row]:
            if element.kind == "c":
                x = pl.x[element.index]
                y, enclosure, level = licons[(row, x)]
                lines.append(f"contact {row} {_fmt(x)} {element.net} {_fmt(y)} {enclosure} {level}")
            elif element.kind == "g":
                device = element.stripe.devices[row]
                lines.append(f"gate {row} {_fmt(pl.x[element.index])} {element.net} w {device.w:g} l {device.l:g}")
    lines.append("")
    enclosure = {(net, x): direction for net, x, direction in router.pad_li1}
    for (net, x1, x2), (_, pad) in zip(pl.band(), pl.pads):
        lines.append(f"poly {net} {_fmt(x1)} {_fmt(x2)}")
        lines.append(f"pad {net} {_fmt(pad)} {enclosure.get((net, pad), '-')}")
    lines.append("")
    for net in sorted(router.paths):
        for points in router.paths[net]:
            lines.append(f"path {net} " + " ".join(f"{layer}:{_fmt(x)}:{level}" for layer, x, level in points))
    for port in sorted(router.pins):
        x, level = router.pins[port]
        lines.append(f"pin {port} {_fmt(x)}:{level}")
    return lines


class StickFormatError(ValueError):
    pass


class Half:
    """The drawing of one single-height row: a whole cell, or one half of a double-height one."""

    def __init__(self, name):
        self.name = name
        self.diff, self.contacts, self.gates, self.poly, self.pads, self.paths, self.pins = [], [], [], [], [], [], []


class Stick:
    """A stick file as read back by the drawing step."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise StickFormatError(f"{self.path}: no such stick file")
        self.cell = self.width = self.ports = None
        self.levels = {}
        self.crossings = {}
        self.halves = {"lower": Half("lower")}
        self.half = self.halves["lower"]
        for number, raw in enumerate(self.path.read_text().splitlines(), 1):
            words = raw.split()
            if not words or raw.startswith("#"):
                continue
            try:
                self._line(words)
            except (ValueError, IndexError, KeyError) as error:
                raise StickFormatError(f"{self.path}:{number}: cannot read '{raw}' ({error})") from None
        for what in ("cell", "width", "ports"):
            if getattr(self, what) is None:
                raise StickFormatError(f"{self.path}: no '{what}' line")
        if set(self.levels) != set(channel.LEVELS):
            raise StickFormatError(f"{self.path}: the levels line must name {', '.join(channel.LEVELS)}")
        for name, value in self.levels.items():
            if abs(value - channel.LEVELS[name]) > 1e-6:
                raise StickFormatError(f"{self.path}: level {name} at {value}, the channel has it at {channel.LEVELS[name]:.3f}")
        double = abs(self.height - kit.SITE_DOUBLE.height) < 1e-6
        if not double and abs(self.height - kit.SITE.height) > 1e-6:
            raise StickFormatError(f"{self.path}: height {self.height} is neither {kit.SITE.height} nor {kit.SITE_DOUBLE.height}")
        if double != (set(self.halves) == {"lower", "upper"}):
            raise StickFormatError(f"{self.path}: a {self.height} um cell needs "
                                   f"{'both half sections' if double else 'no half sections'}")
        if self.crossings and not double:
            raise StickFormatError(f"{self.path}: a single-height cell has no rail crossings")

    def _line(self, words):
        key = words[0]
        if key == "cell":
            self.cell = words[1]
            fields = dict(zip(words[2::2], words[3::2]))
            self.width = float(fields["width"])
            self.height = float(fields["height"])
            self.sites = int(fields["sites"])
        elif key == "ports":
            self.ports = dict(item.split(":") for item in words[1:])
        elif key == "levels":
            self.levels = {k: float(v) for k, v in zip(words[1::2], words[2::2])}
        elif key == "cross":
            self.crossings[words[1]] = float(words[2])
        elif key == "half":
            if words[1] not in ("lower", "upper"):
                raise ValueError(f"half '{words[1]}' is not lower or upper")
            self.half = self.halves.setdefault(words[1], Half(words[1]))
        elif key == "diff":
            _row(words[1])
            self.half.diff.append((words[1], float(words[2]), float(words[3]), float(_field(words, "w"))))
        elif key == "contact":
            row = _row(words[1])
            if words[5] not in ("v", "h", "-"):
                raise ValueError(f"contact enclosure '{words[5]}' is not v, h or -")
            if words[6] not in channel.CONTACT_LEVELS[row]:
                raise ValueError(f"no {row} contact wire at level {words[6]}")
            self.half.contacts.append((row, float(words[2]), words[3], float(words[4]), words[5], words[6]))
        elif key == "gate":
            self.half.gates.append((_row(words[1]), float(words[2]), words[3],
                               float(_field(words, "w")), float(_field(words, "l"))))
        elif key == "poly":
            self.half.poly.append((words[1], float(words[2]), float(words[3])))
        elif key == "pad":
            if words[3] not in ("v", "h", "-"):
                raise ValueError(f"pad enclosure '{words[3]}' is not v, h or -")
            self.half.pads.append((words[1], float(words[2]), words[3]))
        elif key == "path":
            points = []
            for item in words[2:]:
                layer, x, level = item.split(":")
                if layer not in ("li1", "met1") or level not in channel.LEVELS:
                    raise ValueError(f"bad node {item}")
                if layer == "met1" and level not in channel.M1_LEVELS:
                    raise ValueError(f"no met1 at level {level}")
                points.append((layer, float(x), level))
            self.half.paths.append((words[1], points))
        elif key == "pin":
            x, level = words[2].split(":")
            if level not in channel.LEVELS:
                raise ValueError(f"unknown level {level}")
            self.half.pins.append((words[1], float(x), level))
        elif key in ("breaks", "p", "n"):
            pass
        else:
            raise ValueError(f"unknown key {key}")


def _row(word):
    if word not in ("p", "n"):
        raise ValueError(f"row '{word}' is not p or n")
    return word


def _field(words, name):
    return words[words.index(name) + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.stick")
    parser.add_argument("schematics", nargs="+")
    parser.add_argument("--out", default="build/sticks")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for path in args.schematics:
        try:
            schematic = spice.read(path)
            target = out / f"{schematic.name}.stick"
            # the file is written only once the whole cell is routed
            text = io.StringIO()
            write(schematic, path, text)
            target.write_text(text.getvalue())
            print(f"wrote {target}")
        except (spice.SpiceError, StickError) as error:
            print(f"cellgen.stick: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
