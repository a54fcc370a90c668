"""Delay, slew and energy tables of a combinational or three-state arc, every side state at once."""

import dataclasses
import pathlib

from char import deck
from char.logic import side_states, timing_sense
from char.session import Session
from simsetup import read_values

# the end of each window must lie this close to the rail, or the window is doubled
SETTLED = 0.01
WIDENINGS = 3
# arcs with more side states than this are screened at five grid points first, and
# the grid is run on the fewest side states that come within NEAR_SHARE (or
# NEAR_FLOOR) of the slowest one at every screened point
SCREEN_ABOVE = 2
NEAR_SHARE = 0.005
NEAR_FLOOR = 0.2e-12
# settling estimates: a margin on the last point's settling time, and a load (pF) that stands for the
# cell's own capacitance when that time is scaled to the next load
SETTLE_MARGIN = 1.3
INTRINSIC = 0.005
# energy is taken over the window and a tail after it, with the leakage read at the tail's end: inner nodes
# (the unselected paths of a mux) still draw current when the output has settled. The current above that
# leakage halfway through the tail, over the tail's second half, must be at most QUIET of the charge that the
# supply gave (or QUIET_FLOOR), or the window and the tail are widened. A node that creeps to its rail through
# a weak device draws a current that falls about as 1/t: at_mux2i_1's rising Y at ss gains 3 to 5% of the
# edge's charge for each doubling of the tail, about 2% in the second half of a 1 ns tail, so the bound is 5%.
TAIL = 1e-9
QUIET = 0.05
QUIET_FLOOR = 1e-18


class ArcError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Copy:
    """One instance of the cell in the deck: the arc's pin switches and the rest hold side."""
    tag: str
    side: dict
    start: int           # pin level before its first edge
    levels: tuple        # output level before, after the first edge and after the second; None where off
    enable: bool = False

    def output_edge(self, edge):
        before, after = self.levels[edge], self.levels[edge + 1]
        if before is None or after is None or before == after:
            return None
        return "rise" if after else "fall"


def window(slew, load, vdd, scale, need=None):
    """Time for one edge: the ramp and a settling time, which is need (from an earlier point) where
    given, or else grows with load and at low supply."""
    settle = 0.3e-9 + 15e-9 * load * (1.8 / vdd) ** 2 if need is None else max(0.3e-9, need)
    return scale * (slew / 0.6 + settle)


def copies(cell, pin):
    """Copies of the cell for an arc from pin, and the arc's timing type and sense."""
    function, disabled = cell.logic(), cell.disabled()
    found = []
    if disabled is not None and pin in disabled.pins:
        # an enable arc: the output starts at the other rail and is switched on at the first edge
        others = [name for name in cell.inputs if name != pin]
        from char.logic import states
        for side in states(others):
            off, on = dict(side, **{pin: 0}), dict(side, **{pin: 1})
            if disabled.value(off) and not disabled.value(on):
                start, level = 0, function.value(on)
            elif disabled.value(on) and not disabled.value(off):
                start, level = 1, function.value(off)
            else:
                continue
            found.append(Copy(f"c{len(found)}", side, start, (1 - level, level, None), enable=True))
        if not found:
            raise ArcError(f"{cell.name}: {pin} never enables {cell.output}")
        return found, "three_state_enable", "positive_unate" if found[0].start == 0 else "negative_unate"
    sides = side_states(function, pin, cell.inputs, disabled)
    for side, sense in sides:
        low = function.value(dict(side, **{pin: 0}))
        found.append(Copy(f"c{len(found)}", side, 0, (low, 1 - low, low)))
    return found, "combinational", timing_sense(sense for _, sense in sides)


def copy_lines(cell, ports, copy):
    """A copy of the cell on its own supply, with its other inputs held at their side levels."""
    nets = {port: f"{copy.tag}_{port.lower()}" for port in cell.inputs + (cell.output,)}
    nets.update(VPWR=f"{copy.tag}_vpwr", VPB=f"{copy.tag}_vpwr", VGND="0", VNB="0")
    lines = [deck.instance(copy.tag, cell.name, ports, nets), f"v{copy.tag}_vpwr {copy.tag}_vpwr 0 {{vdd}}"]
    lines += [f"v{copy.tag}_{name.lower()} {nets[name]} 0 {{{level}*vdd}}" for name, level in copy.side.items()]
    return nets, lines


def circuit(cell, ports, pin, copy_list, corner, netlist):
    params = {"slew": "100p", "load": "1f", "tfirst": "1n", "before": "0", "after": "1"}
    lines = [deck.header(f"{cell.name} arc from {pin}", corner, netlist, params)]
    for copy in copy_list:
        nets, copied = copy_lines(cell, ports, copy)
        lines += copied
        lines.append(f"v{copy.tag}_{pin.lower()} {nets[pin]} 0 pwl(0 {{before*vdd}} {{tfirst-slew/1.2}} {{before*vdd}} "
                     "{tfirst+slew/1.2} {after*vdd})")
        lines.append(f"c{copy.tag}_load {nets[cell.output]} 0 {{load}}")
        if copy.enable:
            lines.append(f".ic v({nets[cell.output]})={copy.levels[0] * corner.vdd:g}")
    lines += [".end", ""]
    return "\n".join(lines)


def statements(cell, pin, copy_list, times, vdd, run, edge, after):
    """Measurements of one edge's run; times holds its window start and end, and the 50% time, and the run
    goes on for a tail of after seconds beyond the window's end."""
    lines, names = [], []
    for copy in copy_list:
        source, output = f"v({copy.tag}_{pin.lower()})", f"v({copy.tag}_{cell.output.lower()})"
        for start, end, _ in times[edge:edge + 1]:
            out = copy.output_edge(edge)
            name = f"{copy.tag}_{edge}_{run}"
            stop, middle = end + after, end + after / 2
            lines.append(f"meas tran b{name} find {output} at={deck.seconds(start + 1e-12)}")
            lines.append(f"meas tran v{name} find {output} at={deck.seconds(end - 1e-12)}")
            lines.append(f"meas tran l{name} avg i(v{copy.tag}_vpwr) from={deck.seconds(stop - 0.1e-9)} "
                         f"to={deck.seconds(stop)}")
            lines.append(f"meas tran m{name} avg i(v{copy.tag}_vpwr) from={deck.seconds(middle - 0.1e-9)} "
                         f"to={deck.seconds(middle)}")
            names += [f"b{name}", f"v{name}", f"l{name}", f"m{name}"]
            if out is None:
                continue
            pin_edge = "rise" if (copy.start == 0) == (edge == 0) else "fall"
            window = f"td={deck.seconds(start)}"
            lower, upper = (0.2, 0.8) if out == "rise" else (0.8, 0.2)
            lines += [
                f"meas tran d{name} trig {source} val={vdd / 2:g} {window} {pin_edge}=1 "
                f"targ {output} val={vdd / 2:g} {window} {out}=1",
                f"meas tran s{name} trig {output} val={lower * vdd:g} {window} {out}=1 "
                f"targ {output} val={upper * vdd:g} {window} {out}=1",
                f"meas tran e{name} integ i(v{copy.tag}_vpwr) from={deck.seconds(start)} to={deck.seconds(stop)}",
            ]
            names += [f"d{name}", f"s{name}", f"e{name}"]
    return lines, names


@dataclasses.dataclass
class ArcTables:
    cell: str
    pin: str
    timing_type: str
    sense: str
    slews: tuple
    loads: tuple
    tables: dict        # (kind, edge) -> 2-D list; kind delay, slew or energy; edge rise or fall of the output
    trials: int = 0
    kept: list = None   # the side states simulated over the whole grid
    side_count: int = 0
    closest: float = None


def edge_times(slew, load, vdd, scale, edges, need=None):
    """Each edge runs on its own from the DC point, in the same window."""
    length = window(slew, load, vdd, scale, need)
    centre = 0.1e-9 + 2 * slew / 1.2
    return [(centre - slew / 1.2, centre - slew / 1.2 + length, centre)] * edges


def tail(scale):
    return TAIL * scale


def quiet(middle, last, charge, after):
    """The supply current halfway through a tail of after seconds, less the one at its end, moves at most QUIET
    of the edge's supply charge (or QUIET_FLOOR coulomb) over the tail's second half."""
    return abs(middle - last) * after / 2 <= max(QUIET * abs(charge), QUIET_FLOOR)


def settled(level, expected, vdd):
    return abs(level - expected * vdd) <= SETTLED * vdd


def measure_point(session, cell, pin, copy_list, corner, slew, load, run, need=None):
    """One grid point, widening the windows until every output settles and every copy's supply current is quiet
    in the tail."""
    vdd = corner.vdd
    edges = 1 if copy_list[0].enable else 2
    for widening in range(WIDENINGS + 1):
        times = edge_times(slew, load, vdd, 2 ** widening, edges, need)
        after = tail(2 ** widening)
        tag = f"{run}w{widening}"
        text, names = "", []
        start = copy_list[0].start
        for edge in range(edges):
            lines, edge_names = statements(cell, pin, copy_list, times, vdd, tag, edge, after)
            before = start if edge == 0 else 1 - start
            text += session.run("\n".join([
                f"alterparam slew={deck.seconds(slew)}", f"alterparam load={load:g}p",
                f"alterparam tfirst={deck.seconds(times[edge][2])}", f"alterparam before={before}",
                f"alterparam after={1 - before}", "reset", deck.transient(times[edge][1] + after), *lines,
                deck.echo(edge_names), "destroy all"]))
            names += edge_names
        where = f"{session.folder} slew {slew * 1e9:g} ns load {load:g} pF"
        levels = read_values(text, [name for name in names if name[0] in "bvlme"], where)
        late = [(copy, "its output did not settle") for copy in copy_list for edge in range(edges)
                if copy.levels[edge + 1] is not None
                and not settled(levels[f"v{copy.tag}_{edge}_{tag}"], copy.levels[edge + 1], vdd)]
        late += [(copy, "its supply current was not quiet in the tail") for copy in copy_list
                 for edge in range(edges) if copy.output_edge(edge) is not None
                 and not quiet(levels[f"m{copy.tag}_{edge}_{tag}"], levels[f"l{copy.tag}_{edge}_{tag}"],
                               levels[f"e{copy.tag}_{edge}_{tag}"], after)]
        if not late:
            return read_values(text, names, where), times, tag, after
    raise ArcError(f"{session.folder}: {cell.output} of {late[0][0].tag}: {late[0][1]} at slew {slew} ns, load "
                   f"{load} pF after {WIDENINGS} widenings")


def settling(figures):
    """Time from the input's start to the output within about 1% of its rail: the delay, half the
    input ramp (the delay counts from the input's 50%) and 3.5 output slews (20-80%)."""
    return max(figures[("delay", out)] + 3.5 * figures[("slew", out)] for out in ("rise", "fall")
               if ("delay", out) in figures)


def worst(samples):
    if not samples:
        raise ArcError("no sample to take the worst of")
    return max(samples)


def mean(samples):
    if not samples:
        raise ArcError("no sample to average")
    return sum(samples) / len(samples)


def point_figures(cell, copy_list, values, times, tag, vdd, load, after):
    """Worst delay and slew, and mean internal energy, for each output edge at one grid point.

    Energy is what the copy's supply gave in the edge's window and the tail of after seconds that follows it,
    less its leakage (read at the tail's end) over that time and, where the output rises, what the load took
    from the supply (C VDD dV, the full C VDD^2 once the output has settled)."""
    samples = {}
    for copy in copy_list:
        for edge, (start, end, _) in enumerate(times):
            out = copy.output_edge(edge)
            if out is None:
                continue
            name = f"{copy.tag}_{edge}_{tag}"
            supplied = -vdd * values[f"e{name}"]
            leakage = -vdd * values[f"l{name}"] * (end + after - start)
            charged = load * 1e-12 * vdd * (values[f"v{name}"] - values[f"b{name}"])
            energy = supplied - leakage - (charged if out == "rise" else 0)
            samples.setdefault(("delay", out), []).append(values[f"d{name}"])
            samples.setdefault(("slew", out), []).append(values[f"s{name}"])
            samples.setdefault(("energy", out), []).append(energy)
    figures = {}
    for (kind, out), found in samples.items():
        figures[(kind, out)] = mean(found) if kind == "energy" else worst(found)
    return figures


def slowest(copy_list, values_by_point, share=NEAR_SHARE, floor=NEAR_FLOOR):
    """The fewest copies that come within share (or floor seconds) of the greatest delay and slew of
    each output edge at every screened point, chosen greedily, and the largest shortfall that remains
    against the greatest, as a share of it."""
    needs = []
    for values, times, tag in values_by_point:
        for kind in ("d", "s"):
            for out in ("rise", "fall"):
                samples = {}
                for copy in copy_list:
                    for edge in range(len(times)):
                        if copy.output_edge(edge) == out:
                            samples[copy.tag] = values[f"{kind}{copy.tag}_{edge}_{tag}"]
                if samples:
                    needs.append(samples)
    kept, open_needs = [], list(range(len(needs)))
    while open_needs:
        def covered(tag):
            return [number for number in open_needs if tag in needs[number]
                    and needs[number][tag] >= max(needs[number].values()) - max(share * max(needs[number].values()), floor)]
        best = max((copy.tag for copy in copy_list), key=lambda tag: (len(covered(tag)), -int(tag[1:])))
        done = covered(best)
        if not done:
            raise ArcError("screening: no copy covers the remaining points")
        kept.append(best)
        open_needs = [number for number in open_needs if number not in done]
    shortfall = 0.0
    for samples in needs:
        greatest = max(samples.values())
        ours = max(samples[tag] for tag in kept if tag in samples)
        if greatest > 0:
            shortfall = max(shortfall, (greatest - ours) / greatest)
    return [copy for copy in copy_list if copy.tag in kept], shortfall


def energy_scale(cell, copy_list, kept, point, vdd, load):
    """For each output edge, the mean energy of every side state over that of the kept ones,
    at one screened point: energy is the mean over side states, not the worst."""
    values, times, tag, after = point
    every = point_figures(cell, copy_list, values, times, tag, vdd, load, after)
    some = point_figures(cell, kept, values, times, tag, vdd, load, after)
    scale = {}
    for out in ("rise", "fall"):
        if ("energy", out) in every:
            whole, part = every[("energy", out)], some[("energy", out)]
            scale[out] = whole / part if part != 0 else 1.0
    return scale


def screen(cell, pin, ports, corner, netlist, folder, copy_list):
    """Every side state at the grid's corners and middle, keeping the slowest ones for the whole grid."""
    slews, loads = cell.slews(pin), cell.loads
    middle = len(slews) // 2, len(loads) // 2
    points = [(0, 0), (0, len(loads) - 1), (len(slews) - 1, 0), (len(slews) - 1, len(loads) - 1), middle]
    found = []
    with Session(folder, circuit(cell, ports, pin, copy_list, corner, netlist)) as session:
        for number, (row, column) in enumerate(points):
            found.append(measure_point(session, cell, pin, copy_list, corner, slews[row] * 1e-9, loads[column],
                                       f"p{number}"))
    kept, closest = slowest(copy_list, [point[:3] for point in found])
    return kept, closest, energy_scale(cell, copy_list, kept, found[-1], corner.vdd, loads[middle[1]])


def characterise(cell, pin, ports, corner, netlist, folder, screen_above=SCREEN_ABOVE):
    copy_list, timing_type, sense = copies(cell, pin)
    slews, loads = cell.slews(pin), cell.loads
    side_count, closest, scale = len(copy_list), None, {}
    folder = pathlib.Path(folder)
    if len(copy_list) > screen_above:
        copy_list, closest, scale = screen(cell, pin, ports, corner, netlist, folder / "screen", copy_list)
    tables = {}
    with Session(folder / "grid", circuit(cell, ports, pin, copy_list, corner, netlist)) as session:
        run = 0
        for row, slew in enumerate(slews):
            need = None
            for column, load in enumerate(loads):
                run += 1
                if column:
                    # the time the last point took to settle, grown with the load
                    need = SETTLE_MARGIN * settling(figures) * (load + INTRINSIC) / (loads[column - 1] + INTRINSIC)
                values, times, tag, after = measure_point(session, cell, pin, copy_list, corner, slew * 1e-9,
                                                          load, f"r{run}", need)
                figures = point_figures(cell, copy_list, values, times, tag, corner.vdd, load, after)
                for key, figure in figures.items():
                    if key[0] == "energy":
                        figure *= scale.get(key[1], 1.0)
                    tables.setdefault(key, [[None] * len(loads) for _ in slews])[row][column] = figure
    expected = {(kind, out) for kind in ("delay", "slew", "energy") for out in ("rise", "fall")}
    if set(tables) != expected:
        missing = ", ".join(f"{kind} {out}" for kind, out in sorted(expected - set(tables)))
        raise ArcError(f"{cell.name} {pin}: no {missing}")
    return ArcTables(cell.name, pin, timing_type, sense, slews, loads, tables, run,
                     [copy.side for copy in copy_list], side_count, closest)


# three-state disable: the output is held at VDD/2 by a source, and the arc ends
# when the current that the cell drives into it has fallen to RELEASED of its value
RELEASED = 0.1


def disable_copies(cell, pin):
    function, disabled = cell.logic(), cell.disabled()
    others = [name for name in cell.inputs if name != pin]
    from char.logic import states
    found = []
    for side in states(others):
        for start in (0, 1):
            before, after = dict(side, **{pin: start}), dict(side, **{pin: 1 - start})
            if not disabled.value(before) and disabled.value(after):
                level = function.value(before)
                found.append(Copy(f"c{len(found)}", side, start, (level, None, None)))
    if not found:
        raise ArcError(f"{cell.name}: {pin} never disables {cell.output}")
    return found


def disable_circuit(cell, ports, pin, copy_list, corner, netlist):
    params = {"slew": "100p", "tfirst": "1n"}
    lines = [deck.header(f"{cell.name} disable from {pin}", corner, netlist, params)]
    for copy in copy_list:
        nets, copied = copy_lines(cell, ports, copy)
        lines += copied
        lines.append(f"v{copy.tag}_{pin.lower()} {nets[pin]} 0 pwl(0 {{{copy.start}*vdd}} {{tfirst-slew/1.2}} "
                     f"{{{copy.start}*vdd}} {{tfirst+slew/1.2}} {{{1 - copy.start}*vdd}})")
        lines.append(f"v{copy.tag}_hold {nets[cell.output]} 0 {{vdd/2}}")
    lines += [".end", ""]
    return "\n".join(lines)


def released(session, copy_list, pin, vdd, slew, run):
    """Each copy's drive current at DC, then the time from pin at 50% until it falls to RELEASED of that."""
    text = session.run("\n".join(["reset", "op", *(f"let i{copy.tag}_{run} = i(v{copy.tag}_hold)" for copy in copy_list),
                                  deck.echo([f"i{copy.tag}_{run}" for copy in copy_list]), "destroy all"]))
    currents = read_values(text, [f"i{copy.tag}_{run}" for copy in copy_list], f"{session.folder} DC point")
    centre = 0.1e-9 + 2 * slew / 1.2
    stop = centre + slew / 1.2 + 1e-9
    lines, names = [], []
    for copy in copy_list:
        current = currents[f"i{copy.tag}_{run}"]
        if abs(current) < 1e-9:
            raise ArcError(f"{session.folder}: {copy.tag} drives only {current:.3g} A into VDD/2 while enabled")
        edge = "rise" if copy.start == 0 else "fall"
        name = f"r{copy.tag}_{run}"
        lines.append(f"meas tran {name} trig v({copy.tag}_{pin.lower()}) val={vdd / 2:g} {edge}=1 "
                     f"targ i(v{copy.tag}_hold) val={RELEASED * current:.6g} {'rise' if current < 0 else 'fall'}=1")
        names.append(name)
    text = session.run("\n".join([f"alterparam slew={deck.seconds(slew)}", f"alterparam tfirst={deck.seconds(centre)}",
                                  "reset", deck.transient(stop), *lines, deck.echo(names), "destroy all"]))
    return read_values(text, names, f"{session.folder} slew {slew * 1e9:g} ns")


def disable(cell, pin, ports, corner, netlist, folder):
    """three_state_disable tables: cell_rise for an output that was low, cell_fall for one that was high.
    The output is held, so the figures do not depend on the load, and each row repeats one value."""
    copy_list = disable_copies(cell, pin)
    slews, loads = cell.slews(pin), cell.loads
    tables = {("delay", "rise"): [], ("delay", "fall"): []}
    with Session(pathlib.Path(folder), disable_circuit(cell, ports, pin, copy_list, corner, netlist)) as session:
        for number, slew in enumerate(slews):
            values = released(session, copy_list, pin, corner.vdd, slew * 1e-9, f"s{number}")
            for out, level in (("rise", 0), ("fall", 1)):
                found = [values[f"r{copy.tag}_s{number}"] for copy in copy_list if copy.levels[0] == level]
                tables[("delay", out)].append([worst(found)] * len(loads))
    start = copy_list[0].start
    sense = "negative_unate" if start == 1 else "positive_unate"
    return ArcTables(cell.name, pin, "three_state_disable", sense, slews, loads, tables, len(slews),
                     [copy.side for copy in copy_list], len(copy_list), None)
