"""Stick step: schematic to cells/sticks/CELL.stick, through ordering, placement and routing.

The stick file holds every x position, pad and li1 path, so the drawing is
decided by committed text.
"""

import argparse
import concurrent.futures
import os
import pathlib
import sys

from attest_rows import kit
from . import channel, order, place, route, spice

# placements tried by the router, narrowest first
ROUTE_TRIES = 60
# li1 per um against diffusion per um2, roughly their capacitance to the substrate
WIRE_WEIGHT = 0.05


class StickError(ValueError):
    pass


def build(schematic):
    """The narrowest placement that routes, in li1 alone if any does, then the one with the
    least diffusion and wire."""
    for device in schematic.devices:
        top = channel.N_DIFF_TOP_MAX - channel.N_DIFF_BOTTOM if device.kind == "n" else \
            channel.P_DIFF_TOP - channel.P_DIFF_BOTTOM_MIN
        if device.w > top + 1e-9:
            raise StickError(f"{schematic.name}: {device.name} is {device.w} um wide, "
                             f"one finger of the channel holds {top:.3f} um")
    try:
        pairs, _ = order.row_pairs(schematic.devices)
        placements = place.candidates(schematic, pairs, ROUTE_TRIES, workers())
    except (order.OrderError, place.PlaceError) as error:
        raise StickError(str(error)) from None

    # li1 alone over every placement first, then with met1 over the narrowest ones
    failures = []
    for met1 in (False, True):
        tries = placements if not met1 else [p for p in placements if p.sites == placements[0].sites]
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers()) as pool:
            results = list(pool.map(_route, tries, [met1] * len(tries)))
        routed = [(result[0], number, result) for number, result in enumerate(results) if result[1] is None]
        failures += [result[1] for result in results if result[1] is not None]
        if routed:
            _, number, (_, _, paths, pins, pad_li1, contacts) = min(routed, key=lambda item: (item[0], item[1]))
            return tries[number], Routing(paths, pins, pad_li1, contacts)
    raise StickError(f"{schematic.name}: none of {len(placements)} placements routes; "
                     f"first: {failures[0] if failures else 'none tried'}")


class Routing:
    def __init__(self, paths, pins, pad_li1, contacts):
        self.paths, self.pins, self.pad_li1, self.contacts = paths, pins, pad_li1, contacts


def _route(placement, met1):
    router = route.Router(placement)
    try:
        router.route(met1=met1)
    except route.RouteError as error:
        return None, str(error), None, None, None, None
    met1, length = route.route_score(router.paths, placement.driven_nets())
    diffusion = sum((x2 - x1) * w for rects in placement.diffusion.values() for x1, x2, w in rects)
    score = (placement.sites, met1, round(diffusion + WIRE_WEIGHT * length, 4))
    return score, None, router.paths, router.pins, router.pad_li1, router.contact_licons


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
    pl, router = build(schematic)
    lines = [f"# {schematic.name}: written by cellgen.stick from {source}, do not edit",
             f"cell {schematic.name} sites {pl.sites} width {_fmt(pl.width)} height {_fmt(kit.SITE.height)}",
             "ports " + " ".join(f"{p}:{schematic.directions[p]}" for p in schematic.ports),
             "levels " + " ".join(f"{k} {_fmt(v)}" for k, v in channel.LEVELS.items()),
             f"breaks {sum(e.kind == 'b' for row in pl.rows.values() for e in row)}",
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
    out.write("\n".join(lines) + "\n")


class StickFormatError(ValueError):
    pass


class Stick:
    """A stick file as read back by the drawing step."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise StickFormatError(f"{self.path}: no such stick file")
        self.cell = self.width = self.ports = None
        self.levels = {}
        self.diff, self.contacts, self.gates, self.poly, self.pads, self.paths, self.pins = [], [], [], [], [], [], []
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
        elif key == "diff":
            _row(words[1])
            self.diff.append((words[1], float(words[2]), float(words[3]), float(_field(words, "w"))))
        elif key == "contact":
            row = _row(words[1])
            if words[5] not in ("v", "h", "-"):
                raise ValueError(f"contact enclosure '{words[5]}' is not v, h or -")
            if words[6] not in channel.CONTACT_LEVELS[row]:
                raise ValueError(f"no {row} contact wire at level {words[6]}")
            self.contacts.append((row, float(words[2]), words[3], float(words[4]), words[5], words[6]))
        elif key == "gate":
            self.gates.append((_row(words[1]), float(words[2]), words[3],
                               float(_field(words, "w")), float(_field(words, "l"))))
        elif key == "poly":
            self.poly.append((words[1], float(words[2]), float(words[3])))
        elif key == "pad":
            if words[3] not in ("v", "h", "-"):
                raise ValueError(f"pad enclosure '{words[3]}' is not v, h or -")
            self.pads.append((words[1], float(words[2]), words[3]))
        elif key == "path":
            points = []
            for item in words[2:]:
                layer, x, level = item.split(":")
                if layer not in ("li1", "met1") or level not in channel.LEVELS:
                    raise ValueError(f"bad node {item}")
                if layer == "met1" and level not in channel.M1_LEVELS:
                    raise ValueError(f"no met1 at level {level}")
                points.append((layer, float(x), level))
            self.paths.append((words[1], points))
        elif key == "pin":
            x, level = words[2].split(":")
            if level not in channel.LEVELS:
                raise ValueError(f"unknown level {level}")
            self.pins.append((words[1], float(x), level))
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
            with open(target, "w") as f:
                write(schematic, path, f)
            print(f"wrote {target}")
        except (spice.SpiceError, StickError) as error:
            print(f"cellgen.stick: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
