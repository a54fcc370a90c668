"""Routing stage: li1 wires on a grid of x positions and the channel's levels.

Every wire is checked against the exact li1 shapes of other nets as it is
laid, and the finished cell's li1 is checked once more as merged polygons
(spacing with notches, width, area), because two wires of one net can leave
a notch that no single pair of rectangles shows.
"""

import itertools

import klayout.db as db
import numpy as np

from attest_rows import kit
from . import channel, search
from .channel import LEVELS, LEVEL_NAMES

ROUTE_ORDERS = 12
# further orders, each with the net that last failed moved to the front
PROMOTIONS = 24
# rounds that keep a failed contact's licon clear (halves of a double-height cell)
LEARN_ROUNDS = 4
HEIGHT = kit.SITE.height
ROW_LEVEL = LEVEL_NAMES.index("row")


class RouteError(ValueError):
    pass


class Router:
    """li1 routing of one single-height cell or of one half of a double-height cell.

    A half gets crossings: {net: x values where the net may cross the top rail, or
    None for anywhere}. Such a net is routed to one of them on the p level, and its
    crossing wire cuts the top rail's li1 there.
    """

    def __init__(self, placement, crossings=None):
        self.pl = placement
        self.width = placement.width
        self.crossings = dict(crossings or {})
        self.fixed = list(channel.rail_li1(self.width, HEIGHT))
        self.rail_top = self.fixed[1][1]
        self.met1_fixed = list(channel.rail_met1(self.width, HEIGHT))
        self.reserved = []          # met1 kept free for the block's via onto a pin, never drawn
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
        self._points = {}
        self.stubs = {}
        for row, x, net, nodes in self.contacts:
            if net not in ("VPWR", "VGND"):
                for point in nodes:
                    self.stubs[self._node(point)] = contact_stub(row, x, self.widths[(row, x)], point[2])
        self.planned = {}
        self.walls = {}
        for net, x in placement.crossings:
            self.planned.setdefault(net, set()).add(x)
            if self.crossings:
                self.walls[net] = (x - channel.LI_HALF, LEVELS["nt"] - channel.LI_HALF,
                                   x + channel.LI_HALF, LEVELS["pt"] + channel.LI_HALF)
            # in a half, a signal pin keeps room for a met1 via where it crosses the contact row
            if self.crossings and dict(placement.ports).get(net) in ("I", "O"):
                self.reserved.append((net, channel.met1_pad((x, "row"))))
        for net, x in placement.pads:
            if net in self.planned:
                self.planned[net].add(x)
        self.crossing_nodes = {}
        for net, xs in sorted(self.crossings.items()):
            if net not in self.terminals:
                raise RouteError(f"{placement.name}: {net} crosses the rail but has nothing to reach in this half")
            options = [x for x in (self.xs if xs is None else xs) if self._crossing_fits(net, x)]
            points = {("li1", x, "p") for x in options}
            self.crossing_nodes[net] = {self._node(point) for point in points}
            self.terminals[net].append(points)
        self.met1_levels = [LEVEL_NAMES.index(name) for name in channel.M1_LEVELS]
        self.allow_met1 = False
        self._grid_arrays = None
        self._per_net = {}
        self._licon_memo = {}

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
        for xs in self.crossings.values():
            values.update(xs or ())
        low, high = channel.LI_SIDE + channel.LI_HALF, self.width - channel.LI_SIDE - channel.LI_HALF
        return sorted({kit.snap(v) for v in values if low - 1e-9 <= v <= high + 1e-9})

    def _row_allowed(self, net, point):
        """In a half, a net that the placement gave a place to cross the contact row crosses there."""
        if not self.crossings or point[2] != "row" or net not in self.planned:
            return True
        return point[1] in self.planned[net]

    def _span(self, net):
        """x extent of a net's contacts and pads, its rail crossing left out."""
        groups = self.terminals[net][:-1] if net in self.crossings else self.terminals[net]
        xs = [point[1] for group in groups for point in group]
        return round(max(xs) - min(xs), 4)

    def _crossing_fits(self, net, x):
        """The crossing wire clears every fixed shape but the rail it cuts, and leaves the rail's
        end pieces long enough for the li1 area rule."""
        # the neighbour's rail li1 runs to the side
        if x not in self.xs or not channel.CROSSING_GAP <= x <= self.width - channel.CROSSING_GAP:
            return False
        others = [(n, r) for n, r in self.fixed if r is not self.rail_top]
        if not channel.clear(channel.crossing_li1(x, HEIGHT), net, others):
            return False
        least = kit.RULES["li1.min_area"] / kit.RULES["li1.width"]
        pieces = [r for n, r in channel.rail_li1(self.width, HEIGHT, [x]) if n == "VPWR"]
        return all(r[2] - r[0] >= least - 1e-9 for r in pieces)

    def _point(self, node):
        point = self._points.get(node)
        if point is None:
            point = self._points[node] = (("li1", "met1")[node[0]], self.xs[node[1]], LEVEL_NAMES[node[2]])
        return point

    def _node(self, point):
        layer, x, level = point
        return (("li1", "met1").index(layer), self.xs.index(kit.snap(x)), LEVEL_NAMES.index(level))

    def _arrays(self):
        """The grid and the per-node shapes that every search of this router reads."""
        count = 2 * len(self.xs) * len(LEVEL_NAMES)
        stubs = np.zeros((count, 4))
        has_stub = np.zeros(count, np.bool_)
        for node, rect in self.stubs.items():
            stubs[self._id(node)] = rect
            has_stub[self._id(node)] = True
        met1_levels = np.zeros(len(LEVEL_NAMES), np.bool_)
        met1_levels[self.met1_levels] = True
        return (np.array(self.xs, np.float64), np.array([LEVELS[name] for name in LEVEL_NAMES]),
                met1_levels, stubs, has_stub)

    def _net_arrays(self, net):
        """The crossing wires and the contact-row places that one net may use."""
        count = 2 * len(self.xs) * len(LEVEL_NAMES)
        crossing = np.zeros((count, 4))
        has_crossing = np.zeros(count, np.bool_)
        for node in self.crossing_nodes.get(net, ()):
            crossing[self._id(node)] = channel.crossing_li1(self.xs[node[1]], HEIGHT)
            has_crossing[self._id(node)] = True
        row_ok = np.array([self._row_allowed(net, ("li1", x, "row")) for x in self.xs], np.bool_)
        return crossing, has_crossing, row_ok

    def _id(self, node):
        layer, index, level = node
        return (layer * len(self.xs) + index) * len(LEVEL_NAMES) + level

    def _node_of(self, number):
        levels = len(LEVEL_NAMES)
        return (number // (len(self.xs) * levels), (number // levels) % len(self.xs), number % levels)

    def _path(self, net, sources, targets, li1, met1, vias=()):
        """(cost, nodes) of the cheapest path from the tree to a target that keeps every spacing,
        or None."""
        if self._grid_arrays is None:
            self._grid_arrays = self._arrays()
        if net not in self._per_net:
            self._per_net[net] = self._net_arrays(net)
        xs, ys, met1_levels, stubs, has_stub = self._grid_arrays
        crossing, has_crossing, row_ok = self._per_net[net]
        li1_rects, li1_skip, li1_rail = _shape_arrays(li1, net, self.rail_top)
        met1_rects, met1_skip, _ = _shape_arrays(met1, net)
        count = 2 * len(self.xs) * len(LEVEL_NAMES)
        wanted = np.zeros(count, np.bool_)
        wanted[[self._id(node) for node in targets]] = True
        starts = np.array(sorted(self._id(node) for node in sources), np.int64)
        cuts = np.array(sorted((x, LEVELS[level]) for x, level in vias), np.float64).reshape(-1, 2)
        cost, path = search.shortest(len(self.xs), len(LEVEL_NAMES), xs, ys, met1_levels, ROW_LEVEL,
                                     self.allow_met1, starts, wanted, stubs, has_stub, crossing, has_crossing,
                                     li1_rects, li1_skip, li1_rail, met1_rects, met1_skip, cuts, row_ok,
                                     SIZES, VIA_COST, MET1_COST)
        if not len(path):
            return None
        return cost, [self._node_of(int(number)) for number in path]

    def _route_net(self, net, li1, met1):
        """The net's paths and the x where it crosses the rail (None when it does not), or None."""
        groups = [{self._node(p) for p in group} for group in self.terminals[net]]
        tree = set(groups[0])
        pending = groups[1:]
        paths = []
        vias = set()
        crossing = None
        while pending:
            targets = set().union(*pending)
            found = self._path(net, tree, targets, li1, met1, vias)
            if found is None:
                return None
            _, path = found
            group = next(g for g in pending if path[-1] in g)
            pending.remove(group)
            if not paths:
                # the first terminal is left at one level only
                tree -= groups[0] - {path[0]}
            tree.update(path)
            points = [self._point(n) for n in path]
            paths.append(points)
            vias.update(via_points(points))
            add_shapes(net, points, li1, met1)
            for end in (path[0], path[-1]):
                if end in self.stubs:
                    li1.append((net, self.stubs[end]))
            if path[-1] in self.crossing_nodes.get(net, ()):
                crossing = points[-1][1]
                li1.append((net, channel.crossing_li1(crossing, HEIGHT)))
        return paths, crossing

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
        self.blocked = []
        for _ in range(LEARN_ROUNDS + 1):
            learned = len(self.blocked)
            for mode in modes:
                fixed = list(self.fixed) + [(net, channel.pad_li1(x, d)) for (net, x), d in zip(pads, mode)]
                # a net that cannot route alone fails in every order
                if not all(self._route_net(net, list(fixed), self.met1_fixed + self.reserved) for net in nets):
                    continue
                attempts = list(itertools.islice(itertools.permutations(nets), ROUTE_ORDERS))
                # then the shortest nets first, which leaves the long ones met1 to hop over them
                shortest = tuple(sorted(nets, key=lambda n: (self._span(n), n)))
                tried = set(attempts) | {shortest}
                later = [shortest]
                promoted = 0
                started = {}
                while attempts:
                    attempt = attempts.pop(0)
                    failed, paths, crossed = self._route_order(attempt, fixed, started)
                    if failed is not None:
                        # once the plain orders are spent, the net that failed goes first
                        again = (failed,) + tuple(n for n in attempt if n != failed)
                        if best is None and promoted < PROMOTIONS and again not in tried:
                            tried.add(again)
                            later.append(again)
                            promoted += 1
                    else:
                        finished = self._finish(paths, fixed, mode, crossed)
                        if finished is not None:
                            score = route_score(paths, outputs)
                            if best is None or score < best[0]:
                                best = (score, paths, finished, mode, crossed)
                    if not attempts and best is None and later:
                        attempts, later = later, []
                if best is not None:
                    break
            if best is not None or len(self.blocked) == learned:
                break
            # a contact whose licon found no room is kept clear in the next round
            self.fixed += self.blocked[learned:]
        if best is None:
            raise RouteError(f"{self.pl.name}: no routing found for {', '.join(nets)}")
        self.paths, (self.pins, self.contact_licons) = best[1], best[2]
        self.pad_li1 = [(net, x, d) for (net, x), d in zip(pads, best[3])]
        self.crossed = best[4]
        return self.paths

    def _route_order(self, nets, fixed, started):
        """(None, paths, crossings) of the nets routed in order, or (the net that failed, None, None).

        started keeps the routing after every first part of an order, so that orders that
        begin alike route their common nets once.
        """
        common = len(nets)
        while common and nets[:common] not in started:
            common -= 1
        if common:
            state = started[nets[:common]]
            if state is None:
                return nets[common - 1], None, None
        else:
            # in a half, li1 keeps clear of the walls that nets not yet routed will need
            walls = dict(self.walls)
            state = (list(fixed) + list(walls.items()), self.met1_fixed + self.reserved, walls, {}, {})
        for number in range(common, len(nets)):
            net = nets[number]
            li1, met1 = list(state[0]), list(state[1])
            walls, paths, crossed = dict(state[2]), dict(state[3]), dict(state[4])
            if net in walls:
                li1.remove((net, walls.pop(net)))
            routed = self._route_net(net, li1, met1)
            if routed is None:
                started[nets[:number + 1]] = None
                return net, None, None
            paths[net] = [simplify(p) for p in routed[0]]
            if routed[1] is not None:
                crossed[net] = routed[1]
            state = started[nets[:number + 1]] = (li1, met1, walls, paths, crossed)
        return None, state[3], state[4]

    def _licons(self, paths, li1):
        """Each contact's licon, in contact order; a contact that finds no room is placed
        first on the next try, since the enclosures of its neighbours may be what blocks it."""
        order = list(self.contacts)
        for _ in range(len(order)):
            shapes, contacts = list(li1), []
            for contact in order:
                row, x, net, nodes = contact
                used = {point for points in paths.get(net, []) for point in points}
                level = ([n for n in nodes if n in used] or nodes[:1])[0][2]
                placed = place_licon(row, x, net, self.widths[(row, x)], level, shapes, self.blocked, self._licon_memo)
                if placed is None:
                    break
                y, direction, rects = placed
                shapes += [(net, rect) for rect in rects]
                contacts.append((row, x, net, y, direction, level))
            else:
                li1[:] = shapes
                rank = {contact[:3]: number for number, contact in enumerate(self.contacts)}
                return sorted(contacts, key=lambda placed: rank[placed[:3]])
            if not self.crossings or order[0] is contact:
                break
            order.remove(contact)
            order.insert(0, contact)
        stub = (net, contact_stub(row, x, self.widths[(row, x)], level, enclosed=True))
        if self.crossings and stub not in self.blocked:
            self.blocked.append(stub)
        return None

    def _finish(self, paths, fixed, mode, crossed):
        """Licon levels, enclosures and pin spots for one routing, or None when a layer fails
        the check, a piece of the cut rail holding a VPWR contact has no mcon, or a pin has
        no spot."""
        li1, met1 = list(fixed), list(self.met1_fixed)
        li1 += [(net, channel.crossing_li1(x, HEIGHT)) for net, x in crossed.items()]
        for net, net_paths in paths.items():
            for points in net_paths:
                add_shapes(net, points, li1, met1)
                for point in points:
                    if point[0] == "li1":
                        li1.append((net, channel.wire(point[1:], point[1:])))
        contacts = self._licons(paths, li1)
        if contacts is None:
            return None
        # the check runs on the same shapes that the drawing step makes
        pads = [(net, x, d) for (net, x), d in zip(self.pl.pads, mode)]
        drawn = cell_li1(self.width, HEIGHT, contacts, pads, paths, sorted(crossed.items()))
        if not li1_clean(drawn) or not met1_clean(met1) or not mcons_clean(paths):
            return None
        if crossed and not rail_fed(self.width, contacts, sorted(crossed.values())):
            return None
        pins = {}
        for port in [p for p, d in self.pl.ports if d != "B"]:
            spot = pin_spot(port, paths.get(port, []), self.pl.pads, met1, cuts(paths))
            if spot is None:
                return None
            pins[port] = spot
        return pins, contacts


def _shape_arrays(shapes, net, rail=None):
    """(rectangles, skipped, rail) of a shape list for the compiled search: shapes of the net
    itself are skipped, and rail marks the one rail rectangle that a crossing wire cuts."""
    rects = np.array([rect for _, rect in shapes], np.float64).reshape(-1, 4)
    skip = np.array([other == net for other, _ in shapes], np.bool_)
    cut = np.array([rect is rail for _, rect in shapes], np.bool_)
    return rects, skip, cut


# half widths of li1 and met1 wires and of a via's met1 pad and mcon, and the three spacings
SIZES = (channel.LI_HALF, channel.M1_WIRE_HALF, channel.M1_HALF[0], channel.M1_HALF[1],
         channel.LICON_HALF, channel.LI_SPACE - 1e-6, channel.M1_SPACE - 1e-6, channel.MCON_SPACE - 1e-6)


def contact_stub(row, x, width, level, enclosed=False):
    """The li1 that a contact reached at level needs at the least: from the level to the
    nearest place of its licon, with its licon enclosed up and down when asked."""
    low, high = channel.licon_range(row, width)
    y = LEVELS[level]
    nearest = min(max(y, low), high)
    reach = channel.LI_HALF + (channel.LI_ENC if enclosed else 0.0)
    return (x - channel.LI_HALF, min(y, nearest) - reach, x + channel.LI_HALF, max(y, nearest) + reach)


def rail_fed(width, contacts, crossings):
    """Every piece of the cut top rail that a VPWR contact reaches holds an mcon."""
    pieces = [rect for net, rect in channel.rail_li1(width, HEIGHT, crossings) if net == "VPWR"]
    mcons = channel.rail_mcons(width, HEIGHT, crossings)
    for row, x, net, *_ in contacts:
        if net != "VPWR":
            continue
        piece = next((r for r in pieces if r[0] <= x <= r[2]), None)
        if piece is None or not any(piece[0] <= m <= piece[2] for m in mcons):
            return False
    return True


def cell_li1(width, height, contacts, pads, paths, crossings=()):
    """Every li1 rectangle of a cell with its net: rails, contacts (row, x, net, y, enclosure,
    level), pads (net, x, enclosure), the routed paths and the wires (net, x) that cross
    the top rail."""
    shapes = list(channel.rail_li1(width, height, [x for _, x in crossings]))
    shapes += [(net, channel.crossing_li1(x, height)) for net, x in crossings]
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


# li1 farther than this from a contact's x cannot touch its shapes or come within spacing of them
LICON_REACH = 0.5


def place_licon(row, x, net, width, level, li1, kept=(), memo=None):
    """(y, enclosure, li1 shapes) of a diffusion contact's licon: the position nearest its wire
    that needs no added enclosure, else the nearest that takes one clear of other nets.

    kept holds li1 that is only kept clear of other nets and never drawn, so it encloses nothing.
    Only li1 within LICON_REACH decides, so memo, where given, keeps the answer for that
    neighbourhood.
    """
    near = [shape for shape in li1 if shape[1][2] >= x - LICON_REACH and shape[1][0] <= x + LICON_REACH]
    held = frozenset(shape for shape in near if shape[0] == net and shape in kept)
    if memo is None:
        return _place_licon(row, x, net, width, level, near, held)
    key = (row, x, net, width, level, frozenset(near), held)
    if key not in memo:
        memo[key] = _place_licon(row, x, net, width, level, near, held)
    return memo[key]


def _place_licon(row, x, net, width, level, li1, kept):
    low, high = channel.licon_range(row, width)
    wire_y = channel.LEVELS[level]
    steps = round((high - low) / kit.GRID)
    ys = sorted((kit.snap(low + k * kit.GRID) for k in range(steps + 1)), key=lambda y: (abs(y - wire_y), y))
    own = db.Region()
    for shape in li1:
        if shape[0] == net and shape not in kept:
            own.insert(_box(shape[1]))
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
            return y, direction, tuple(shapes)
    return None


def _box(rect):
    return db.Box(*(round(value / DBU) for value in rect))


VIA_COST = 0.5
MET1_COST = 4.0


def add_shapes(net, points, li1, met1):
    for a, b in zip(points, points[1:]):
        if a[0] != b[0]:
            met1.append((net, channel.met1_pad(a[1:])))
            continue
        if a[0] == "li1":
            li1.append((net, channel.wire(a[1:], b[1:])))
        else:
            met1.append((net, channel.met1_wire(a[1:], b[1:])))


def via_points(points):
    """(x, level) of every via along a path."""
    return {a[1:] for a, b in zip(points, points[1:]) if a[0] != b[0]}


def mcon_clear(point, vias):
    """An mcon at point keeps the mcon spacing from the mcon of every via elsewhere."""
    cut = channel.mcon(*point)
    return all(via == point or channel.distance(cut, channel.mcon(*via)) >= channel.MCON_SPACE - 1e-6
               for via in vias)


def cuts(paths):
    """(x, level) of every mcon of a routing."""
    return sorted({point for net_paths in paths.values() for points in net_paths for point in via_points(points)})


def mcons_clean(paths):
    """Every two mcons of a routing keep the mcon spacing."""
    found = cuts(paths)
    return all(mcon_clear(point, found[number + 1:]) for number, point in enumerate(found))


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


def pin_spot(port, net_paths, pads, met1, vias=()):
    """Where the pin's label goes: its pad, else a routed li1 node, where a met1 via lands clear of
    the cell's met1 and mcons.

    The pin's own met1 counts as well, because the LEF puts every met1 of the cell under OBS."""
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
    spots = [s for s in spots if channel.clear(channel.met1_pad(s), None, met1, channel.M1_SPACE)
             and s not in vias and mcon_clear(s, vias)]
    if not spots:
        return None
    return min(spots, key=lambda p: (abs(LEVELS[p[1]] - channel.ROW_Y), p[0]))


DBU = 0.001


def li1_regions(shapes):
    """Merged li1 of each net, with notches and gaps under the spacing filled in."""
    return net_regions(shapes, channel.LI_SPACE)


def net_regions(shapes, spacing):
    space = round(spacing / DBU)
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
    """Merged met1, with the gaps of one net filled, keeps 0.14 um spacing and the least area."""
    region = db.Region()
    for net_region in net_regions(shapes, channel.M1_SPACE).values():
        region += net_region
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
