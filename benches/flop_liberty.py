"""at_dfxtp_ov_1's Liberty against ngspice where the characteriser's own trials do not reach: a hold trial whose
D left the captured level in the high phase before the edge, as a flop's Q does, and CLK-to-Q at the fastest
CLK edge and lightest load with a step fine enough for Q's edge."""

import argparse
import dataclasses
import pathlib
import sys

from benches.kit_compare.bench import BenchError
from benches.overlap import bench
from char import libread
from simsetup import CORNERS, SimulationError, parse, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "at_dfxtp_ov_1"

# the hold trial: CLK rises at FIRST and SECOND, D starts at the level of its own edge so that the first edge
# captures it, leaves it for the level that the second edge must capture, and comes back the Liberty's hold
# after the second edge. D leaves as a flop's Q does, its ramp starting GUARD after the first edge and ending
# inside the high phase; or still moving when CLK falls, at ACROSS of its ramp; or with its midpoint at CLK's fall.
FIRST = bench.FIRST  # s, CLK's first rising midpoint, as in the overlap bench's waveforms
HIGH = 3.5e-9
PERIOD = 7e-9
SECOND = FIRST + PERIOD
GUARD = 0.3e-9
ACROSS = 0.85
DATA_SLEW = 1.5e-9  # s, 20-80%, the Liberty's max_transition, where the holds are longest
RAMP = DATA_SLEW * bench.FULL_RAMP
HISTORIES = {"after the edge": GUARD + RAMP / 2, "across CLK's fall": HIGH - (ACROSS - 0.5) * RAMP,
             "with CLK's fall": HIGH}
CLOCK_SLEWS = (0.02e-9, 0.1e-9, 0.16e-9)
FAR = 1.5e-9 + RAMP / 2  # s after the edge: D starts to move 1.5 ns after the edge, clear of the capture
LATE = 1.1  # CLK-to-Q at the hold against that of the far edge
BAND = 0.1  # of VDD, Q's level after the capture

# CLK-to-Q: the fastest CLK edge and the lightest load of the tables, at a step far below Q's fastest edge
FINE_STEP = 0.5e-12
ARC_SLEW = 0.02e-9
TOLERANCE = (0.05, 2e-12)  # the larger of 5% and 2 ps


@dataclasses.dataclass(frozen=True)
class Hold:
    edge: str  # rise or fall of D after the edge
    history: str  # when D left the level that the first edge captured
    clock_slew: float  # s
    hold: float  # s, the Liberty's
    far: float  # s, CLK-to-Q with D far from the edge
    at_hold: float  # s, CLK-to-Q with D at the hold, None where Q did not cross
    level: float  # V, Q before the next edge at the hold

    def ratio(self, vdd):
        """CLK-to-Q at the hold over that of the far edge; a capture that missed its level counts as infinite."""
        target = 0 if self.edge == "rise" else vdd
        if self.at_hold is None or abs(self.level - target) > BAND * vdd:
            return float("inf")
        return self.at_hold / self.far


def interpolate(index_1, index_2, values, x, y):
    """Bilinear inside a Liberty table's grid, exactly at its points."""
    def bracket(index, value):
        if not index[0] - 1e-15 <= value <= index[-1] + 1e-15:
            raise BenchError(f"{value} lies outside the table's index {index}")
        upper = next(number for number in range(1, len(index)) if value <= index[number] + 1e-15)
        return upper - 1, upper

    i0, i1 = bracket(index_1, x)
    j0, j1 = bracket(index_2, y)
    tx = (x - index_1[i0]) / (index_1[i1] - index_1[i0])
    ty = (y - index_2[j0]) / (index_2[j1] - index_2[j0])
    low = values[i0][j0] + (values[i0][j1] - values[i0][j0]) * ty
    high = values[i1][j0] + (values[i1][j1] - values[i1][j0]) * ty
    return low + (high - low) * tx


def liberty_cell(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no Liberty {path}")
    cells = libread.cells(libread.read(path))
    if CELL not in cells:
        raise BenchError(f"{path}: no cell {CELL}")
    return cells[CELL]


def one_timing(cell, pin, kind):
    """The one timing group of a pin with the timing_type kind."""
    timings = [timing for timing in libread.timings(libread.pins(cell)[pin]) if timing.get("timing_type") == kind]
    if len(timings) != 1:
        raise BenchError(f"{CELL}/{pin} has {len(timings)} {kind} arcs, not one")
    return timings[0]


def holds(cell):
    """{(D edge, CLK slew s): hold s} from hold_rising's tables, at the trial's D slew and each of its CLK slews."""
    found = {}
    for group in one_timing(cell, "D", "hold_rising").groups:
        if group.kind in ("rise_constraint", "fall_constraint"):
            table = libread.table(group)
            for clock in CLOCK_SLEWS:
                value = interpolate(table.index_1, table.index_2, table.values, DATA_SLEW * 1e9, clock * 1e9)
                found[(group.kind.removesuffix("_constraint"), clock)] = value * 1e-9
    if len(found) != 2 * len(CLOCK_SLEWS):
        raise BenchError(f"{CELL}/D's hold_rising lacks a rise or fall constraint")
    return found


def arcs(cell, load):
    """{table kind: s} of CLK to Q (cell_rise, cell_fall and both transitions) at ARC_SLEW and the load in pF."""
    found = {}
    for group in one_timing(cell, "Q", "rising_edge").groups:
        if group.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = libread.table(group)
            found[group.kind] = interpolate(table.index_1, table.index_2, table.values, ARC_SLEW * 1e9, load) * 1e-9
    if len(found) != 4:
        raise BenchError(f"{CELL}/Q's rising_edge arc lacks a delay or transition table")
    return found


def lightest(cell):
    timing = one_timing(cell, "Q", "rising_edge")
    return libread.table(next(group for group in timing.groups if group.kind == "cell_rise")).index_2[0]


# decks

def opening(title, header, netlist, ports, load):
    nets = {"CLK": "clk", "D": "d", "Q": "q", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    return [f"* flop_liberty: {title}", f".include {header}", f".include {netlist}", ".option noinit",
            "vpwr vpwr 0 {vdd}", f"x1 {' '.join(nets[port.upper()] for port in ports)} {CELL}", f"cq q 0 {load:g}p"]


def hold_deck(header, netlist, ports, corner, load, trials):
    """Every hold trial in one control loop; trial k echoes 'hold K DELAY LEVEL' (DELAY -1 where Q did not
    cross). trials are (D edge, CLK slew, D's first midpoint after the first edge in s, offset after the second
    edge in s)."""
    vdd = corner.vdd
    half = DATA_SLEW * bench.FULL_RAMP / 2

    def clock(centre, rising):
        low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
        return f"{{{centre:.6e}-cs/1.2}} {low} {{{centre:.6e}+cs/1.2}} {high}"

    edges = " ".join(clock(centre, rising) for centre, rising in
                     ((FIRST, True), (FIRST + HIGH, False), (SECOND, True), (SECOND + HIGH, False)))
    data = (f"0 {{st*vdd}} {{{FIRST:.6e}+lv-{half:.6e}}} {{st*vdd}} {{{FIRST:.6e}+lv+{half:.6e}}} {{(1-st)*vdd}} "
            f"{{{SECOND:.6e}+off-{half:.6e}}} {{(1-st)*vdd}} {{{SECOND:.6e}+off+{half:.6e}}} {{st*vdd}}")
    lines = opening("hold trials whose D left the captured level in the high phase before the edge", header, netlist,
                    ports, load)
    lines.insert(3, ".param cs=20p lv=1n off=1n st=1")
    lines += [f"vclk clk 0 pwl(0 0 {edges})", f"vd d 0 pwl({data})", ".control", *bench.CONTROL]
    for number, (edge, clock_slew, leave, offset) in enumerate(trials):
        out = "fall" if edge == "rise" else "rise"
        lines += [f"alterparam cs = {clock_slew:.6e}", f"alterparam lv = {leave:.6e}", f"alterparam off = {offset:.6e}",
                  f"alterparam st = {1 if edge == 'rise' else 0}", "reset", "save v(clk) v(q)",
                  f"tran 0.1p {bench.ps(SECOND + HIGH)} 0 {bench.ps(bench.MAX_STEP)}",
                  "let delay = -1",
                  bench.crossing("delay", "v(clk)", vdd / 2, "rise", "v(q)", vdd / 2, out, SECOND - PERIOD / 4),
                  bench.level("level", "v(q)", SECOND + HIGH - 0.1e-9),
                  f'echo "hold {number} $&delay $&level"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def arc_deck(header, netlist, ports, corner, load):
    """Q rises at the second edge and falls at the third, at ARC_SLEW and the load, with a step of FINE_STEP."""
    vdd = corner.vdd
    edges = [FIRST + number * PERIOD for number in range(3)]
    # the overlap bench's waveforms, which share FIRST; D moves a quarter period before each edge
    clock = bench.clock_pwl(ARC_SLEW * 1e12, vdd, period=PERIOD, high=HIGH, edges=len(edges))
    data = bench.data_pwl(vdd, bits=(0, 1, 0), period=PERIOD)
    lines = opening(f"CLK to Q at {ARC_SLEW * 1e9:g} ns and {load * 1e3:g} fF, {FINE_STEP * 1e12:g} ps step",
                    header, netlist, ports, load)
    lines += [f"vclk clk 0 pwl({clock})", f"vd d 0 pwl({data})", ".control",
              *bench.CONTROL, "save v(clk) v(q)",
              f"tran 0.1p {bench.ps(edges[2] + HIGH)} 0 {bench.ps(FINE_STEP)}"]
    for out, edge in (("rise", edges[1]), ("fall", edges[2])):
        lower, upper = (0.2, 0.8) if out == "rise" else (0.8, 0.2)
        after = edge - PERIOD / 4
        lines += [bench.crossing(f"cell_{out}", "v(clk)", vdd / 2, "rise", "v(q)", vdd / 2, out, after),
                  bench.crossing(f"{out}_transition", "v(q)", lower * vdd, out, "v(q)", upper * vdd, out, after)]
    return "\n".join(lines + [".endc", ".end", ""])


# runs

def run_holds(folder, header, netlist, ports, corner, cell, load):
    """Every Hold at the trial's D slew and CLK slews."""
    table = holds(cell)
    keys = [(edge, history, clock) for edge, clock in sorted(table) for history in HISTORIES]
    trials = ([(edge, clock, HISTORIES[history], FAR) for edge, history, clock in keys]
              + [(edge, clock, HISTORIES[history], table[(edge, clock)]) for edge, history, clock in keys])
    code, log = simulate(folder / "holds", hold_deck(header, netlist, ports, corner, load, trials))
    parse(code, log, [], f"{folder / 'holds'}")
    found = bench.echoed(log, "hold", 3, f"{folder / 'holds'}")
    if [int(number) for number, _, _ in found] != list(range(len(trials))):
        raise BenchError(f"{folder / 'holds'}: the deck ran {len(found)} of {len(trials)} trials")
    results = []
    for number, (edge, history, clock) in enumerate(keys):
        _, far, far_level = found[number]
        _, delay, level = found[len(keys) + number]
        target = 0 if edge == "rise" else corner.vdd
        if far <= 0 or abs(far_level - target) > BAND * corner.vdd:
            raise BenchError(f"{folder / 'holds'}: with D far from the edge the flop did not capture "
                             f"({edge}, D left {history}, CLK {clock * 1e9:g} ns: Q {far_level:.3f} V)")
        results.append(Hold(edge, history, clock, table[(edge, clock)], far, delay if delay > 0 else None, level))
    return results


def run_arcs(folder, header, netlist, ports, corner, cell, load):
    """{table kind: (Liberty s, ngspice s)} at ARC_SLEW and the load."""
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    code, log = simulate(folder / "arcs", arc_deck(header, netlist, ports, corner, load))
    simulated = parse(code, log, names, f"{folder / 'arcs'}")
    table = arcs(cell, load)
    return {name: (table[name], simulated[name]) for name in names}


def excess(liberty, simulated):
    """The Liberty's distance from ngspice over the larger of 5% and 2 ps: above 1 is outside."""
    share, floor = TOLERANCE
    return abs(liberty - simulated) / max(share * simulated, floor)


def measure(corner, netlist, liberty, folder, header=None):
    folder = pathlib.Path(folder).resolve()
    work, ports = bench.prepare(corner, netlist, folder, header)
    cell = liberty_cell(liberty)
    load = lightest(cell)
    return (run_holds(folder, work.header, work.netlist, ports, corner, cell, load),
            run_arcs(folder, work.header, work.netlist, ports, corner, cell, load))


def lines(corner, found):
    holds_found, arcs_found = found
    vdd = corner.vdd
    text = [f"hold {hold.edge}, D left {hold.history}, at CLK {hold.clock_slew * 1e9:g} ns, D {DATA_SLEW * 1e9:g} ns: Liberty "
            f"{hold.hold * 1e12:.1f} ps, CLK-to-Q {'none' if hold.at_hold is None else f'{hold.at_hold * 1e12:.1f}'} "
            f"ps against {hold.far * 1e12:.1f} ps far, ratio {hold.ratio(vdd):.3f}" for hold in holds_found]
    text += [f"{name} at CLK {ARC_SLEW * 1e9:g} ns: Liberty {table * 1e12:.2f} ps, ngspice {simulated * 1e12:.2f} ps"
             for name, (table, simulated) in arcs_found.items()]
    text.append(f"hold_history_ratio = {max(hold.ratio(vdd) for hold in holds_found):.4f}")
    text.append(f"clkq_fine_excess = {max(excess(*pair) for pair in arcs_found.values()):.4f}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.flop_liberty", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--liberty", type=pathlib.Path, help="default: lib/at_sc_CORNER.lib")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "flop_liberty")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            corner, netlist, folder, header = CORNERS[args.corner], args.netlist, args.out / args.corner, None
        else:
            corner, netlist, folder, header = bench.signoff_corner()
            if corner.name not in CORNERS:
                raise BenchError(f"signoff's corner {corner.name} has no Liberty of ours")
        liberty = args.liberty or ROOT / "lib" / f"at_sc_{corner.name}.lib"
        found = measure(corner, netlist, liberty, folder, header)
    except (SimulationError, OSError, libread.LibertyError) as error:
        print(f"flop_liberty: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines(corner, found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
