"""Placement stage: x positions of contacts, gate stripes and poly pads.

Each row keeps its own x positions. Every gate's poly reaches the contact row,
so in the band around it all stripes of both rows stand in one order, and
neighbouring stripes of one net are joined there by a poly jog into one
component with one pad. Positions are the least that satisfy every spacing,
found as longest paths over difference constraints.
"""

import concurrent.futures
from dataclasses import dataclass, field
import itertools
import math

import numpy as np

from attest_rows import kit
from . import channel, relax

R = kit.RULES
RAILS = {"p": "VPWR", "n": "VGND"}

CONTACT_TO_GATE = channel.LICON_HALF + 0.05           # licon.11a inside areaid.sc, plus half the gate length
DIFF_END = channel.LICON_HALF + R["licon.diff_enc"]   # contact centre to diffusion end
BREAK = 2 * DIFF_END + R["diff.space"]                # two contacts across a diffusion break
GATE_GAP = 0.25                                       # diffusion between two gates (poly.7)
STEP_NARROW = 0.075                                   # a narrower gate to the wider diffusion (poly.4)
STEP_WIDE = 0.25                                      # a wider gate to its own diffusion edge (poly.7)
POLY_SPACE = R["poly.space"]
SIDE_DIFF = kit.ROW["diff.side_space"]
SIDE_POLY = POLY_SPACE / 2

# li1 crossing the contact row: a vertical wire beside a pad's vertical li1
CROSSING_SPACE = channel.LI_HALF + channel.LI_SPACE + channel.LI_HALF
CROSSING_SIDE = channel.LI_SIDE + channel.LI_HALF

# pad offsets from the stripe it hangs on: beside it, over it, or clear past it
PAD_OFFSETS = {"beyond_left": -0.27, "far_left": -0.21, "left": -0.06, "centre": 0.0,
               "right": 0.06, "far_right": 0.21, "beyond_right": 0.27}
MIRRORED_PADS = {"beyond_left": "beyond_right", "far_left": "far_right", "left": "right", "centre": "centre",
                 "right": "left", "far_right": "far_left", "beyond_right": "beyond_left"}

# the rules as the compiled solve reads them
SOLVE_RULES = relax.rule_array(POLY_SPACE, CROSSING_SPACE, DIFF_END, SIDE_DIFF, SIDE_POLY, CROSSING_SIDE, kit.GRID)


class PlaceError(ValueError):
    pass


@dataclass
class Stripe:
    net: str
    devices: dict                 # row -> device
    index: int = -1               # variable

    @property
    def length(self):
        return max(d.l for d in self.devices.values())


@dataclass
class Component:
    net: str
    stripes: list
    pad: tuple = ("centre", 0)    # (option, stripe number) or ("inside", None)


@dataclass
class Element:
    kind: str                     # "c" contact, "g" gate, "u" uncontacted node, "b" break
    net: str = None
    stripe: Stripe = None
    index: int = -1


@dataclass
class Placement:
    """One solved placement; x values are final (shifted into the cell)."""
    name: str
    sites: int
    width: float
    rows: dict                    # row -> list of Element
    components: list
    x: list
    pads: list                    # (net, x)
    diffusion: dict = field(default_factory=dict)   # row -> [(x1, x2, width)]
    ports: list = field(default_factory=list)        # (port, direction) of the signal ports
    crossings: list = field(default_factory=list)    # (net, x) where li1 crosses the contact row

    def band(self):
        """(net, x1, x2) of each component's poly along the contact row."""
        for component, (_, pad) in zip(self.components, self.pads):
            first, last = component.stripes[0], component.stripes[-1]
            x1 = min(self.x[first.index] - first.length / 2, pad - channel.PAD_HALF)
            x2 = max(self.x[last.index] + last.length / 2, pad + channel.PAD_HALF)
            yield component.net, kit.snap(x1), kit.snap(x2)

    def contacts(self):
        for row in ("p", "n"):
            for element in self.rows[row]:
                if element.kind == "c":
                    yield row, self.x[element.index], element.net

    def stripes(self):
        for component in self.components:
            yield from component.stripes

    def driven_nets(self):
        """Outputs, and inner nets that a stage drives onto gates: every arc through them
        charges their wire."""
        gates = {stripe.net for stripe in self.stripes()}
        contacts = {net for _, _, net in self.contacts()}
        outputs = {p for p, d in self.ports if d == "O"}
        return outputs | ((gates & contacts) - set(RAILS.values()))

    def key(self):
        """What the router sees of the placement: two placements that differ only in where
        a gate stands between its contacts route alike."""
        return tuple(self.contacts()), tuple(self.pads), tuple(self.crossings)

    def mirrored(self):
        """The placement turned left to right, which every rule of the row allows."""
        x = [kit.snap(self.width - value) for value in self.x]
        rows = {row: elements[::-1] for row, elements in self.rows.items()}
        components = []
        for component in self.components[::-1]:
            option, number = component.pad
            if option != "inside":
                option, number = MIRRORED_PADS[option], len(component.stripes) - 1 - number
            components.append(Component(component.net, component.stripes[::-1], (option, number)))
        pads = [(net, kit.snap(self.width - value)) for net, value in self.pads[::-1]]
        crossings = sorted((net, kit.snap(self.width - value)) for net, value in self.crossings)
        placement = Placement(self.name, self.sites, self.width, rows, components, x, pads,
                              ports=self.ports, crossings=crossings)
        placement.diffusion = {row: diffusion(row, rows[row], x) for row in ("p", "n")}
        return placement

    def contact_widths(self):
        """(row, x) -> width of the narrower diffusion beside each contact."""
        widths = {}
        for row in ("p", "n"):
            elements = self.rows[row]
            for number, element in enumerate(elements):
                if element.kind != "c":
                    continue
                beside = [elements[k].stripe.devices[row].w for k in (number - 1, number + 1)
                          if 0 <= k < len(elements) and elements[k].kind == "g"]
                widths[(row, self.x[element.index])] = min(beside)
        return widths


def needs_contact(schematic, row, net, uses):
    """A node between two gates needs no contact when only those two devices touch it."""
    if net in RAILS.values() or net in schematic.ports:
        return True
    other = "n" if row == "p" else "p"
    if (other, net) in uses or any(d.gate == net for d in schematic.devices):
        return True
    return uses[(row, net)] != 2


def row_elements(schematic, row, trail, stripes_of):
    uses = {}
    for d in schematic.devices:
        for net in (d.drain, d.source):
            uses[(d.kind, net)] = uses.get((d.kind, net), 0) + 1
    elements = []
    for number, (device, left, right) in enumerate(trail):
        if number == 0:
            elements.append(Element("c", left))
        else:
            previous = trail[number - 1][2]
            if previous == left:
                kind = "c" if needs_contact(schematic, row, left, uses) else "u"
                elements.append(Element(kind, left))
            else:
                elements += [Element("c", previous), Element("b"), Element("c", left)]
        elements.append(Element("g", device.gate, stripes_of[id(device)]))
    if trail:
        elements.append(Element("c", trail[-1][2]))
    for element in elements:
        if element.kind == "c" and element.net in RAILS.values() and element.net != RAILS[row]:
            raise PlaceError(f"{schematic.name}: {element.net} on the {row} row is not drawn")
    return elements


def band_orders(ptrail, ntrail):
    """Stripe orders: the k-th gates of both rows share a stripe when their nets agree,
    otherwise either may come first."""
    pg = [step[0] for step in ptrail]
    ng = [step[0] for step in ntrail]
    columns = []
    for k in range(max(len(pg), len(ng))):
        p = pg[k] if k < len(pg) else None
        n = ng[k] if k < len(ng) else None
        if p is not None and n is not None and p.gate == n.gate:
            columns.append([[("pn", p, n)]])
        elif p is not None and n is not None:
            columns.append([[("p", p), ("n", n)], [("n", n), ("p", p)]])
        else:
            columns.append([[("p", p)] if p is not None else [("n", n)]])
    for choice in itertools.product(*columns):
        yield [entry for column in choice for entry in column]


def make_stripes(order):
    stripes, stripes_of = [], {}
    for entry in order:
        if entry[0] == "pn":
            stripe = Stripe(entry[1].gate, {"p": entry[1], "n": entry[2]})
        else:
            stripe = Stripe(entry[1].gate, {entry[0]: entry[1]})
        for device in stripe.devices.values():
            stripes_of[id(device)] = stripe
        stripes.append(stripe)
    components = []
    for stripe in stripes:
        if components and components[-1].net == stripe.net:
            components[-1].stripes.append(stripe)
        else:
            components.append(Component(stripe.net, [stripe]))
    return stripes, stripes_of, components


def pad_options(component):
    options = [(name, 0) for name in PAD_OFFSETS]
    if len(component.stripes) > 1:
        last = len(component.stripes) - 1
        options = [("inside", None)] + [(name, 0) for name in ("beyond_left", "far_left", "left")] + \
                  [(name, last) for name in ("right", "far_right", "beyond_right")]
    return options


def pad_extent(component):
    """(left, right) of the component's band poly, relative to its first and last stripe."""
    first, last = component.stripes[0], component.stripes[-1]
    left, right = -first.length / 2, last.length / 2
    option, number = component.pad
    if option != "inside":
        offset = PAD_OFFSETS[option]
        if number == 0:
            left = min(left, offset - channel.PAD_HALF)
        if number == len(component.stripes) - 1:
            right = max(right, offset + channel.PAD_HALF)
    return left, right


class Problem:
    """Difference constraints x[j] >= x[i] + d over the contacts and stripes of one ordering."""

    def __init__(self, schematic, ptrail, ntrail, order):
        self.schematic = schematic
        self.stripes, stripes_of, self.components = make_stripes(order)
        self.rows = {"p": row_elements(schematic, "p", ptrail, stripes_of),
                     "n": row_elements(schematic, "n", ntrail, stripes_of)}
        count = 0
        for stripe in self.stripes:
            stripe.index = count
            count += 1
        for row in ("p", "n"):
            for element in self.rows[row]:
                if element.kind == "g":
                    element.index = element.stripe.index
                elif element.kind == "c":
                    element.index = count
                    count += 1
        # nets with contacts in both rows and no pad of their own cross the contact row in li1
        sides = {}
        for row in ("p", "n"):
            for element in self.rows[row]:
                if element.kind == "c" and element.net not in RAILS.values():
                    sides.setdefault(element.net, set()).add(row)
        # in a half of a double-height cell every such net gets its own place, because the
        # rows are crowded with walls of li1 between P and N contacts
        padded = set() if schematic.half else {c.net for c in self.components}
        self.crossing_nets = sorted(n for n, s in sides.items() if len(s) == 2 and n not in padded)
        self.crossing_index = {}
        for net in self.crossing_nets:
            self.crossing_index[net] = count
            count += 1
        self.crossings = {}      # net -> number of pads before it in the row
        self.count = count
        self.fixed = []          # (i, j, d)
        self.lower = [0.0] * count
        for index in self.crossing_index.values():
            self.lower[index] = CROSSING_SIDE
        self._row_constraints()
        self.options = [pad_options(c) for c in self.components]
        self._constants = None
        self._option_table = None

    def _row_constraints(self):
        for row, elements in self.rows.items():
            positioned = [e for e in elements if e.kind in ("c", "g")]
            first = positioned[0] if positioned else None
            if first is not None and first.kind == "c":
                self.lower[first.index] = max(self.lower[first.index], SIDE_DIFF + DIFF_END)
            for number, element in enumerate(elements):
                if element.kind != "g":
                    continue
                device = element.stripe.devices[row]
                before = elements[number - 1]
                after = elements[number + 1]
                for neighbour in (before, after):
                    if neighbour.kind == "c":
                        i, j = (neighbour, element) if neighbour is before else (element, neighbour)
                        self.fixed.append((i.index, j.index, CONTACT_TO_GATE + device.l / 2))
                # the next gate of the same diffusion, across a contact or not
                if number + 2 < len(elements) and elements[number + 2].kind == "g" and after.kind in ("c", "u"):
                    other = elements[number + 2]
                    other_device = other.stripe.devices[row]
                    gap = device.l / 2 + other_device.l / 2
                    if device.w != other_device.w:
                        narrow, wide = sorted((device, other_device), key=lambda d: d.w)
                        gap = narrow.l / 2 + STEP_NARROW + STEP_WIDE + wide.l / 2
                    elif after.kind == "u":
                        gap += GATE_GAP
                    else:
                        gap = 0.0
                    if gap:
                        self.fixed.append((element.index, other.index, gap))
            for number, element in enumerate(elements):
                if element.kind == "b":
                    self.fixed.append((elements[number - 1].index, elements[number + 1].index, BREAK))

    def _wall_edges(self):
        """Two crossing nets whose contacts stand in one order in both rows keep their li1 apart
        on each side of the contact row: every contact and the crossing of the first stay
        left of every contact and the crossing of the second."""
        points = {net: {"p": [], "n": []} for net in self.crossing_nets}
        for row, elements in self.rows.items():
            for element in elements:
                if element.kind == "c" and element.net in points:
                    points[element.net][row].append(element)
        edges = []
        for a in self.crossing_nets:
            for b in self.crossing_nets:
                # contact variables are numbered left to right within a row
                if a == b or not all(max(e.index for e in points[a][row]) < min(e.index for e in points[b][row])
                                     for row in ("p", "n")):
                    continue
                for row in ("p", "n"):
                    left = [e.index for e in points[a][row]] + [self.crossing_index[a]]
                    right = [e.index for e in points[b][row]] + [self.crossing_index[b]]
                    edges += [(i, j, CROSSING_SPACE) for i in left for j in right]
        return edges

    def solve(self):
        """Least positions and the right-hand extent with the components' own pads, or None
        when the constraints conflict."""
        table = self._table([[component.pad] for component in self.components])
        x, extent, feasible = self._solve(table, [[0] * len(self.components)])
        return (x[0], extent[0]) if feasible[0] else None

    def solve_options(self, assignments):
        """solve() for each assignment of option numbers into self.options, as lists of x,
        extents and feasibility."""
        if self._option_table is None:
            self._option_table = self._table(self.options)
        return self._solve(self._option_table, assignments)

    def pads(self, assignment):
        return [choices[number] for choices, number in zip(self.options, assignment)]

    def _solve(self, table, assignments):
        codes = np.array(assignments, np.int64).reshape(len(assignments), len(self.components))
        spots = np.array([self.crossings.get(net, -1) for net in self.crossing_nets], np.int64)
        x, extent, feasible = relax.solve(codes, spots, *table, *self._arrays())
        return x.tolist(), extent.tolist(), feasible.tolist()

    def _table(self, options):
        """Each component's pad options as arrays: band poly extent past the outer stripes,
        inside or not, and the stripe and offset that bound the pad on each side."""
        shape = (len(self.components), max((len(choices) for choices in options), default=1))
        extents, inside = np.zeros(shape + (2,)), np.zeros(shape, np.bool_)
        anchors, offsets = np.zeros(shape + (2,), np.int64), np.zeros(shape + (2,))
        for c, (component, choices) in enumerate(zip(self.components, options)):
            for number, pad in enumerate(choices):
                trial = Component(component.net, component.stripes, pad)
                extents[c, number] = pad_extent(trial)
                inside[c, number] = pad[0] == "inside"
                for side, name in enumerate(("left", "right")):
                    anchors[c, number, side], offsets[c, number, side] = pad_anchor(trial, name)
        return extents, inside, anchors, offsets

    def _arrays(self):
        """What every solve shares, built on the first: lower bounds, the constant edges (row
        constraints, stripe chains and for a half the li1 walls), the components' outer
        stripes, the crossing contacts beside pads, every contact, and the rules."""
        if self._constants is not None:
            return self._constants
        lower = list(self.lower)
        for stripe in self.stripes:
            lower[stripe.index] = max(lower[stripe.index], SIDE_POLY + stripe.length / 2)
        edges = list(self.fixed)
        bounds = [len(edges)]
        for component in self.components:
            edges += [(a.index, b.index, 0.0) for a, b in zip(component.stripes, component.stripes[1:])]
            bounds.append(len(edges))
        # a contact of a crossing net keeps the crossing spacing from the pads of other nets
        # on either side of it, so that the pads can still be reached past its li1
        beside_pads = []
        if self.schematic.half:
            edges += self._wall_edges()
            for element, left, right in beside(self, self.crossing_index):
                beside_pads.append((element.index, -1 if left is None else left, -1 if right is None else right,
                                    left is not None and self.components[left].net != element.net,
                                    right is not None and self.components[right].net != element.net))
        ends = [(c.stripes[0].index, c.stripes[-1].index) for c in self.components]
        # an inside pad sticks out past neither outer stripe
        inside_gap = [2 * channel.PAD_HALF - c.stripes[0].length / 2 - c.stripes[-1].length / 2
                      for c in self.components]
        contacts = [e.index for elements in self.rows.values() for e in elements if e.kind == "c"]
        self._constants = (np.array(lower, np.float64),
                           np.array([e[:2] for e in edges], np.int64).reshape(len(edges), 2),
                           np.array([e[2] for e in edges], np.float64),
                           np.array(bounds, np.int64),
                           np.array(ends, np.int64).reshape(len(ends), 2),
                           np.array(inside_gap, np.float64),
                           np.array([self.crossing_index[net] for net in self.crossing_nets], np.int64),
                           np.array(beside_pads, np.int64).reshape(len(beside_pads), 5),
                           np.array(contacts, np.int64),
                           SOLVE_RULES)
        return self._constants

    def place(self, x, extent, sites=None):
        """The placement centred in the fewest sites, or in the given number of sites."""
        sites = fitted_sites(extent, sites)
        width = kit.snap(sites * kit.SITE.width)
        shift = math.floor((width - extent) / 2 / kit.GRID + 1e-9) * kit.GRID
        x = [kit.snap(value + shift) for value in x]
        pads = []
        for component in self.components:
            option, number = component.pad
            if option == "inside":
                centre = (x[component.stripes[0].index] + x[component.stripes[-1].index]) / 2
                centre = math.floor(centre / kit.GRID + 1e-9) * kit.GRID
            else:
                centre = x[component.stripes[number].index] + PAD_OFFSETS[option]
            pads.append((component.net, kit.snap(centre)))
        ports = [(p, self.schematic.directions[p]) for p in self.schematic.ports
                 if p not in ("VPWR", "VGND", "VPB", "VNB")]
        crossings = [(net, x[index]) for net, index in sorted(self.crossing_index.items())]
        placement = Placement(self.schematic.name, sites, width, self.rows, self.components, x, pads,
                              ports=ports, crossings=crossings)
        placement.diffusion = {row: diffusion(row, self.rows[row], x) for row in ("p", "n")}
        return placement


def fitted_sites(extent, sites=None):
    return sites or math.ceil(extent / kit.SITE.width - 1e-9)


def pad_anchor(component, side):
    """(stripe variable, offset) bounding the pad's centre on one side; an inside pad is
    bounded by the component's outer stripes."""
    option, number = component.pad
    if option == "inside":
        stripe = component.stripes[-1] if side == "right" else component.stripes[0]
        return stripe.index, 0.0
    return component.stripes[number].index, PAD_OFFSETS[option]


def diffusion(row, elements, x):
    """Diffusion rectangles (x1, x2, width) of one row, a step wherever the width changes."""
    rects = []
    for number, element in enumerate(elements):
        if element.kind != "g":
            continue
        device = element.stripe.devices[row]
        centre = x[element.index]
        bounds = []
        for direction in (-1, 1):
            neighbour = elements[number + direction]
            beyond = elements[number + 2 * direction] if 0 <= number + 2 * direction < len(elements) else None
            if neighbour.kind == "c" and (beyond is None or beyond.kind != "g"):
                bounds.append(x[neighbour.index] + direction * DIFF_END)
                continue
            other = beyond.stripe.devices[row]
            other_x = x[beyond.index]
            if other.w == device.w:
                edge = x[neighbour.index] if neighbour.kind == "c" else (centre + other_x) / 2
            elif device.w < other.w:
                edge = centre + direction * (device.l / 2 + STEP_NARROW)
            else:
                edge = other_x - direction * (other.l / 2 + STEP_NARROW)
            bounds.append(kit.snap(edge))
        rects.append((min(bounds), max(bounds), device.w))
    return rects


def candidates(schematic, pairs, limit, workers=1, sites=None):
    """Solved placements with the fewest sites, best first, at most limit of them (all when
    limit is None).

    For every ordering and every place of the li1 crossings among the pads,
    pads are chosen by a beam search, component by component, keeping the
    narrowest few assignments. Orderings are spread over worker processes.
    With sites given, only placements that fit are kept, each centred in
    exactly that many sites (the halves of a double-height cell share a width).
    """
    return Solved(schematic, pairs, workers).candidates(limit, sites)


class Solved:
    """Every solved state of every ordering of a schematic, from which the candidates of any
    width are drawn without solving again: a double-height cell asks for its least width
    and then for placements in one or more given widths."""

    def __init__(self, schematic, pairs, workers=1):
        self.schematic = schematic
        tasks = [(schematic, ptrail, ntrail, order)
                 for ptrail, ntrail in pairs for order in band_orders(ptrail, ntrail)]
        if len(tasks) > ORDER_LIMIT:
            tasks = fewest_components(tasks)
        if workers > 1:
            # compiled before the fork, so that no worker compiles or loads it again
            relax.warm()
            with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
                results = list(pool.map(_solve_order, tasks, chunksize=1))
        else:
            results = [_solve_order(task) for task in tasks]
        self.tasks = list(zip(tasks, results))

    def candidates(self, limit, sites=None):
        """As candidates(): the placements in the order of the states that the search solved.
        The states are ranked first and only those kept are placed."""
        ranked = []
        for number, (task, (records, _)) in enumerate(self.tasks):
            components = len(make_stripes(task[3])[2])
            for record in records:
                _, _, x, extent = record
                if sites is not None and extent > sites * kit.SITE.width + 1e-9:
                    continue
                ranked.append(((fitted_sites(extent, sites), components, round(sum(x), 4)), number, record))
        if not ranked:
            fit = f" in {sites} sites" if sites else ""
            raise PlaceError(f"{self.schematic.name}: no placement satisfies the spacing rules{fit}")
        ranked.sort(key=lambda item: item[0])
        kept = ranked[:limit]

        # one problem per ordering, whose components its placements share
        by_task = {}
        for position, (_, number, record) in enumerate(kept):
            by_task.setdefault(number, []).append((position, record))
        placements = [None] * len(kept)
        for number, entries in by_task.items():
            task, (_, final) = self.tasks[number]
            placed = _placed(task, [record for _, record in entries], final, sites)
            for (position, _), placement in zip(entries, placed):
                placements[position] = placement
        return placements


# past this many stripe orders, each pair keeps only those with the fewest poly components
ORDER_LIMIT = 60


def fewest_components(tasks):
    counts = [len(make_stripes(task[3])[2]) for task in tasks]
    least = {}
    for task, count in zip(tasks, counts):
        key = id(task[1]), id(task[2])
        least[key] = min(least.get(key, count), count)
    return [task for task, count in zip(tasks, counts) if count == least[(id(task[1]), id(task[2]))]]


def _solve_order(task):
    """The solved states of one ordering, each as (crossings, pads, x, extent), and the state
    that the search leaves its components in."""
    schematic, ptrail, ntrail, order = task
    records = []
    problem = Problem(schematic, ptrail, ntrail, order)
    sides = contact_order(problem)
    last = None
    for spots in itertools.product(*crossing_spots(problem)):
        problem.crossings = dict(zip(problem.crossing_nets, spots))
        if not planar(problem.crossings, sides):
            continue
        beam, tried = pad_beam(problem)
        if tried is not None:
            last = tried
        if not beam:
            continue
        x, extent, feasible = problem.solve_options(beam)
        for number, assignment in enumerate(beam):
            last = assignment
            if feasible[number]:
                records.append((dict(problem.crossings), problem.pads(assignment), x[number], extent[number]))
    if last is not None:
        for component, pad in zip(problem.components, problem.pads(last)):
            component.pad = pad
    return records, [component.pad for component in problem.components]


def _placed(task, records, final, sites):
    """The placement of each solved state, in sites (the fewest when None).

    The placements of one ordering share its components, which are left with the pads of
    the search's last state, as the search itself leaves them."""
    schematic, ptrail, ntrail, order = task
    found = []
    problem = Problem(schematic, ptrail, ntrail, order)
    for crossings, pads, x, extent in records:
        problem.crossings = crossings
        for component, pad in zip(problem.components, pads):
            component.pad = pad
        found.append(problem.place(x, extent, sites))
    for component, pad in zip(problem.components, final):
        component.pad = pad
    return found


# every place of every crossing is tried up to this many combinations
SPOT_LIMIT = 100


def crossing_spots(problem):
    """The places along the contact row (number of components before it) where each crossing
    net may cross. Beyond SPOT_LIMIT combinations a net crosses only next to one of its own
    contacts, which keeps a row of many crossings, such as a transmission-gate level,
    within reach."""
    everywhere = range(len(problem.components) + 1)
    if len(everywhere) ** len(problem.crossing_nets) <= SPOT_LIMIT:
        return [everywhere] * len(problem.crossing_nets)
    near = {net: set() for net in problem.crossing_nets}
    for element, left, right in beside(problem, near):
        left = -1 if left is None else left
        right = len(problem.components) if right is None else right
        if left == right:
            near[element.net].update((left, left + 1))
        else:
            near[element.net].update(range(left + 1, right + 1))
    return [sorted(near[net]) for net in problem.crossing_nets]


def beside(problem, nets):
    """(contact, component of the gate left of it, component of the gate right of it) for
    every contact of the given nets; None where no gate stands on that side."""
    component_of = {id(stripe): number for number, c in enumerate(problem.components) for stripe in c.stripes}
    for elements in problem.rows.values():
        gates = [(k, component_of[id(e.stripe)]) for k, e in enumerate(elements) if e.kind == "g"]
        for k, element in enumerate(elements):
            if element.kind == "c" and element.net in nets:
                yield (element, max((c for j, c in gates if j < k), default=None),
                       min((c for j, c in gates if j > k), default=None))


def contact_order(problem):
    """For each crossing net, the element positions of its contacts in each row."""
    found = {net: {"p": [], "n": []} for net in problem.crossing_nets}
    for row, elements in problem.rows.items():
        for k, element in enumerate(elements):
            if element.kind == "c" and element.net in found:
                found[element.net][row].append(k)
    return found


def planar(crossings, sides):
    """False when two nets whose contacts stand in one order in both rows cross the contact
    row in the other order, so that their li1 would have to cross. Nets at one place cross
    in name order."""
    nets = sorted(crossings)
    for index, a in enumerate(nets):
        for b in nets[index + 1:]:
            before = all(max(sides[a][row]) < min(sides[b][row]) for row in ("p", "n"))
            after = all(max(sides[b][row]) < min(sides[a][row]) for row in ("p", "n"))
            if before and crossings[a] > crossings[b]:
                return False
            if after and crossings[a] <= crossings[b]:
                return False
    return True


def pad_beam(problem):
    """Pad assignments (option numbers) of the narrowest solves, found component by component,
    and the last assignment tried, or None."""
    start = [choices.index(("centre", 0) if len(c.stripes) == 1 else ("inside", None))
             for c, choices in zip(problem.components, problem.options)]
    beam, tried = [start], None
    for position, choices in enumerate(problem.options):
        trials = [assignment[:position] + [number] + assignment[position + 1:]
                  for assignment in beam for number in range(len(choices))]
        if not trials:
            break
        x, extent, feasible = problem.solve_options(trials)
        scored = [(round(extent[k], 4), sum(x[k]), trial) for k, trial in enumerate(trials) if feasible[k]]
        scored.sort(key=lambda item: (item[0], item[1]))
        beam = [item[2] for item in scored[:BEAM]]
        tried = trials[-1]
    return beam, tried


BEAM = 4
