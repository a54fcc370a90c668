"""CLK-to-Q tables, and setup and hold by bisection, of a rising-edge flop."""

import dataclasses
import pathlib

from char import deck
from char.session import Session
from simsetup import optional_values, read_values

# a capture fails when Q ends further than this from its rail, or when its
# CLK-to-Q is more than LATE times the one with the data far from the edge
BAND = 0.1
LATE = 1.1
RESOLUTION_PS = 1
SETTLED = 0.01
WIDENINGS = 3
# Q's fastest edges take about 21 ps (20-80%, ff): the CLK-to-Q runs step at most this far
CLOCK_STEP = 1e-12
# a hold trial's D leaves the level of the first edge late in the low phase before the capturing edge, or as a
# flop's Q does, GUARD after the first edge's CLK ramp: either with its whole ramp in the high phase, or still
# moving when CLK falls, which it crosses at ACROSS of its ramp. The hold is the longest of the three.
HISTORIES = ("late", "early", "across")
GUARD = 0.3e-9
ACROSS = 0.85


class FlopError(Exception):
    pass


def high_time(clock_slew, load, vdd, scale=1):
    """CLK's high (and low) time: its ramp, the cell's own delay and a settling time that grows with load."""
    return scale * (clock_slew / 0.6 + 0.6e-9 + 15e-9 * load * (1.8 / vdd) ** 2)


def circuit(cell, ports, corner, netlist, data_start, title):
    """One flop, CLK with three rising edges, and D leaving data_start at ta and coming back at tb."""
    params = {"cslew": "100p", "dslew": "50p", "load": "1f", "tc0": "1n", "tc1": "3n", "tc2": "5n", "high": "1n",
              "ta": "2n", "tb": "4n"}
    nets = {"CLK": "clk", "D": "d", cell.output: "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    clock = ["0 0"]
    for edge in ("tc0", "tc1", "tc2"):
        clock += [f"{{{edge}-cslew/1.2}} 0", f"{{{edge}+cslew/1.2}} {{vdd}}",
                  f"{{{edge}+high-cslew/1.2}} {{vdd}}", f"{{{edge}+high+cslew/1.2}} 0"]
    low, high = ("0", "{vdd}") if data_start == 0 else ("{vdd}", "0")
    data = [f"0 {low}", f"{{ta-dslew/1.2}} {low}", f"{{ta+dslew/1.2}} {high}", f"{{tb-dslew/1.2}} {high}",
            f"{{tb+dslew/1.2}} {low}"]
    return "\n".join([
        deck.header(f"{cell.name} {title}", corner, netlist, params),
        deck.instance("1", cell.name, ports, nets),
        "vvpwr vpwr 0 {vdd}",
        f"vclk clk 0 pwl({' '.join(clock)})",
        f"vd d 0 pwl({' '.join(data)})",
        "cload q 0 {load}",
        ".end", ""])


def alter(values):
    return "\n".join(f"alterparam {name}={deck.seconds(value) if name != 'load' else f'{value:g}p'}"
                     for name, value in values.items())


# CLK to Q

@dataclasses.dataclass
class ClockTables:
    slews: tuple
    loads: tuple
    tables: dict      # (kind, edge) -> 2-D list, as for a combinational arc
    trials: int = 0


def clock_point(session, corner, slew, load, run):
    """Q rises at the second CLK edge and falls at the third; D moves in the low phases between."""
    vdd = corner.vdd
    for widening in range(WIDENINGS + 1):
        high = high_time(slew, load, vdd, 2 ** widening)
        tc0 = 0.1e-9 + slew / 1.2
        edges = [tc0 + 2 * high * number for number in range(3)]
        times = dict(cslew=slew, dslew=50e-12, load=load, tc0=edges[0], tc1=edges[1], tc2=edges[2], high=high,
                     ta=edges[0] + 1.5 * high, tb=edges[1] + 1.5 * high)
        tag = f"{run}w{widening}"
        lines, names = [], []
        for number, out in ((1, "rise"), (2, "fall")):
            start = edges[number] - slew / 1.2
            end = start + high
            lower, upper = (0.2, 0.8) if out == "rise" else (0.8, 0.2)
            name = f"{out}_{tag}"
            window = f"td={deck.seconds(start)}"
            lines += [
                f"meas tran d{name} trig v(clk) val={vdd / 2:g} {window} rise=1 targ v(q) val={vdd / 2:g} {window} {out}=1",
                f"meas tran s{name} trig v(q) val={lower * vdd:g} {window} {out}=1 targ v(q) val={upper * vdd:g} {window} {out}=1",
                f"meas tran e{name} integ i(vvpwr) from={deck.seconds(start)} to={deck.seconds(end)}",
                f"meas tran b{name} find v(q) at={deck.seconds(start + 1e-12)}",
                f"meas tran v{name} find v(q) at={deck.seconds(end - 1e-12)}",
                f"meas tran l{name} avg i(vvpwr) from={deck.seconds(start + 2 * high - 0.1e-9)} "
                f"to={deck.seconds(start + 2 * high)}",
            ]
            names += [f"{kind}{name}" for kind in "dsebvl"]
        text = session.run("\n".join([alter(times), "reset", deck.transient(edges[2] + 2 * high, CLOCK_STEP), *lines,
                                      deck.echo(names), "destroy all"]))
        values = read_values(text, names, f"{session.folder} CLK slew {slew} load {load}")
        if (abs(values[f"vrise_{tag}"] - vdd) <= SETTLED * vdd and abs(values[f"vfall_{tag}"]) <= SETTLED * vdd):
            figures = {}
            for out in ("rise", "fall"):
                name = f"{out}_{tag}"
                supplied = -vdd * values[f"e{name}"]
                leakage = -vdd * values[f"l{name}"] * high
                charged = load * 1e-12 * vdd * (values[f"v{name}"] - values[f"b{name}"]) if out == "rise" else 0
                figures[("delay", out)] = values[f"d{name}"]
                figures[("slew", out)] = values[f"s{name}"]
                figures[("energy", out)] = supplied - leakage - charged
            return figures
    raise FlopError(f"{session.folder}: Q did not settle at CLK slew {slew} ns, load {load} pF after {WIDENINGS} widenings")


def clock_to_q(cell, ports, corner, netlist, folder):
    slews, loads = cell.slews(cell.clock), cell.loads
    tables, run = {}, 0
    with Session(pathlib.Path(folder), circuit(cell, ports, corner, netlist, 0, "CLK to Q")) as session:
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                run += 1
                for key, figure in clock_point(session, corner, slew * 1e-9, load, f"r{run}").items():
                    tables.setdefault(key, [[None] * len(loads) for _ in slews])[row][column] = figure
    return ClockTables(slews, loads, tables, run)


# setup and hold

def captured(level, delay, reference, target, vdd):
    """A trial passes when Q ends within BAND of the target rail and its CLK-to-Q is at most LATE times the
    reference. A missing crossing with Q at the target is undecided, which is an error."""
    if abs(level - target * vdd) > BAND * vdd:
        return False
    if delay is None:
        raise FlopError(f"Q ended at {level:.3f} V, at its target, but never crossed VDD/2 after the edge")
    return delay <= LATE * reference


def bisect(passes, low, high, resolution=RESOLUTION_PS):
    """Least offset in ps, on a grid of resolution, at which passes() holds, between low (which must
    fail) and high (which must pass). Larger offsets are the safe side."""
    if not passes(high):
        raise FlopError(f"the capture fails even at {high} ps, the safe end")
    if passes(low):
        raise FlopError(f"the capture passes even at {low} ps, the unsafe end")
    trials = 2
    while high - low > resolution:
        middle = low + (high - low) // (2 * resolution) * resolution
        if middle in (low, high):
            middle = low + resolution
        if passes(middle):
            high = middle
        else:
            low = middle
        trials += 1
    return high, trials


@dataclasses.dataclass
class Constraint:
    kind: str          # setup or hold
    edge: str          # rise or fall of D
    data_slews: tuple
    clock_slews: tuple
    values: list       # [data slew][clock slew], in s
    bisected: list     # the same before the overlap is added (hold only)
    overlap: list      # [clock slew] TOV, CLK rise to CLKB fall at 50%, in s
    trials: int = 0


class Trials:
    """One ngspice process for one constraint kind and D edge, over the 3 x 3 grid."""

    def __init__(self, session, cell, corner, kind, edge):
        self.session, self.cell, self.corner, self.kind, self.edge = session, cell, corner, kind, edge
        self.target = 1 if edge == "rise" else 0
        if kind == "hold":
            self.target = 1 - self.target     # a hold test captures the level that D leaves
        self.count = 0

    def timing(self, clock_slew, data_slew, offset_ps, high, history="late"):
        load = self.cell.loads[0]
        span = self.span(clock_slew, data_slew)
        tc0 = 0.1e-9 + clock_slew / 1.2
        tc1 = tc0 + high + span + data_slew / 0.6 + high
        offset = offset_ps * 1e-12
        if self.kind == "setup":
            ta, tb = tc1 - offset, tc1 + 2 * span + 4 * high
        elif history in ("early", "across"):
            # CLK runs at a period of twice its high time, as a clock does, so the low phase is no longer than that
            tc1 = tc0 + 2 * high
            ta, tb = tc0 + clock_slew / 1.2 + GUARD + data_slew / 1.2, tc1 + offset
        else:
            ta, tb = tc1 - span, tc1 + offset
        return dict(cslew=clock_slew, dslew=data_slew, load=load, tc0=tc0, tc1=tc1, tc2=tc1 + 4 * high, high=high,
                    ta=ta, tb=tb)

    def high(self, clock_slew, data_slew, history):
        """CLK's high time; in the early history long enough that D's whole ramp lies in the first high phase, and in
        the history across the fall just so long that CLK falls at ACROSS of D's ramp."""
        high = high_time(clock_slew, self.cell.loads[0], self.corner.vdd)
        if history == "early":
            high = max(high, clock_slew / 0.6 + GUARD + data_slew / 0.6)
        elif history == "across":
            high = max(high, clock_slew / 1.2 + GUARD + ACROSS * data_slew / 0.6)
        return high

    def histories(self):
        """A setup trial moves D once, the move that is bisected, so only the hold has a history to choose."""
        return HISTORIES if self.kind == "hold" else ("late",)

    @staticmethod
    def span(clock_slew, data_slew):
        """How far either side of the edge the offsets reach."""
        return 0.3e-9 + clock_slew / 0.6 + data_slew / 0.6

    def ends(self, clock_slew, data_slew):
        reach = round(self.span(clock_slew, data_slew) * 1e12)
        if self.kind == "setup":
            return -reach, reach
        # D must come back no earlier than 50 ps after it left, or the PWL would turn back in time
        return -round((0.25e-9 + clock_slew / 0.6) * 1e12), reach

    def run(self, clock_slew, data_slew, offset_ps, high, history="late", with_overlap=False):
        self.count += 1
        vdd = self.corner.vdd
        times = self.timing(clock_slew, data_slew, offset_ps, high, history)
        tag = f"t{self.count}"
        out = "rise" if self.target else "fall"
        start = times["tc1"] - clock_slew / 1.2
        lines = [
            f"meas tran b{tag} find v(q) at={deck.seconds(start - 1e-12)}",
            f"meas tran q{tag} find v(q) at={deck.seconds(times['tc1'] + high - 1e-12)}",
            f"meas tran d{tag} trig v(clk) val={vdd / 2:g} td={deck.seconds(start)} rise=1 "
            f"targ v(q) val={vdd / 2:g} td={deck.seconds(start)} {out}=1",
        ]
        names = [f"b{tag}", f"q{tag}", f"d{tag}"]
        if with_overlap:
            lines.append(f"meas tran o{tag} trig v(clk) val={vdd / 2:g} td={deck.seconds(start)} rise=1 "
                         f"targ v(x1.clkb) val={vdd / 2:g} td={deck.seconds(start)} fall=1")
            names.append(f"o{tag}")
        text = self.session.run("\n".join([alter(times), "reset", deck.transient(times["tc1"] + high), *lines,
                                           deck.echo(names), "destroy all"]))
        where = f"{self.session.folder} {self.kind} {self.edge} D {history} offset {offset_ps} ps"
        values = read_values(text, [f"b{tag}", f"q{tag}"], where)
        # the first edge must have captured the level opposite to the target, or the trial tests nothing
        if abs(values[f"b{tag}"] - (1 - self.target) * vdd) > BAND * vdd:
            raise FlopError(f"{where}: Q was {values[f'b{tag}']:.3f} V before the capturing edge, "
                            f"not the level that the first edge captured")
        found = optional_values(text, names)
        return values[f"q{tag}"], found[f"d{tag}"], found.get(f"o{tag}")

    def point(self, clock_slew, data_slew):
        """The constraint at one pair of slews, the longest over the D histories, and the longest TOV seen."""
        values, overlaps, timings = [], [], set()
        for history in self.histories():
            # a history whose deck is the same as one already run (a short D ramp) is not run again
            timing = tuple(sorted(self.timing(clock_slew, data_slew, 0, self.high(clock_slew, data_slew, history),
                                              history).items()))
            if timing in timings:
                continue
            timings.add(timing)
            value, overlap = self.bisected(clock_slew, data_slew, history)
            values.append(value)
            overlaps.append(overlap)
        return max(values), max(overlaps)

    def bisected(self, clock_slew, data_slew, history):
        vdd = self.corner.vdd
        high = self.high(clock_slew, data_slew, history)
        low_end, high_end = self.ends(clock_slew, data_slew)
        level, reference, overlap = self.run(clock_slew, data_slew, high_end, high, history, with_overlap=True)
        if abs(level - self.target * vdd) > BAND * vdd or reference is None:
            raise FlopError(f"{self.session.folder}: with D {abs(high_end)} ps from the edge (D {history}), "
                            f"Q ended at {level:.3f} V")
        if overlap is None:
            raise FlopError(f"{self.session.folder}: no CLKB fall found after the CLK edge")

        def passes(offset):
            level, delay, _ = self.run(clock_slew, data_slew, offset, high, history)
            try:
                return captured(level, delay, reference, self.target, vdd)
            except FlopError as error:
                raise FlopError(f"{self.session.folder} offset {offset} ps (D {history}): {error}") from None

        value, _ = bisect(passes, low_end, high_end)
        return value * 1e-12, overlap


def constraint(cell, ports, corner, netlist, folder, kind, edge):
    """Setup or hold of D's rise or fall against CLK's rise, on a 3 x 3 grid of D and CLK slews."""
    from char.cells import CONSTRAINT_CLOCK_SLEWS, CONSTRAINT_DATA_SLEWS
    # a setup test starts D at the level Q holds and moves it once, to the edge's
    # level; a hold test starts D at the edge's level, moves it to the captured
    # level early and back just after the edge
    level = 1 if edge == "rise" else 0
    data_start = 1 - level if kind == "setup" else level
    values = [[None] * len(CONSTRAINT_CLOCK_SLEWS) for _ in CONSTRAINT_DATA_SLEWS]
    bisected = [[None] * len(CONSTRAINT_CLOCK_SLEWS) for _ in CONSTRAINT_DATA_SLEWS]
    overlaps = [None] * len(CONSTRAINT_CLOCK_SLEWS)
    with Session(pathlib.Path(folder), circuit(cell, ports, corner, netlist, data_start, f"{kind} {edge}")) as session:
        trials = Trials(session, cell, corner, kind, edge)
        for row, data_slew in enumerate(CONSTRAINT_DATA_SLEWS):
            for column, clock_slew in enumerate(CONSTRAINT_CLOCK_SLEWS):
                value, overlap = trials.point(clock_slew * 1e-9, data_slew * 1e-9)
                bisected[row][column] = value
                overlaps[column] = overlap if overlaps[column] is None else max(overlaps[column], overlap)
                # the hold carries the race margin: no less than the overlap TOV
                values[row][column] = max(value, overlap) if kind == "hold" else value
            middles = []
            for column in range(len(CONSTRAINT_CLOCK_SLEWS) - 1):
                clock_slew = (CONSTRAINT_CLOCK_SLEWS[column] + CONSTRAINT_CLOCK_SLEWS[column + 1]) / 2
                value, overlap = trials.point(clock_slew * 1e-9, data_slew * 1e-9)
                middles.append(max(value, overlap) if kind == "hold" else value)
            values[row] = envelope(values[row], middles)
    return Constraint(kind, edge, CONSTRAINT_DATA_SLEWS, CONSTRAINT_CLOCK_SLEWS, values, bisected, overlaps,
                      trials.count)


def envelope(row, middles):
    """A row of a constraint table raised where needed, so that linear interpolation at the middle of
    each CLK interval is no less than the constraint found there. The lower end of the interval takes the
    whole raise, and later intervals see the raised value."""
    row = list(row)
    for column, middle in enumerate(middles):
        short = middle - (row[column] + row[column + 1]) / 2
        if short > 0:
            lower = column if row[column] <= row[column + 1] else column + 1
            row[lower] += 2 * short
    for column, middle in enumerate(middles):
        if (row[column] + row[column + 1]) / 2 < middle - 1e-15:
            raise FlopError(f"a raised constraint row still interpolates below {middle * 1e12:.1f} ps")
    return row
