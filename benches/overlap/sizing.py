"""Joint sizing of at_dfxtp_ov_1 on copies of its extracted netlist.

Each variant edits device sizes in a copy of the netlist: the stack's finger width (drain and source areas
scaled with it), the clock inverter NMOS's length, and the lengths of M6 and M7, each on its own. Wiring stays
as drawn, and the stack keeps its two drawn fingers, so a stack wider than two fingers of 0.65 um is an
electrical stand-in for the three fingers that would draw it. A full corner sweep of the drawn cell
(benches/overlap/corners.py) names the binding points: the worst point of each of the three bounds and every
point whose margin of that bound lies within WITHIN ps of it. With a narrower CLK range (--low, --high), the
points at the sweep's lowest, middle and highest slew move to the new range's. Each variant runs the overlap
bench at those points, CLK from a straight ramp or from clkbuf_8 as the point says; a point that binds only
the race bound runs without the TC1 search. It also runs at one reference point, where V1's least level and
the DUT's supply current in a capture of 0 after a 1 are read. Each variant reports its CLK pin capacitance at
tt (char's pin measurement) and its width in sites (the generator's stick step on a copy of the schematic
with the same sizes, three stack fingers where two do not hold the width); a variant that the stick step
cannot draw is never chosen.
"""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from simsetup import SimulationError, cores
from benches.overlap import bench, corners

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = "at_dfxtp_ov_1"
HEADER = "overlap_sizing: written by benches/overlap/sizing.py, do not edit"
WITHIN = 20.0  # ps: the points within this of a bound's worst point bind that bound too
REFERENCE = corners.Point("tt", 25, 1.80, "ramp", 160)
# signoff's two corners are a floor: the locked spec rows take the three margins at tt and ss over the bench's
# CLK slews with straight ramps, so a variant must hold all three there to be drawn
FLOOR = tuple(corners.Point(corner.process, int(corner.temp), corner.vdd, "ramp", slew)
              for corner in (bench.CORNERS["tt"], bench.CORNERS["ss"]) for slew in bench.SLEWS)
STICK_TIMEOUT = 1800


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    stack_w: float = None   # width of each stack finger, um
    clkb_l: float = None    # clock inverter NMOS length, um
    m6_l: float = None      # M6 (gate CLK) length, um
    m7_l: float = None      # M7 (gate V1) length, um


def joint(stack_ws, clkb_ls, m6_ls, m7_ls):
    """Every combination of the given sizes, named by them."""
    return tuple(Variant(f"W {w:g} Linv {inv:g} L6 {m6:g} L7 {m7:g}", w, inv, m6, m7)
                 for w in stack_ws for inv in clkb_ls for m6 in m6_ls for m7 in m7_ls)


# The netlist as extracted; the inverter NMOS longer a step at a time, which buys capture with race margin; and
# M6 and M7 shorter, which give the N row back the length that the inverter NMOS takes.
STUDY = ((Variant("as extracted"),) + joint((0.65,), (1.55, 1.6, 1.65, 1.7), (1.0,), (0.85,))
         + joint((0.65,), (1.7,), (0.85,), (0.85, 0.7)) + joint((0.65,), (1.7,), (1.0,), (0.7,))
         + joint((0.65,), (1.8,), (0.85,), (0.7,)))


# the extracted netlist

def devices(text):
    """(line number, drain, gate, source, model) of every MOS device line, nets in lower case."""
    found = []
    for number, line in enumerate(text.splitlines()):
        parsed = bench.device(line)
        if parsed and "fet" in parsed[2]:
            name, (drain, gate, source, _), model = parsed
            found.append((number, drain, gate, source, model))
    return found


def roles(text):
    """Line numbers of the stack devices, the clock inverter NMOS, M6 and M7."""
    found = devices(text)
    stack_nets = {net for _, d, g, s, _ in found if g == "d" for net in (d, s)} - {"v1", "vgnd"}
    stack = [n for n, d, g, s, _ in found if g in ("d", "clkb") or (g == "clk" and {d, s} & stack_nets)]
    inverter = [n for n, d, g, s, model in found if g == "clk" and "clkb" in (d, s) and "nfet" in model]
    m7 = [n for n, d, g, s, model in found if g == "v1" and "nfet" in model]
    hold_nets = {net for n, d, g, s, _ in found if n in m7 for net in (d, s)} - {"qi", "vgnd"}
    m6 = [n for n, d, g, s, model in found if "nfet" in model and g == "clk" and {d, s} & hold_nets]
    if len(stack) != 6 or len(inverter) != 1 or len(m6) != 1 or len(m7) != 1:
        raise SizingError(f"expected 6 stack devices, 1 inverter NMOS, M6 and M7; found "
                          f"{len(stack)}, {len(inverter)}, {len(m6)} and {len(m7)}")
    return {"stack": stack, "inverter": inverter, "m6": m6, "m7": m7}


def resized(line, width=None, length=None):
    params = dict(re.findall(r"(\w+)=(\S+)", line))
    if width is not None:
        scale = width / float(params["w"])
        for key in ("ad", "as"):
            if key in params:
                line = re.sub(rf"\b{key}=\S+", f"{key}={float(params[key]) * scale:.6g}", line)
        line = re.sub(r"\bw=\S+", f"w={width:g}", line)
    if length is not None:
        line = re.sub(r"\bl=\S+", f"l={length:g}", line)
    return line


def sizes_by_role(variant):
    return {"stack": (variant.stack_w, None), "inverter": (None, variant.clkb_l), "m6": (None, variant.m6_l),
            "m7": (None, variant.m7_l)}


def variant_netlist(text, variant):
    lines = text.splitlines()
    for role, numbers in roles(text).items():
        width, length = sizes_by_role(variant)[role]
        for number in numbers:
            lines[number] = resized(lines[number], width=width, length=length)
    return "\n".join(lines) + "\n"


def drawn_sizes(text):
    """The drawn cell's stack finger width and the three lengths, from its netlist."""
    lines = text.splitlines()
    found = roles(text)

    def value(number, key):
        return float(re.search(rf"\b{key}=(\S+)", lines[number])[1])

    widths = {value(number, "w") for number in found["stack"]}
    if len(widths) != 1:
        raise SizingError(f"the stack's fingers are not of one width: {sorted(widths)}")
    return Variant("drawn", widths.pop(), value(found["inverter"][0], "l"), value(found["m6"][0], "l"),
                   value(found["m7"][0], "l"))


# the schematic, for the width in sites

SCHEMATIC_ROLES = {"stack": ("Xmn2a", "Xmn2b", "Xmn3a", "Xmn3b", "Xmn4a", "Xmn4b"), "inverter": ("Xmn0",),
                   "m6": ("Xmn6",), "m7": ("Xmn7",)}
# the widest N finger that the row holds, um; a wider stack is drawn in as many equal fingers as it needs
FINGER_MAX = 0.65
FINGER_GRID = 0.005


def fingers(stack_w):
    """The fingers (count, width in um) that draw a stack of two fingers of stack_w."""
    count = max(2, math.ceil(2 * stack_w / FINGER_MAX - 1e-9))
    return count, math.floor(2 * stack_w / count / FINGER_GRID + 1e-9) * FINGER_GRID


def variant_schematic(text, variant):
    """The schematic with the variant's sizes. A stack wider than two fingers of FINGER_MAX gets a third finger
    (mn2c, mn4c, mn3c on nets n1c and n2c), and the fingers share the width equally."""
    lines = text.splitlines()
    seen = set()
    count, width = fingers(variant.stack_w) if variant.stack_w is not None else (2, None)
    extra = []
    for number, line in enumerate(lines):
        words = line.split()
        for role, names in SCHEMATIC_ROLES.items():
            if words and words[0] in names:
                size, length = sizes_by_role(variant)[role]
                lines[number] = resized(line, width=width if role == "stack" else size, length=length)
                seen.add(words[0])
                if role == "stack" and words[0].endswith("a"):
                    for letter in "cdefgh"[:count - 2]:
                        extra.append(re.sub(r"\b(Xmn\d|n\d)a\b", rf"\g<1>{letter}", lines[number]))
    missing = sorted(set().union(*SCHEMATIC_ROLES.values()) - seen)
    if missing:
        raise SizingError(f"the schematic has no {' '.join(missing)}")
    ends = next((number for number, line in enumerate(lines) if line.split()[:1] == [".ends"]), None)
    if ends is None:
        raise SizingError("the schematic has no .ends")
    return "\n".join(lines[:ends] + extra + lines[ends:]) + "\n"


class NotDrawn(SizingError):
    """The generator's stick step found no layout for the variant."""


def sites(schematic, folder):
    """The cell's width in sites from the generator's stick step on the schematic; NotDrawn where the step
    fails."""
    folder = pathlib.Path(folder) / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(schematic)
    environ = dict(os.environ, ROUTE_JOBS="1", PYTHONPATH=str(ROOT),
                   NUMBA_CACHE_DIR=os.environ.get("NUMBA_CACHE_DIR", str(ROOT / "build" / "numba")))
    try:
        run = subprocess.run([sys.executable, "-m", "cellgen.stick", str(path), "--out", str(folder / "stick")],
                             cwd=ROOT, capture_output=True, text=True, timeout=STICK_TIMEOUT, env=environ)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{folder}: the stick step ran longer than {STICK_TIMEOUT} s") from None
    stick = folder / "stick" / f"{CELL}.stick"
    if run.returncode != 0 or not stick.is_file():
        reason = (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise NotDrawn(f"the stick step failed: {reason}")
    found = re.search(r"(?m)^cell \S+ sites (\d+) ", stick.read_text())
    if not found:
        raise SizingError(f"{stick}: no 'cell ... sites N' line")
    return int(found[1])


def clk_capacitance(netlist, folder):
    """CLK's rise and fall capacitance in fF at tt, as char writes them into the Liberty."""
    from char import netlist as char_netlist
    from char import pins
    from char.cells import CELLS

    cell = CELLS[CELL]
    ports = char_netlist.ports(pathlib.Path(netlist), cell)
    figures = pins.characterise(cell, "CLK", ports, bench.CORNERS["tt"], pathlib.Path(netlist), folder)
    return figures.rise_capacitance * 1e15, figures.fall_capacitance * 1e15


# the binding points

def binding(report, within=WITHIN):
    """{bound: points} from a full sweep: the worst point of each bound and every point within `within` ps of
    its margin. A point where the bench's own flop failed binds every bound."""
    found = {}
    for bound in corners.BOUNDS:
        known = [figures.margin(bound) for figures in report.points.values() if not math.isnan(figures.margin(bound))]
        floor = min(known) if known else math.inf
        found[bound] = [point for point, figures in report.points.items()
                        if math.isnan(figures.margin(bound)) or figures.margin(bound) <= floor + within]
    return found


def moved(point, sweep, low, high):
    """The point at another range: the slews of the sweep's range's ends and middle map to the new ones."""
    old = corners.slews(sweep.low, sweep.high)
    new = corners.slews(low, high)
    return dataclasses.replace(point, slew=new[old.index(point.slew)]) if point.slew in old else point


# screening

@dataclasses.dataclass
class Screened:
    variant: Variant
    least: dict        # bound: (margin or nan, Point)
    v1_least: float    # V at the reference point
    current: float     # nA at the reference point
    capacitance: tuple  # fF, rise and fall
    sites: int          # None where the generator could not draw the variant

    failed: int = 0     # binding points at which the bench's own flop failed
    floor: dict = dataclasses.field(default_factory=dict)  # bound: least margin at signoff's corners (nan: failed)

    @property
    def least_margin(self):
        """The least margin of the three bounds where known, an unknown one (a failed flop) below every number."""
        return min(-math.inf if math.isnan(margin) else margin for margin, _ in self.least.values())

    @property
    def score(self):
        """Fewer failed points first, then the greater least margin of the points that ran."""
        return (-self.failed, self.least_margin if not self.failed else self.known)

    known: float = math.nan  # the least margin over the points where the flop did not fail


def least_of(results, bound):
    """(margin, point) of the least margin of the bound over its points, a failure (nan) first."""
    chosen = None
    for point, margin in results:
        key = -math.inf if math.isnan(margin) else margin
        if chosen is None or key < chosen[0]:
            chosen = (key, margin, point)
    return chosen[1], chosen[2]


def run_point(point, work, ports, search):
    clock = bench.Clock(point.kind, point.slew, 0.0 if point.kind == "ramp" else None)
    try:
        result = bench.measure_slew(work, ports, point.slew, clock, search=search)
    except bench.CaptureError:
        return None
    return result


def screen(variants, points, netlist, schematic, buffer, folder, jobs, reuse=False):
    """Screened figures of every variant. points is {bound: [Point]}; a point that binds only the race bound runs
    without the TC1 search."""
    folder = pathlib.Path(folder)
    text = pathlib.Path(netlist).read_text()
    schematic_text = pathlib.Path(schematic).read_text()
    needs_search = {}
    for bound, bound_points in points.items():
        for point in bound_points:
            needs_search[point] = needs_search.get(point, False) or bound != "race_margin_ps"
    needs_search[REFERENCE] = needs_search.get(REFERENCE, False)
    for point in FLOOR:
        needs_search[point] = True
    tasks, works = {}, {}
    for number, variant in enumerate(variants):
        place = folder / f"v{number:02d}"
        place.mkdir(parents=True, exist_ok=True)
        path = place / f"{CELL}.spice"
        path.write_text(variant_netlist(text, variant))
        for point, search in needs_search.items():
            key = (number, point.process, point.temp, point.vdd)
            if key not in works:
                works[key] = bench.prepare(point.corner, path, place / point.corner.name, buffer=buffer, reuse=reuse)
            tasks[(number, point)] = (point, *works[key], search)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(run_point, *args) for key, args in tasks.items()}
        extras = {number: (pool.submit(clk_capacitance, folder / f"v{number:02d}" / f"{CELL}.spice",
                                       folder / f"v{number:02d}" / "clk_pin"),
                           pool.submit(sites, variant_schematic(schematic_text, variant), folder / f"v{number:02d}"))
                  for number, variant in enumerate(variants)}
        results = {key: future.result() for key, future in futures.items()}
        drawn = {}
        for number, (capacitance, width) in extras.items():
            try:
                drawn[number] = (capacitance.result(), width.result(), None)
            except NotDrawn as error:
                drawn[number] = (capacitance.result(), None, str(error))
    notes = {number: note for number, (_, _, note) in drawn.items() if note}
    extras = {number: values[:2] for number, values in drawn.items()}
    screened = []
    for number, variant in enumerate(variants):
        least = {}
        for bound, bound_points in points.items():
            margins = []
            for point in bound_points:
                result = results[(number, point)]
                margins.append((point, math.nan if result is None else result.margins[bound]))
            least[bound] = least_of(margins, bound)
        reference = results[(number, REFERENCE)]
        if reference is None:
            raise SizingError(f"{variant.name}: the flop fails at the reference point {REFERENCE.name}")
        binding_points = {point for found in points.values() for point in found}
        failed = sum(results[(number, point)] is None for point in binding_points)
        known = [results[(number, point)].margins[bound] for bound, bound_points in points.items()
                 for point in bound_points if results[(number, point)] is not None]
        floor = {bound: least_of([(point, math.nan if results[(number, point)] is None
                                   else results[(number, point)].margins[bound]) for point in FLOOR], bound)[0]
                 for bound in corners.BOUNDS}
        screened.append(Screened(variant, least, reference.v1_least, reference.current * 1e9, *extras[number],
                                 failed, floor, min(known) if known else math.nan))
    runs = sum(work.runs for work, _ in works.values())
    return screened, notes, (runs, sum(work.reused for work, _ in works.values()))


def eligible(item):
    """The generator can draw the variant, and it holds all three bounds at signoff's corners (a failed flop's
    nan margin holds nothing)."""
    return item.sites is not None and all(corners.positive(margin) for margin in item.floor.values())


def best(screened):
    """The variant of the greatest score among the eligible ones, the first of equals."""
    chosen = None
    for item in screened:
        if eligible(item) and (chosen is None or item.score > chosen.score):
            chosen = item
    if chosen is None:
        raise SizingError("no variant that the generator can draw holds the bounds at signoff's corners")
    return chosen


def point_text(point):
    return f"{point.process} {point.temp} {point.vdd:.2f} {point.kind} {point.slew}"


def report(screened, notes, sweep_sha, sweep, points, digest, shown, low, high, cost):
    lines = [HEADER,
             f"Netlist {shown}, sha256 {digest}, resized per row. Binding points from {sweep} (sha256 "
             f"{sweep_sha[:12]}): each bound's worst point and every point within {WITHIN:g} ps of it, at the CLK range "
             f"{low} to {high} ps.",
             f"Points screened: " + "; ".join(f"{bound} {len(found)}" for bound, found in points.items()) + ".",
             f"Reference point for V1 and the supply current: {REFERENCE.name}. CLK capacitance at tt, rise/fall.",
             "tt_ss_*: the least margin at signoff's corners (tt 25 C 1.80 V and ss 100 C 1.60 V, ramps of "
             + ", ".join(str(slew) for slew in bench.SLEWS) + " ps), which a drawn variant must hold.",
             f"cost {cost}",
             ""]
    heading = (f"{'variant':<32} {'W':>5} {'Linv':>5} {'L6':>5} {'L7':>5} {'sites':>5} {'clk_fF':>11} "
               f"{'v1_V':>6} {'i_nA':>6} " + " ".join(f"{bound.removesuffix('_ps'):>12}" for bound in corners.BOUNDS)
               + " " + " ".join(f"{'tt_ss_' + bound.removesuffix('_margin_ps'):>10}" for bound in corners.BOUNDS)
               + "  least (ps)")
    lines.append(heading)
    for item in screened:
        sizes = item.variant
        margins = " ".join(f"{item.least[bound][0]:>12.1f}" if bound in item.least else f"{'-':>12}"
                           for bound in corners.BOUNDS)
        width = "-" if item.sites is None else f"{item.sites:d}"
        lines.append(f"{sizes.name:<32} {sizes.stack_w:>5.2f} {sizes.clkb_l:>5.2f} {sizes.m6_l:>5.2f} "
                     f"{sizes.m7_l:>5.2f} {width:>5} {item.capacitance[0]:>5.2f}/{item.capacitance[1]:<5.2f} "
                     f"{item.v1_least:>6.3f} {item.current:>6.1f} {margins} "
                     + " ".join(f"{item.floor[bound]:>10.1f}" for bound in corners.BOUNDS)
                     + f"  {item.known:.1f}"
                     + (f", flop failed at {item.failed}" if item.failed else ""))
    chosen = best(screened)
    if notes:
        lines += ["", "Not drawn (sites '-'), so not chosen; the margins are of the resized netlist:"]
        lines += [f"{screened[number].variant.name:<32} {note}" for number, note in sorted(notes.items())]
    lines += ["", "Worst point of each bound, per variant:"]
    for item in screened:
        lines.append(f"{item.variant.name:<32} " + "; ".join(
            f"{bound.removesuffix('_ps')} {point_text(point)}" for bound, (_, point) in item.least.items()))
    lines += ["", f"chosen {chosen.variant.name}: least margin {chosen.known:.1f} ps"
              + (f" where the flop works, and it fails at {chosen.failed} points" if chosen.failed else "")
              + ("" if chosen.least_margin > 0 else ": not every bound holds at every point"), ""]
    return "\n".join(lines)


def resolved(variant, drawn):
    return Variant(variant.name, *(getattr(drawn, name) if getattr(variant, name) is None else getattr(variant, name)
                                   for name in ("stack_w", "clkb_l", "m6_l", "m7_l")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.overlap.sizing", description=__doc__.splitlines()[0])
    corners.run_arguments(parser, "overlap_sizing", "overlap_sizing.txt", "bench runs")
    parser.add_argument("--schematic", type=pathlib.Path, default=ROOT / "lib" / f"{CELL}.spice")
    parser.add_argument("--sweep", type=pathlib.Path, required=True,
                        help="the full corner sweep of the drawn cell whose binding points are screened")
    parser.add_argument("--bounds", nargs="+", choices=corners.BOUNDS, default=list(corners.BOUNDS),
                        help="the bounds whose binding points are screened (default: all three)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if not args.netlist.is_file():
            raise SizingError(f"no netlist {args.netlist}: run make extract")
        sweep = corners.read_report(args.sweep)
        text = args.netlist.read_text()
        digest = hashlib.sha256(text.encode()).hexdigest()
        order = corners.grid(args.low, args.high)
        points = {bound: sorted({moved(point, sweep, args.low, args.high) for point in found}, key=order.index)
                  for bound, found in binding(sweep).items() if bound in args.bounds}
        drawn = drawn_sizes(text)
        variants = [resolved(variant, drawn) for variant in STUDY]
        screened, notes, (runs, reused) = screen(variants, points, args.netlist, args.schematic, args.buffer,
                                                 args.work, args.jobs or cores(), args.reuse)
    except (SizingError, SimulationError, OSError) as error:
        print(f"sizing: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    cost = corners.cost_text(f"{len(variants)} variants", runs, reused, args.work, started, args.jobs or cores())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(screened, notes, sweep.sha, args.sweep, points, digest, corners.shown(args.netlist),
                               args.low, args.high, cost))
    print(f"sizing: wrote {args.out} ({cost})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
