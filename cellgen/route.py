"""Routing stage: li1 wires on a grid of x positions and the channel's levels.

Every wire is checked against the exact li1 shapes of other nets as it is
laid, and the finished cell's li1 is checked once more as merged polygons
(spacing with notches, width, area), because two wires of one net can leave
a notch that no single pair of rectangles shows.
"""

import heapq
import itertools

import klayout.db as db

from attest_rows import kit
from . import channel
from .channel import LEVELS, LEVEL_NAMES

ROUTE_ORDERS = 12
HEIGHT = kit.SITE.height


class RouteError(ValueError):
    pass


class Router:
    def __init__(self, placement):
        self.pl = placement
        self.width = placement.width
        self.fixed = list(channel.rail_li1(self.width, HEIGHT))
        self.met1_fixed = list(channel.rail_met1(self.width, HEIGHT))
        self.terminals = {}
        self.contacts = []          # (row, x, net, alternative nodes)
        self.widths = placement.contact_widths()
        for row, x, net in placement.contacts():
            if net in ("VPWR", "VGND"):
                self.fixed.append((net, channel.rail_column(row, x, HEIGHT)))
                self.contacts.append((row, x, net, [("li1", x, channel.RAIL_LEVEL[row])]))
                continue
            nodes = [("li1", x, level) for level in channel.CONTACT_LEVELS[row]]
            self.contacts.append((row, x, net, nodes))
            self.terminals.setdefault(net, []).append(set(nodes))
        for net, x in placement.pads:
            if net in ("VPWR", "VGND"):
                raise RouteError(f"{placement.name}: a gate tied to {net} is not drawn")
            self.fixed.append((net, channel.pad_licon(x)))
            self.terminals.setdefault(net, []).append({("li1", x, "row")})
        self.xs = self._grid()
        self.met1_levels = [LEVEL_NAMES.index(name) for name in channel.M1_LEVELS]
        self.allow_met1 = False

    def _grid(self):
        values = set()
        for _, x, _ in self.pl.contacts():
            values.add(x)
        for _, x in self.pl.pads:
            values.add(x)
        for stripe in self.pl.stripes():
            values.add(self.pl.x[stripe.index])
        for _, x in self.pl.crossings:
            values.add(x)
        hug = channel.LI_SPACE + channel.LI_HALF
        for _, rect in self.fixed:
            values.update((rect[0] - hug, rect[2] + hug))
        low, high = channel.LI_SIDE + channel.LI_HALF, self.width - channel.LI_SIDE - channel.LI_HALF
        return sorted({kit.snap(v) for v in values if low - 1e-9 <= v <= high + 1e-9})

    # a node is (layer 0 li1 or 1 met1, x index, level index)
    def _neighbours(self, node):
        layer, index, level = node
        levels = range(len(LEVEL_NAMES)) if layer == 0 else self.met1_levels
        if index > 0:
            yield (layer, index - 1, level)
        if index + 1 < len(self.xs):
            yield (layer, index + 1, level)
        for step in (-1, 1):
            if level + step in levels:
                yield (layer, index, level + step)
        if self.allow_met1 and level in self.met1_levels:
            yield (1 - layer, index, level)

    def _point(self, node):
        return (("li1", "met1")[node[0]], self.xs[node[1]], LEVEL_NAMES[node[2]])

    def _node(self, point):
        layer, x, level = point
        return (("li1", "met1").index(layer), self.xs.index(kit.snap(x)), LEVEL_NAMES.index(level))

    def _path(self, net, sources, targets, li1, met1):
        li1_others = [(n, r) for n, r in li1 if n != net]
        met1_others = [(n, r) for n, r in met1 if n != net]
        allowed = {}

        def ok(a, b):
            key = (a, b) if a <= b else (b, a)
            if key not in allowed:
                pa, pb = self._point(a), self._point(b)
                if pa[0] != pb[0]:
                    rect = channel.met1_wire(pa[1:], pa[1:])
                    allowed[key] = channel.clear(rect, net, met1_others, channel.M1_SPACE)
                elif pa[0] == "li1":
                    allowed[key] = channel.clear(channel.wire(pa[1:], pb[1:]), net, li1_others)
                else:
                    rect = channel.met1_wire(pa[1:], pb[1:])
                    allowed[key] = channel.clear(rect, net, met1_others, channel.M1_SPACE)
            return allowed[key]

        queue = [(0.0, node, None) for node in sorted(sources)]
        heapq.heapify(queue)
        came = {}
        while queue:
            cost, node, parent = heapq.heappop(queue)
            if node in came:
                continue
            came[node] = parent
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return cost, path[::-1]
            for step in self._neighbours(node):
                if step in came or not ok(node, step):
                    continue
                (la, x1, l1), (lb, x2, l2) = self._point(node), self._point(step)
                if la != lb:
                    length = VIA_COST
                else:
                    length = abs(x2 - x1) + abs(LEVELS[l2] - LEVELS[l1]) + (0.02 if l1 != l2 else 0.0)
                    if la == "met1":
                        length *= MET1_COST
                heapq.heappush(queue, (cost + length, step, node))
        return None

    def _route_net(self, net, li1, met1):
        groups = [{self._node(p) for p in group} for group in self.terminals[net]]
        tree = set(groups[0])
        pending = groups[1:]
        paths = []
        while pending:
            targets = set().union(*pending)
            found = self._path(net, tree, targets, li1, met1)
            if found is None:
                return None
            _, path = found
            group = next(g for g in pending if path[-1] in g)
            pending.remove(group)
            tree.update(path)
            points = [self._point(n) for n in path]
            paths.append(points)
            add_shapes(net, points, li1, met1)
        return paths

    def route(self, met1=False):
        """The shortest routing whose layers pass the final check, in li1 alone unless met1 is offered.

        Every pad's li1 encloses its licon one way, up and down first; the
        router tries the other way for one pad at a time, then for all.
        """
        outputs = self.pl.driven_nets()
        nets = sorted((n for n in self.terminals if len(self.terminals[n]) > 1),
                      key=lambda n: (n not in outputs, -len(self.terminals[n]), n))
        pads = list(self.pl.pads)
        modes = [["v"] * len(pads)]
        modes += [["h" if k == j else "v" for k in range(len(pads))] for j in range(len(pads))]
        modes.append(["h"] * len(pads))
        best = None
        self.allow_met1 = met1
        for mode in modes:
            fixed = list(self.fixed) + [(net, channel.pad_li1(x, d)) for (net, x), d in zip(pads, mode)]
            # a net that cannot route alone fails in every order
            if not all(self._route_net(net, list(fixed), list(self.met1_fixed)) for net in nets):
                continue
            for attempt in itertools.islice(itertools.permutations(nets), ROUTE_ORDERS):
                li1_shapes, met1_shapes = list(fixed), list(self.met1_fixed)
                paths = {}
                for net in attempt:
                    routed = self._route_net(net, li1_shapes, met1_shapes)
                    if routed is None:
                        break
                    paths[net] = [simplify(p) for p in routed]
                else:
                    finished = self._finish(paths, fixed, mode)
                    if finished is not None:
                        score = route_score(paths, outputs)
                        if best is None or score < best[0]:
                            best = (score, paths, finished, mode)
            if best is not None:
                break
        if best is None:
            raise RouteError(f"{self.pl.name}: no routing found for {', '.join(nets)}")
        self.paths, (self.pins, self.contact_licons) = best[1], best[2]
        self.pad_li1 = [(net, x, d) for (net, x), d in zip(pads, best[3])]
        return self.paths

    def _finish(self, paths, fixed, mode):
        """Licon levels, enclosures and pin spots for one routing, or None when a layer fails
        the check or a pin has no spot."""
        li1, met1 = list(fixed), list(self.met1_fixed)
        for net, net_paths in paths.items():
            for points in net_paths:
                add_shapes(net, points, li1, met1)
                for point in points:
                    if point[0] == "li1":
                        li1.append((net, channel.wire(point[1:], point[1:])))
        contacts = []
        for row, x, net, nodes in self.contacts:
            used = {point for points in paths.get(net, []) for point in points}
            level = ([n for n in nodes if n in used] or nodes[:1])[0][2]
            placed = place_licon(row, x, net, self.widths[(row, x)], level, li1)
            if placed is None:
                return None
            y, direction, shapes = placed
            li1 += [(net, rect) for rect in shapes]
            contacts.append((row, x, net, y, direction, level))
        # the check runs on the same shapes that the drawing step makes
        pads = [(net, x, d) for (net, x), d in zip(self.pl.pads, mode)]
        drawn = cell_li1(self.width, HEIGHT, contacts, pads, paths)
        if not li1_clean(drawn) or not met1_clean(met1):
            return None
        pins = {}
        for port in [p for p, d in self.pl.ports if d != "B"]:
            spot = pin_spot(port, paths.get(port, []), self.pl.pads, met1)
            if spot is None:
                return None
            pins[port] = spot
        return pins, contacts


def cell_li1(width, height, contacts, pads, paths):
    """Every li1 rectangle of a cell with its net: rails, contacts (row, x, net, y, enclosure,
    level), pads (net, x, enclosure) and the routed paths."""
    shapes = list(channel.rail_li1(width, height))
    for row, x, net, y, direction, level in contacts:
        if net in ("VPWR", "VGND"):
            shapes.append((net, channel.rail_column(row, x, height)))
        shapes += [(net, rect) for rect in channel.contact_shapes(row, x, net, y, direction, level, height)]
    for net, x, direction in pads:
        shapes.append((net, channel.pad_licon(x)))
        if direction != "-":
            shapes.append((net, channel.pad_li1(x, direction)))
    for net, net_paths in paths.items():
        for points in net_paths:
            add_shapes(net, points, shapes, [])
            shapes += [(net, channel.wire(p[1:], p[1:])) for p in points if p[0] == "li1"]
    return shapes


def place_licon(row, x, net, width, level, li1):
    """(y, enclosure, li1 shapes) of a diffusion contact's licon: the position nearest its wire
    that needs no added enclosure, else the nearest that takes one clear of other nets."""
    low, high = channel.licon_range(row, width)
    wire_y = channel.LEVELS[level]
    steps = round((high - low) / kit.GRID)
    ys = sorted((kit.snap(low + k * kit.GRID) for k in range(steps + 1)), key=lambda y: (abs(y - wire_y), y))
    own = db.Region()
    for other, rect in li1:
        if other == net:
            own.insert(_box(rect))
    for direction in ("-", "v", "h"):
        for y in ys:
            shapes = channel.contact_shapes(row, x, net, y, direction, level, HEIGHT)
            if not all(channel.clear(rect, net, li1) for rect in shapes):
                continue
            if direction == "-":
                merged = own + db.Region([_box(rect) for rect in shapes])
                licon = shapes[0]
                if not any((db.Region(_box(r)) - merged).is_empty() for r in channel.enclosures(licon).values()):
                    continue
            return y, direction, shapes
    return None


def _box(rect):
    return db.Box(*(round(value / DBU) for value in rect))


VIA_COST = 0.5
MET1_COST = 4.0


def add_shapes(net, points, li1, met1):
    for a, b in zip(points, points[1:]):
        if a[0] != b[0]:
            continue
        if a[0] == "li1":
            li1.append((net, channel.wire(a[1:], b[1:])))
        else:
            met1.append((net, channel.met1_wire(a[1:], b[1:])))


def simplify(points):
    """Drop the nodes inside straight runs."""
    if len(points) < 3:
        return points
    kept = [points[0]]
    for previous, point, following in zip(points, points[1:], points[2:]):
        straight = previous[0] == point[0] == following[0] and (
            (previous[2] == point[2] == following[2]) or (previous[1] == point[1] == following[1]))
        if not straight:
            kept.append(point)
    kept.append(points[-1])
    return kept


def route_score(paths, outputs=()):
    """(met1 length, weighted length) of a routing. A driven net's wire counts OUTPUT_WEIGHT
    times, because arcs of the cell charge it."""
    met1 = total = 0.0
    for net, net_paths in paths.items():
        weight = OUTPUT_WEIGHT if net in outputs else 1.0
        for points in net_paths:
            for (la, x1, l1), (lb, x2, l2) in zip(points, points[1:]):
                length = abs(x2 - x1) + abs(LEVELS[l2] - LEVELS[l1])
                total += weight * length
                if la == lb == "met1":
                    met1 += length
    return (round(met1, 4), round(total, 4))


OUTPUT_WEIGHT = 6.0


def pin_spot(port, net_paths, pads, met1):
    """Where the pin's label goes: its pad, else a routed li1 node, where a met1 via lands clear of other met1."""
    low, high = channel.VIA_Y
    spots = [(x, "row") for net, x in pads if net == port]
    for points in net_paths:
        for (la, x1, l1), (lb, x2, l2) in zip(points, points[1:]):
            if la != "li1" or lb != "li1":
                continue
            levels = sorted((LEVELS[l1], LEVELS[l2]))
            if x1 == x2:
                spots += [(x1, name) for name, y in LEVELS.items()
                          if levels[0] <= y <= levels[1] and low <= y <= high]
            elif low <= levels[0] <= high:
                spots += [(x1, l1), (x2, l2)]
    spots = [s for s in spots if channel.clear(channel.met1_wire(s, s), port, met1, channel.M1_SPACE)]
    if not spots:
        return None
    return min(spots, key=lambda p: (abs(LEVELS[p[1]] - channel.ROW_Y), p[0]))


DBU = 0.001


def li1_regions(shapes):
    """Merged li1 of each net, with notches and gaps under the spacing filled in."""
    space = round(channel.LI_SPACE / DBU)
    regions = {}
    for net, (x1, y1, x2, y2) in shapes:
        regions.setdefault(net, db.Region()).insert(
            db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))
    for net, region in regions.items():
        region.merge()
        for _ in range(3):
            gaps = region.space_check(space, False, db.Metrics.Projection)
            if gaps.is_empty():
                break
            for pair in gaps.each():
                region.insert(pair.polygon(0))
            region.merge()
    return regions


def met1_clean(shapes):
    """Merged met1 keeps 0.14 um spacing and the least area."""
    region = db.Region()
    for _, (x1, y1, x2, y2) in shapes:
        region.insert(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))
    region.merge()
    if not region.space_check(round(channel.M1_SPACE / DBU), False, db.Metrics.Euclidian).is_empty():
        return False
    least = kit.RULES["met1.min_area"] / DBU / DBU
    return all(polygon.area() >= least - 1 for polygon in region.each())


def li1_clean(shapes):
    """Merged li1 keeps 0.17 um spacing (notches too), 0.17 um width and the least area."""
    region = db.Region()
    for net_region in li1_regions(shapes).values():
        region += net_region
    region.merge()
    space = round(channel.LI_SPACE / DBU)
    width = round(kit.RULES["li1.width"] / DBU)
    if not region.space_check(space, False, db.Metrics.Euclidian).is_empty():
        return False
    if not region.width_check(width, False, db.Metrics.Euclidian).is_empty():
        return False
    least = kit.RULES["li1.min_area"] / DBU / DBU
    return all(polygon.area() >= least - 1 for polygon in region.each())
