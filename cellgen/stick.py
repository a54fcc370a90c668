"""Stick step: schematic to placed columns and routed tracks (cells/sticks/CELL.stick).

Each row's devices are ordered along an Euler path of its diffusion (a search
over the orderings with the fewest breaks), the two rows are paired into
columns, placed on the row template and routed on a small grid of li1 and met1
nodes (networkx). The stick file holds every coordinate the drawing step needs.
"""

import argparse
import itertools
import math
import pathlib
import sys

import networkx as nx

from attest_rows import kit
from . import spice

POWER, GROUND = "VPWR", "VGND"
RAILS = {"p": POWER, "n": GROUND}

# channel template: N diffusion sits on VGND, P diffusion under VPWR
N_DIFF_BOTTOM = 0.235        # poly endcaps keep poly spacing to the mirrored row below
P_DIFF_TOP = 2.485
GATE_TO_CONTACT = 0.345       # li1 strap beside a gate pad keeps li1 spacing
GATE_TO_RAIL = 0.24           # a rail contact's li1 never enters the channel; the gates on
                              # either side still keep their poly pads apart on one row
GATE_TO_GATE = 0.48           # across an uncontacted node, poly pads at one y keep poly spacing
GATE_TO_SPLIT = 0.51          # the same beside a split gate, whose pads are wider than tall
BREAK = 0.52                  # two contacts across a diffusion break
END = 0.125 + kit.ROW["diff.side_space"]  # contact centre to cell side
ROW_PITCH = 0.48              # split poly pads, one above the other
LI1_REACH = 0.34              # li1 nodes of two nets on one level
SPLIT_LI1_REACH = 0.42        # li1 of another net keeps this far from a split pad's centre
PAD_REACH = 0.48              # two poly pads on one row
SPLIT_PAD_REACH = 0.51        # the same when either pad belongs to a split gate
MET1_REACH = 0.37             # met1 nodes of two nets on one level (0.23 pad and 0.14 space)
PDIFF_TO_POLY_LICON = 0.235   # licon.9 with psdm.5a
N_LEVEL = 0.50                # routing over the contacts; a met1 via here clears the VGND rail by 0.145
P_LEVEL = 2.10                # and here the VPWR rail by 0.265

LEVELS = ("n", "nrow", "prow", "p")
ROUTE_TRIES = 24
ROUTE_ORDERS = 24


class StickError(ValueError):
    pass


# pairing and ordering

TRAIL_LIMIT = 20000


def _trails(devices):
    """Every ordering of one row's devices, each device turned either way, with the fewest breaks.

    Returns (breaks, list of trails); a trail is a tuple of (device, left net, right net).
    """
    devices = sorted(devices, key=_device_key)
    count = len(devices)
    best = {"breaks": math.inf, "trails": []}

    def search(trail, used, breaks):
        if breaks > best["breaks"]:
            return
        if len(trail) == count:
            if breaks < best["breaks"]:
                best.update(breaks=breaks, trails=[])
            if len(best["trails"]) >= TRAIL_LIMIT:
                raise StickError(f"more than {TRAIL_LIMIT} orderings of one row")
            best["trails"].append(tuple(trail))
            return
        options = []
        for index, device in enumerate(devices):
            if index in used:
                continue
            ends = {(device.source, device.drain), (device.drain, device.source)}
            for left, right in sorted(ends):
                step = 1 if trail and trail[-1][2] != left else 0
                options.append((step, index, left, right))
        options.sort(key=lambda o: o[0])
        for step, index, left, right in options:
            trail.append((devices[index], left, right))
            used.add(index)
            search(trail, used, breaks + step)
            trail.pop()
            used.discard(index)

    search([], set(), 0)
    return best["breaks"], best["trails"]


def order_columns(devices):
    """Pair P and N devices into columns along Euler paths of both rows.

    The fewest diffusion breaks come first, then the fewest columns whose P and N
    gates differ (each needs two poly contacts), then the smallest canonical key,
    so the result does not depend on the order of devices in the schematic.
    Returns (orders, breaks): every pairing in that order of preference, each a
    list of columns ((p, left, right), (n, left, right)).
    """
    ps = [d for d in devices if d.kind == "p"]
    ns = [d for d in devices if d.kind == "n"]
    if len(ps) != len(ns):
        raise StickError(f"{len(ps)} P and {len(ns)} N devices: rows of unequal length are not drawn yet")
    pbreaks, ptrails = _trails(ps)
    nbreaks, ntrails = _trails(ns)

    def gate_key(item):
        return (item[0].gate, item[1], item[2])

    candidates = []
    for ptrail in ptrails:
        for ntrail in ntrails:
            splits = sum(1 for p, n in zip(ptrail, ntrail) if p[0].gate != n[0].gate)
            key = tuple((gate_key(p), gate_key(n)) for p, n in zip(ptrail, ntrail))
            candidates.append(((splits, key), list(zip(ptrail, ntrail))))
    candidates.sort(key=lambda c: c[0])
    return [c[1] for c in candidates], pbreaks + nbreaks


def _device_key(device):
    return (device.gate, *sorted((device.drain, device.source)), device.w, device.l)


def _joins(left, right):
    """0 when the two diffusions merge, 1 for a break."""
    if left is None and right[0] is None:
        return 0
    if left is None or right[0] is None:
        return 1
    return 0 if left == right[0] else 1


# placement

class Placement:
    def __init__(self, schematic, order):
        self.schematic = schematic
        self.gates = []       # (x, p_net or None, n_net or None)
        self.slots = []       # (x, p_net or None, n_net or None, p_contact, n_contact)
        self._place(order)

    def _place(self, order):
        devices = self.schematic.devices
        ports = set(self.schematic.ports)
        uses = {}
        for d in devices:
            for net in (d.drain, d.source):
                uses.setdefault((d.kind, net), 0)
                uses[(d.kind, net)] += 1

        def needs_contact(kind, net):
            if net is None:
                return False
            if net in RAILS.values() or net in ports:
                return True
            other = "n" if kind == "p" else "p"
            if (other, net) in uses or any(d.gate == net for d in devices):
                return True
            return uses[(kind, net)] != 2

        previous = None
        items = []
        for (p, pl, pr), (n, nl, nr) in order:
            pnets, nnets = (pl, pr), (nl, nr)
            left = (pnets[0], nnets[0])
            if previous is None:
                items.append(("slot", left))
            else:
                same = _joins(previous[0], (left[0],)) == 0 and _joins(previous[1], (left[1],)) == 0
                if same:
                    items.append(("slot", left))
                else:
                    items.append(("slot", previous))
                    items.append(("break", None))
                    items.append(("slot", left))
            items.append(("gate", (p.gate if p else None, n.gate if n else None)))
            previous = (pnets[1], nnets[1])
        items.append(("slot", previous))

        # uncontacted slots between two gates vanish, and the gates close up
        def rail_only(pnet, nnet, pc, nc):
            return (pc or nc) and (not pc or pnet == POWER) and (not nc or nnet == GROUND)

        def split(gate):
            return gate is not None and gate[0] != gate[1]

        def gate_beside(index, direction):
            """The (p net, n net) of the gate next to item index, or None."""
            index += direction
            return items[index][1] if 0 <= index < len(items) and items[index][0] == "gate" else None

        x = 0.0
        last = None
        contact_step = GATE_TO_CONTACT  # from the last contact to the next gate
        for index, (kind, data) in enumerate(items):
            if kind == "break":
                x += BREAK
            elif kind == "gate":
                if last == "slot":
                    x += contact_step
                elif last == "open":
                    x += GATE_TO_SPLIT if split(data) or split(gate_beside(index, -2)) else GATE_TO_GATE
                self.gates.append([x, *data])
            else:
                pnet, nnet = data
                pc, nc = needs_contact("p", pnet), needs_contact("n", nnet)
                inner = gate_beside(index, -1) is not None and gate_beside(index, 1) is not None
                if inner and not (pc or nc):
                    last = "open"
                    continue
                contact_step = GATE_TO_CONTACT
                if rail_only(pnet, nnet, pc, nc):
                    near_split = split(gate_beside(index, -1)) or split(gate_beside(index, 1))
                    contact_step = SPLIT_PAD_REACH / 2 if near_split else GATE_TO_RAIL
                if last == "gate":
                    x += contact_step
                self.slots.append([x, pnet, nnet, pc, nc])
            last = kind

        span = self.slots[-1][0] - self.slots[0][0]
        site = kit.SITE.width
        self.sites = math.ceil((span + 2 * END) / site - 1e-9)
        self.width = kit.snap(self.sites * site)
        shift = kit.snap((self.width - span) / 2)
        for item in self.slots + self.gates:
            item[0] = kit.snap(item[0] + shift)

        # rows of the channel
        wn = {d.w for d in devices if d.kind == "n"}
        wp = {d.w for d in devices if d.kind == "p"}
        if len(wn) > 1 or len(wp) > 1:
            raise StickError(f"{self.schematic.name}: one width per row is drawn, got n {sorted(wn)} p {sorted(wp)}")
        self.wn = wn.pop() if wn else 0.42
        self.wp = wp.pop() if wp else 0.42
        r = kit.RULES
        n_top = N_DIFF_BOTTOM + self.wn
        p_bottom = P_DIFF_TOP - self.wp
        nrow = n_top + r["licon.poly_diff_space"] + r["licon.size"] / 2
        prow = nrow + ROW_PITCH
        if prow + r["licon.size"] / 2 + PDIFF_TO_POLY_LICON > p_bottom + 1e-9:
            raise StickError(f"{self.schematic.name}: wn {self.wn} + wp {self.wp} leave no room for two rows of poly contacts")
        if p_bottom < kit.ROW["nwell.y"][0] + kit.RULES["nwell.pdiff_enc"] - 1e-9:
            raise StickError(f"{self.schematic.name}: P diffusion leaves the nwell")
        self.diff = {"n": (N_DIFF_BOTTOM, kit.snap(n_top)), "p": (kit.snap(p_bottom), P_DIFF_TOP)}
        self.levels = {"n": N_LEVEL, "nrow": kit.snap(nrow), "prow": kit.snap(prow), "p": P_LEVEL}


# routing

class Router:
    """Grid router: li1 on the channel rows and contact columns, met1 anywhere on the levels."""

    def __init__(self, placement):
        self.pl = placement
        self.xs = sorted([s[0] for s in placement.slots] + [g[0] for g in placement.gates])
        self.slot_x = {s[0] for s in placement.slots}
        self.owner = {}        # node -> net
        self.terminals = {}    # net -> list of sets of nodes
        self.fixed = {}        # node -> net, pre-assigned
        self.split = set()     # li1 nodes of split poly contacts
        self.gate_nets = {x: (pnet, nnet) for x, pnet, nnet in placement.gates}
        self.ports = [p for p in placement.schematic.ports
                      if placement.schematic.directions[p] != "B" and p not in (POWER, GROUND)]

        for x, pnet, nnet, pc, nc in placement.slots:
            for side, net, contacted in (("p", pnet, pc), ("n", nnet, nc)):
                if not contacted:
                    continue
                node = ("li1", x, side)
                self.fixed[node] = net
                if net != RAILS[side]:
                    if net in RAILS.values():
                        raise StickError(f"{placement.schematic.name}: {net} on the {side} row is not drawn")
                    self.terminals.setdefault(net, []).append({node})

        for x, pnet, nnet in placement.gates:
            if pnet == nnet:
                self.terminals.setdefault(pnet, []).append({("li1", x, "nrow"), ("li1", x, "prow")})
            else:
                for row, net in (("prow", pnet), ("nrow", nnet)):
                    if net is None:
                        continue
                    node = ("li1", x, row)
                    self.fixed[node] = net
                    self.split.add(node)
                    self.terminals.setdefault(net, []).append({node})
        self.owner.update(self.fixed)

    def graph(self):
        g = nx.Graph()
        xs = self.xs
        levels = self.pl.levels
        for x in xs:
            rows = ["nrow", "prow"] + (["n", "p"] if x in self.slot_x else [])
            for row in rows:
                g.add_node(("li1", x, row))
            for a, b in (("n", "nrow"), ("nrow", "prow"), ("prow", "p")):
                if g.has_node(("li1", x, a)) and g.has_node(("li1", x, b)):
                    g.add_edge(("li1", x, a), ("li1", x, b), weight=levels[b] - levels[a])
            for level in LEVELS:
                g.add_node(("met1", x, level))
                if g.has_node(("li1", x, level)):
                    g.add_edge(("li1", x, level), ("met1", x, level), weight=1.0)
            for a, b in zip(LEVELS, LEVELS[1:]):
                g.add_edge(("met1", x, a), ("met1", x, b), weight=2 * (levels[b] - levels[a]))
        for x1, x2 in zip(xs, xs[1:]):
            for row in ("nrow", "prow"):
                g.add_edge(("li1", x1, row), ("li1", x2, row), weight=x2 - x1)
            for level in LEVELS:
                g.add_edge(("met1", x1, level), ("met1", x2, level), weight=2 * (x2 - x1))
        return g

    def blocked(self, node, net):
        owner = self.owner.get(node)
        if owner is not None and owner != net:
            return True
        layer, x, level = node
        index = self.xs.index(x)
        neighbours = [self.xs[j] for j in (index - 2, index - 1, index + 1, index + 2) if 0 <= j < len(self.xs)]
        if layer == "li1":
            for other_x in neighbours:
                other = ("li1", other_x, level)
                holder = self.owner.get(other)
                if holder is None or holder == net:
                    continue
                reach = SPLIT_LI1_REACH if (other in self.split or node in self.split) else LI1_REACH
                if abs(other_x - x) < reach - 1e-9:
                    return True
            if self._pad_net(x, level) == net:
                for other_x in neighbours:
                    other_net = self._pad_net(other_x, level)
                    if other_net is None or self.owner.get(("li1", other_x, level)) != other_net:
                        continue
                    split = self.gate_nets[x][0] != self.gate_nets[x][1] or \
                        self.gate_nets[other_x][0] != self.gate_nets[other_x][1]
                    if abs(other_x - x) < (SPLIT_PAD_REACH if split else PAD_REACH) - 1e-9:
                        return True
        if layer == "met1":
            for other_x in neighbours:
                if abs(other_x - x) >= MET1_REACH - 1e-9:
                    continue
                other = self.owner.get(("met1", other_x, level))
                if other is not None and other != net:
                    return True
        return False

    def _pad_net(self, x, level):
        """The net whose li1 on this node makes a poly pad, or None."""
        if x not in self.gate_nets or level not in ("nrow", "prow"):
            return None
        pnet, nnet = self.gate_nets[x]
        return nnet if level == "nrow" else pnet

    def pin_spots(self, net):
        """li1 nodes of a net where a met1 via can land clear of other met1."""
        nodes = {n for path in self.paths.get(net, []) for n in path if n[0] == "li1"}
        return sorted((n for n in nodes if not self.blocked(("met1", n[1], n[2]), net)),
                      key=lambda n: (abs(LEVELS.index(n[2]) - 1.5), LEVELS.index(n[2]), n[1]))

    def route(self):
        """The routing with the least met1, then the shortest wire, over net orders and pad rows."""
        nets = sorted(self.terminals, key=lambda n: (-len(self.terminals[n]), n))
        multi = [n for n in nets if len(self.terminals[n]) > 1]
        single = [n for n in nets if len(self.terminals[n]) == 1]
        choices = [sorted(self.terminals[n][0], key=lambda node: LEVELS.index(node[2])) for n in single]
        base = dict(self.owner)
        self._graph = self.graph()
        best = None
        for claims in itertools.product(*choices):
            for attempt in itertools.islice(itertools.permutations(multi), ROUTE_ORDERS):
                self.owner = dict(base)
                self.paths = {}
                if not all(self._claim(net, node) for net, node in zip(single, claims)):
                    break
                if all(self._route_net(net) for net in attempt) and \
                        all(self.pin_spots(port) for port in self.ports):
                    score = route_score(self.paths)
                    if best is None or score < best[0]:
                        best = (score, self.paths)
        if best is None:
            raise StickError(f"{self.pl.schematic.name}: no routing found for {', '.join(multi + single)}"
                             " that leaves every pin a met1 via")
        self.paths = best[1]
        self.owner = {n: net for net, paths in self.paths.items() for path in paths for n in path}
        self.owner.update(self.fixed)
        return self.paths

    def _claim(self, net, node):
        """Take a lone pad, and keep the met1 above it free for the pin's via."""
        via = ("met1", node[1], node[2])
        if self.blocked(node, net) or self.blocked(via, net):
            return False
        self.owner[node] = net
        self.owner[via] = net
        self.paths[net] = [[node]]
        return True

    def _route_net(self, net):
        g = self._graph
        groups = [set(group) for group in self.terminals[net]]
        tree = set()
        sources = groups[0]
        pending = groups[1:]
        paths = []
        while pending:
            sub = g.subgraph(n for n in g.nodes if not self.blocked(n, net))
            starts = sorted(n for n in (tree or sources) if n in sub)
            best = None
            for group in pending:
                for target in sorted(group):
                    if target not in sub or not starts:
                        continue
                    try:
                        length, path = nx.multi_source_dijkstra(sub, starts, target)
                    except nx.NetworkXNoPath:
                        continue
                    if best is None or (length, path) < (best[0], best[1]):
                        best = (length, path, group)
            if best is None:
                return False
            _, path, group = best
            paths.append(path)
            tree.update(path)
            pending.remove(group)
            for node in path:
                self.owner[node] = net
        self.paths[net] = paths
        return True


def route_score(paths):
    met1 = vias = length = 0
    for net in paths:
        for path in paths[net]:
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    vias += 1
                elif a[0] == "met1":
                    met1 += 1
                else:
                    length += abs(a[1] - b[1]) + abs(LEVELS.index(a[2]) - LEVELS.index(b[2])) * 0.5
    return (met1, vias, round(length, 3))


# stick file

def build(schematic):
    orders, breaks = order_columns(schematic.devices)
    best = None
    failures = []
    for order in orders[:ROUTE_TRIES]:
        placement = Placement(schematic, order)
        try:
            router = Router(placement)
            paths = router.route()
        except StickError as error:
            failures.append(str(error))
            continue
        score = (placement.sites, route_score(paths))
        if best is None or score < best[0]:
            best = (score, placement, order, router)
    if best is None:
        raise StickError(f"{schematic.name}: none of {min(len(orders), ROUTE_TRIES)} column orders routes; first: {failures[0]}")
    _, placement, order, router = best
    return placement, order, breaks, router


def _fmt(value):
    return f"{value:.3f}"


def write(schematic, source, out):
    placement, order, breaks, router = build(schematic)
    paths = router.paths
    pl = placement
    lines = [f"# {schematic.name}: written by cellgen.stick from {source}, do not edit",
             f"cell {schematic.name} sites {pl.sites} width {_fmt(pl.width)} height {_fmt(kit.SITE.height)}",
             "ports " + " ".join(f"{p}:{schematic.directions[p]}" for p in schematic.ports),
             f"diff n {_fmt(pl.diff['n'][0])} {_fmt(pl.diff['n'][1])} w {pl.wn:g}",
             f"diff p {_fmt(pl.diff['p'][0])} {_fmt(pl.diff['p'][1])} w {pl.wp:g}",
             "levels " + " ".join(f"{k} {_fmt(v)}" for k, v in pl.levels.items()),
             f"breaks {breaks}",
             ""]

    # diffusion rows as the architecture's sketch shows them
    for side in "pn":
        words = [side]
        for column in order:
            device, *nets = column[0 if side == "p" else 1]
            left = nets[0] or "-"
            if len(words) == 1 or words[-1] != left:
                if len(words) > 1:
                    words.append("|")
                words.append(left)
            words.append(f"[{device.gate}]" if device else "[-]")
            words.append(nets[1] or "-")
        lines.append("  ".join(words))
    lines.append("")

    for x, pnet, nnet, pc, nc in pl.slots:
        lines.append(f"slot {_fmt(x)} p {pnet if pc else '-'} n {nnet if nc else '-'}")
    for x, pnet, nnet in pl.gates:
        lines.append(f"gate {_fmt(x)} p {pnet or '-'} n {nnet or '-'}")
    lines.append("")

    for net in sorted(paths):
        for path in paths[net]:
            nodes = " ".join(f"{layer}:{_fmt(x)}:{level}" for layer, x, level in path)
            lines.append(f"path {net} {nodes}")
    pins = []
    for port in schematic.ports:
        if port in (POWER, GROUND) or schematic.directions[port] == "B":
            continue
        spots = router.pin_spots(port)
        if not spots:
            raise StickError(f"{schematic.name}: port {port} has no li1 where a met1 via can land")
        layer, x, level = spots[0]
        pins.append(f"pin {port} {_fmt(x)}:{level}")
    lines += sorted(pins)
    out.write("\n".join(lines) + "\n")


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
