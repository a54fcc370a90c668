"""The overlap bench of at_dfxtp_ov_1 over the kit's process corners, temperatures and supplies, with CLK as a
straight ramp and from the kit's clkbuf_8, and a function run of a chain with no logic between at every point.

Each point runs the bench at one CLK slew (benches/overlap/bench.py: TC1 by bisection of a planted clkb, TOV,
TCL, TM6 + TM7 and the three margins, with the race edge after a capture of 1), then a chain of three flops on
the same clock through a 40-bit pattern that holds every run of five bits. The report names the extracted
netlist's sha256, so that a changed layout is never judged by an old sweep.
"""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import itertools
import math
import pathlib
import resource
import re
import sys
import time

from benches.kit_compare.bench import BenchError
from simsetup import NUMBER, SimulationError, cores, parse
from benches.overlap import bench

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = bench.CELL
HEADER = "overlap_corners: written by benches/overlap/corners.py, do not edit"

# the grid: every MOSFET process corner of the kit's combined models (ll, hh, hl and lh hold the tt MOSFETs),
# the temperatures and supplies that the kit's cells are sold for, and the CLK slew range's two ends and middle
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 25, 100)
SUPPLIES = (1.60, 1.80, 1.95)
KINDS = ("ramp", "clkbuf_8")
BOUNDS = ("tov_margin_ps", "race_margin_ps", "m67_margin_ps")


def slews(low=bench.SLEW_MIN, high=bench.SLEW_MAX):
    return (low, (low + high) // 2, high)


# the chain: F0 takes a pattern from a source, the DUT takes F0's Q and the load flop F2 the DUT's
CHAIN_PERIOD = 5e-9
CHAIN_HIGH = 2.5e-9
CHAIN_SETTLE = 4  # zeros before the pattern


def de_bruijn(order):
    """The binary de Bruijn sequence of the order, as a list of bits: every word of order bits appears once
    in its cycle."""
    found, word = [], [0] * (order + 1)

    def visit(t, p):
        if t > order:
            if order % p == 0:
                found.extend(word[1:p + 1])
        else:
            word[t] = word[t - p]
            visit(t + 1, p)
            for bit in range(word[t - p] + 1, 2):
                word[t] = bit
                visit(t + 1, t)

    visit(1, 1)
    return found


def chain_bits():
    """40 bits: four zeros, then every run of five bits (the order-5 de Bruijn cycle, opened with its first four
    bits)."""
    cycle = de_bruijn(5)
    return tuple([0] * CHAIN_SETTLE + cycle + cycle[:4])


CHAIN_BITS = chain_bits()
CHAIN_FLOPS = (("f0", "q0", 0), ("dut", "q1", 1), ("f2", "q2", 2))  # instance, output, edges of delay
CHAIN_FIRST_CHECK = 2


@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    temp: int
    vdd: float
    kind: str
    slew: int

    @property
    def corner(self):
        return bench.Corner(f"{self.process}_{self.temp}C_{self.vdd:.2f}V", self.process, self.vdd, self.temp)

    @property
    def name(self):
        return f"{self.process} {self.temp} C {self.vdd:.2f} V, CLK {self.kind} {self.slew} ps"


def grid(low=bench.SLEW_MIN, high=bench.SLEW_MAX):
    return [Point(process, temp, vdd, kind, slew)
            for process, temp, vdd, kind, slew in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES, KINDS,
                                                                    slews(low, high))]


@dataclasses.dataclass(frozen=True)
class Figures:
    """One point's figures as the report holds them: times in ps, the least V1 in V, the current in nA, and the
    chain's failures as (instance, edge) pairs."""

    clk_slew: float
    load: float
    tov: float
    tc1: float
    tcl: float
    tm67: float
    tov_race: float
    tov_margin: float
    race_margin: float
    m67_margin: float
    v1_least: float
    current: float
    failures: tuple

    def margin(self, bound):
        return getattr(self, bound.removesuffix("_ps"))


def from_result(result, failures):
    margins = result.margins
    return Figures(result.clk_slew, result.clock.load or 0.0, result.tov, result.tc1, result.tcl, result.tm67,
                   result.tov_race, margins["tov_margin_ps"], margins["race_margin_ps"], margins["m67_margin_ps"],
                   result.v1_least, result.current * 1e9, tuple(failures))


def failed_bench(clock, failures, edge):
    """A point where the bench's own DUT held a wrong bit at edge: no figure, every margin unknown (nan), and
    the bench's edge among the failures."""
    nan = math.nan
    return Figures(nan, clock.load or 0.0, nan, nan, nan, nan, nan, nan, nan, nan, nan, nan,
                   (("bench", edge),) + tuple(failures))


# the chain

def chain_check(edge):
    return bench.FIRST + (edge + 1) * CHAIN_PERIOD - bench.CHECK_BEFORE


def chain_deck(work, ports, clock):
    """Three flops through CHAIN_BITS, and the names of the levels: 'INSTANCE_EDGE', each flop's Q read
    CHECK_BEFORE ahead of the next edge."""
    vdd = work.corner.vdd
    edges = len(CHAIN_BITS)
    lines = [f"* overlap: a chain of three {CELL} with no logic between, at {work.corner.name}, CLK {clock.kind} "
             f"{clock.slew} ps", f".include {work.header}", f".include {work.netlist}", ".option noinit", "",
             "vpwr vpwr 0 {vdd}", "vdut vdut 0 {vdd}",
             *bench.clock_source(work, clock, vdd, CHAIN_PERIOD, CHAIN_HIGH, edges + 1),
             f"vd d0 0 pwl({bench.data_pwl(vdd, CHAIN_BITS, CHAIN_PERIOD)})", *bench.instances(ports), ""]
    names, statements = [], []
    for tag, out, _ in CHAIN_FLOPS:
        for edge in range(CHAIN_FIRST_CHECK, edges):
            names.append(f"{tag}_{edge}")
            statements.append(bench.level(names[-1], f"v({out})", chain_check(edge)))
    lines += [".control", *bench.CONTROL, "save v(q0) v(q1) v(q2)", chain_tran(chain_check(edges - 1)),
              *statements, ".endc", ".end", ""]
    return "\n".join(lines), names


def chain_tran(stop):
    return f"tran 0.1p {bench.ps(stop + bench.MAX_STEP / 2)} 0 {bench.ps(bench.MAX_STEP)}"


def chain_failures(values, vdd):
    """(instance, edge) of every Q that is not within the band of the bit that its flop must hold."""
    failures = []
    for tag, _, delay in CHAIN_FLOPS:
        for edge in range(CHAIN_FIRST_CHECK, len(CHAIN_BITS)):
            if not bench.settled(values[f"{tag}_{edge}"], CHAIN_BITS[edge - delay], vdd):
                failures.append((tag, edge))
    return failures


# one point

def run_point(point, work, ports):
    """The bench at the point, then the chain on the same clock: for clkbuf_8, with the load that the bench's run
    settled on, or the load deck's where the bench's own flop failed."""
    clock = bench.Clock(point.kind, point.slew, 0.0 if point.kind == "ramp" else None)
    if clock.load is None:
        clock = bench.buffer_clock(work, ports, clock)
    try:
        result, failed = bench.measure_slew(work, ports, point.slew, clock), None
        clock = result.clock
    except bench.CaptureError as error:
        result, failed = None, int(re.search(r"at e(\d+)$", str(error))[1])
    text, names = chain_deck(work, ports, clock)
    code, log, path = work.run(bench.folder_of(clock) / "chain", text, 1)
    failures = chain_failures(parse(code, log, names, f"{point.name}: {path}"), point.vdd)
    return failed_bench(clock, failures, failed) if result is None else from_result(result, failures)


def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def sweep(points, netlist, buffer, folder, jobs, reuse=False):
    """Figures of every point, in the order given, and the numbers of ngspice runs and of those reused. Points of
    one corner share a folder, and each clock its own folder below it."""
    folder = pathlib.Path(folder)
    works = {}
    for point in points:
        if (point.process, point.temp, point.vdd) not in works:
            works[(point.process, point.temp, point.vdd)] = bench.prepare(
                point.corner, netlist, folder / point.corner.name, buffer=buffer, reuse=reuse)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_point, point, *works[(point.process, point.temp, point.vdd)]) for point in points]
        found, errors = {}, []
        for point, future in zip(points, futures):
            try:
                found[point] = future.result()
            except SimulationError as error:
                errors.append(f"{point.name}: {error}")
    # every point runs, so that one run names every point that could not be measured
    if errors:
        raise BenchError(f"{len(errors)} of {len(points)} points could not be measured: " + "; ".join(errors))
    return found, (sum(work.runs for work, _ in works.values()), sum(work.reused for work, _ in works.values()))


# judgement

def positive(margin):
    """A bound holds only with a margin above zero."""
    return margin > 0


def least_margin(figures, bound):
    """The margin, with an unknown one (a point where the bench's flop failed) below every number."""
    value = figures.margin(bound)
    return -math.inf if math.isnan(value) else value


def worst(found, bound):
    """The point of the least margin of the bound, the first in the given order where two are equal."""
    best = None
    for point, figures in found.items():
        if best is None or least_margin(figures, bound) < least_margin(found[best], bound):
            best = point
    if best is None:
        raise BenchError("no points")
    return best


def holds(figures):
    return all(positive(figures.margin(bound)) for bound in BOUNDS) and not figures.failures


# the report

COLUMNS = ("process", "temp", "vdd", "clock", "slew", "clk_slew", "load_ff", "tov", "tc1", "tcl", "tm67", "tov_race",
           "tov_margin", "race_margin", "m67_margin", "v1_least_v", "current_na", "chain")
FIELDS = ("clk_slew", "load", "tov", "tc1", "tcl", "tm67", "tov_race", "tov_margin", "race_margin", "m67_margin",
          "v1_least", "current")
PLACES = {"load": 1, "v1_least": 3, "current": 1}


def chain_text(failures):
    return "pass" if not failures else ",".join(f"{tag}@e{edge}" for tag, edge in failures)


def point_line(point, figures):
    numbers = [f"{getattr(figures, field):.{PLACES.get(field, 2)}f}" for field in FIELDS]
    return " ".join([point.process, f"{point.temp:d}", f"{point.vdd:.2f}", point.kind, f"{point.slew:d}", *numbers,
                     chain_text(figures.failures)])


def report(found, netlist_name, sha, cost, low=bench.SLEW_MIN, high=bench.SLEW_MAX):
    lines = [HEADER,
             f"netlist {netlist_name} sha256 {sha}",
             f"CLK range {low} {high}",
             f"cost {cost}",
             "",
             "Times in ps. clk_slew is CLK's 20-80% rise as run; load_ff the capacitor that clkbuf_8 drives besides "
             "the three flops (0: its fastest edge). v1_least is V1's least level in the high phase of a capture of "
             "0 after a 1, current_na the DUT's supply current late in that phase. chain lists each flop that held "
             "a wrong bit, with its edge.",
             "",
             "[points]",
             " ".join(COLUMNS)]
    lines += [point_line(point, figures) for point, figures in found.items()]
    lines += ["", "[worst]"]
    for bound in BOUNDS:
        point = worst(found, bound)
        lines.append(f"{bound} {point.process} {point.temp} {point.vdd:.2f} {point.kind} {point.slew} "
                     f"{found[point].margin(bound):.2f}")
    failing = [point for point, figures in found.items() if figures.failures]
    margins = sum(all(positive(figures.margin(bound)) for bound in BOUNDS) for figures in found.values())
    lines += ["", "[verdict]",
              f"margins {margins} of {len(found)} points with all three margins above zero",
              f"chain {len(found) - len(failing)} of {len(found)} points with every bit captured",
              f"holds {'yes' if all(holds(figures) for figures in found.values()) else 'no'}", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Report:
    sha: str
    low: int
    high: int
    points: dict
    worst: dict  # bound: (Point, margin)
    holds: bool


def number(text, where):
    """A number of the report; nan only where the bench's flop failed."""
    if text != "nan" and not NUMBER.fullmatch(text):
        raise BenchError(f"{where}: '{text}' is not a number")
    return float(text)


def sections(text, where):
    found, name = {}, None
    for line in text.splitlines():
        heading = re.fullmatch(r"\[(\w+)\]", line.strip())
        if heading:
            name = heading[1]
            found[name] = []
        elif name and line.strip():
            found[name].append(line)
    for name in ("points", "worst", "verdict"):
        if name not in found:
            raise BenchError(f"{where}: no [{name}] section")
        if not found[name]:
            raise BenchError(f"{where}: the [{name}] section is empty")
    return found


def read_point(words, where):
    """A point from its five words: process, whole degrees, supply in V, clock kind and whole ps."""
    if (len(words) < 5 or words[0] not in PROCESSES or words[3] not in KINDS or not re.fullmatch(r"-?\d+", words[1])
            or not re.fullmatch(r"\d+\.\d+", words[2]) or not re.fullmatch(r"\d+", words[4])):
        raise BenchError(f"{where}: cannot read the point '{' '.join(words[:5])}'")
    return Point(words[0], int(words[1]), float(words[2]), words[3], int(words[4]))


def read_failures(text, where):
    if text == "pass":
        return ()
    failures = []
    for item in text.split(","):
        match = re.fullmatch(r"(f0|dut|f2|bench)@e(\d+)", item)
        if not match:
            raise BenchError(f"{where}: cannot read the chain's '{item}'")
        failures.append((match[1], int(match[2])))
    return tuple(failures)


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no report {path}: run make overlap-corners")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or lines[0] != HEADER:
        raise BenchError(f"{path}: the first line is not '{HEADER}'")
    sha = re.search(r"(?m)^netlist \S+ sha256 ([0-9a-f]{64})$", text)
    bounds = re.search(r"(?m)^CLK range (\d+) (\d+)$", text)
    if not sha or not bounds:
        raise BenchError(f"{path}: no 'netlist ... sha256 ...' or 'CLK range' line")
    parts = sections(text, path)
    if parts["points"][0].split() != list(COLUMNS):
        raise BenchError(f"{path}: the [points] heading is not '{' '.join(COLUMNS)}'")
    points = {}
    for line in parts["points"][1:]:
        words = line.split()
        where = f"{path}: '{line}'"
        if len(words) != len(COLUMNS):
            raise BenchError(f"{where}: {len(words)} fields, not {len(COLUMNS)}")
        point = read_point(words, where)
        values = [number(word, where) for word in words[5:-1]]
        failures = read_failures(words[-1], where)
        if any(math.isnan(value) for value in values) and not any(tag == "bench" for tag, _ in failures):
            raise BenchError(f"{where}: a figure is nan, and the bench's flop did not fail")
        if point in points:
            raise BenchError(f"{where}: the point is listed twice")
        points[point] = Figures(*values, failures)
    worst_points = {}
    for line in parts["worst"]:
        words = line.split()
        where = f"{path}: '{line}'"
        if len(words) != 7 or words[0] not in BOUNDS:
            raise BenchError(f"{where}: cannot read the worst point")
        worst_points[words[0]] = (read_point(words[1:6], where), number(words[6], where))
    missing = [bound for bound in BOUNDS if bound not in worst_points]
    if missing:
        raise BenchError(f"{path}: no worst point of {' '.join(missing)}")
    missing = [point.name for point in grid(int(bounds[1]), int(bounds[2])) if point not in points]
    if missing:
        raise BenchError(f"{path}: {len(missing)} points of the grid are missing, the first {missing[0]}")
    held = [line for line in parts["verdict"] if line.startswith("holds ")]
    if len(held) != 1 or held[0] not in ("holds yes", "holds no"):
        raise BenchError(f"{path}: no 'holds yes' or 'holds no' line")
    return Report(sha[1], int(bounds[1]), int(bounds[2]), points, worst_points, held[0] == "holds yes")


def cost_text(what, runs, reused, work, started, jobs):
    """A report's cost line: what ran, its ngspice runs and those taken from an earlier run, and this process's
    children's CPU and wall time."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (f"{what}, {runs} ngspice runs"
            + (f" ({reused} of them logs of an earlier run in {pathlib.Path(work).name}, not timed here)"
               if reused else "")
            + f", {(used.ru_utime + used.ru_stime) / 60:.1f} core-minutes, "
              f"{(time.monotonic() - started) / 60:.1f} minutes with {jobs} jobs")


def shown(path):
    """A path as a report names it: from the repository's root where it lies inside."""
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_arguments(parser, work, out, jobs):
    """The options that a sweep and the sizing share: the extracted netlists, the folders, the jobs, the CLK
    range and the reuse of an earlier run's logs."""
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--buffer", type=pathlib.Path,
                        default=ROOT / "build" / "extracted" / f"{bench.BUFFER}.spice")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / work)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "reports" / out)
    parser.add_argument("--jobs", type=int, default=None, help=f"{jobs} at once (default: every core)")
    parser.add_argument("--low", type=int, default=bench.SLEW_MIN, help="the CLK range's low end, ps")
    parser.add_argument("--high", type=int, default=bench.SLEW_MAX, help="the CLK range's high end, ps")
    parser.add_argument("--reuse", action="store_true",
                        help="take the log of every run whose deck and included files in --work are unchanged")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.overlap.corners", description=__doc__.splitlines()[0])
    run_arguments(parser, "overlap_corners", "overlap_corners.txt", "points")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if not args.netlist.is_file():
            raise BenchError(f"no netlist {args.netlist}: run make extract")
        sha = digest(args.netlist)
        points = grid(args.low, args.high)
        found, (runs, reused) = sweep(points, args.netlist, args.buffer, args.work, args.jobs or cores(), args.reuse)
    except (SimulationError, OSError) as error:
        print(f"corners: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    cost = cost_text(f"{len(points)} points", runs, reused, args.work, started, args.jobs or cores())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(found, shown(args.netlist), sha, cost, args.low, args.high))
    print(f"corners: wrote {args.out} ({cost})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
