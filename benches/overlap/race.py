"""A shift register of extracted at_dfxtp_ov_1 against OpenSTA's hold check on the shipped Liberty: every capture
that goes wrong in ngspice where OpenSTA passes the flop-to-flop path."""

import argparse
import concurrent.futures
import dataclasses
import functools
import hashlib
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from benches.kit_compare.bench import BenchError, find_subckt
from benches.overlap import bench
from simsetup import CORNERS, NUMBER, Corner, SimulationError, cores, kit_root, parse, simulate, transient

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = bench.CELL
KIT = "sky130_fd_sc_hd"
DRIVER = f"{KIT}__buf_1"
RECEIVER = f"{KIT}__inv_1"
# the kit's clock buffers that bring eight of these flops' CLK within the Liberty's 160 ps (clkbuf_4 alone gives
# 245 to 368 ps at ff, tt and ss)
BUFFERS = (f"{KIT}__clkbuf_8", f"{KIT}__clkbuf_16")
RAMP = "ramp"
HEADER = "race_chain: written by benches/overlap/race.py, do not edit"

# the kit's Liberty of each corner, for the driver and the receiver
KIT_LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_100C_1v95"}

# the register: D of the first flop from buf_1, each Q straight into the next D, the last Q into inv_1
STAGES = 8
PERIOD = 5e-9
HIGH = 2.5e-9
FIRST = 2e-9  # CLK's first rising midpoint
BITS = (1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0)
LEAD = 2  # zeros ahead of the pattern; captures are judged from the edge after them
CHECK_BEFORE = 0.4e-9  # each Q is read this long before a rising midpoint
SETTLED = 0.1  # of VDD
MAX_STEP = 5e-12
DATA_RAMP = 50e-12

# CLK: a straight ramp of the slew asked for, or a kit clock buffer whose input is a ramp of INPUT_SLEW and whose
# output carries the flops' CLK pins and a capacitor. The capacitor is interpolated from LOADS to give the slew
# asked for at the first edge; the slews of every edge as run are what OpenSTA is given.
INPUT_SLEW = 100  # ps
LOADS = (0.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0, 512.0)  # fF
# The flops load CLK less once they hold the pattern than at power-up, so where the judged edges' mean rise is
# further than this fraction from the slew asked for, the capacitor moves by the difference over the load deck's
# slope and the register runs again, at most this many times.
BUFFER_MATCH = 0.03
BUFFER_TRIES = 2

# sign-off runs the race where it binds, at ff: behind clkbuf_8 across the top of the CLK range, where the
# register raced through with OpenSTA's hold check passing, and a straight ramp at the top
SIGNOFF_POINTS = ((f"{KIT}__clkbuf_8", 140), (f"{KIT}__clkbuf_8", 150), (RAMP, 160))
# make race: every corner of the Liberty, from ramps and from the kit's clock buffers
SWEEP_SLEWS = (20, 50, 100, 130, 140, 150, 160)
STA_TIMEOUT = 120  # s


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    kind: str  # RAMP or a kit clock buffer
    slew: int  # ps, 20-80%, asked for

    @property
    def short(self):
        return self.kind.removeprefix(KIT + "__")

    @property
    def tag(self):
        return f"{self.corner}_{self.short}_{self.slew:03d}"

    @property
    def name(self):
        return f"{self.corner}, CLK {self.short} {self.slew} ps"


def edges():
    return LEAD + len(BITS)


def data_bits():
    return (0,) * LEAD + BITS


def midpoint(edge):
    return FIRST + edge * PERIOD


def check_time(edge):
    """When each Q is read for what it took at edge: just before the next edge."""
    return midpoint(edge + 1) - CHECK_BEFORE


def kind_of(word):
    """A clock kind from its name, with or without the kit's prefix."""
    kind = word if word == RAMP or word.startswith(KIT + "__") else f"{KIT}__{word}"
    if kind != RAMP and kind not in BUFFERS:
        raise BenchError(f"no clock kind '{word}': ramp or one of {', '.join(b.removeprefix(KIT + '__') for b in BUFFERS)}")
    return kind


# netlists

def cut_subckt(path, cell):
    """One subcircuit's text and its ports, from a file that may hold other cells."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}: run 'make extract'")
    body = find_subckt(path, cell)
    return body, re.sub(r"\n\+", " ", body).splitlines()[0].split()[2:]


@dataclasses.dataclass
class Work:
    corner: Corner
    folder: pathlib.Path
    header: pathlib.Path
    files: dict  # cell: (path of its copy, ports)
    reuse: bool = False
    runs: int = 0
    reused: int = 0

    def run(self, folder, text):
        """ngspice on the deck in folder; with reuse, the log of an earlier run of the same deck there, where
        the copies that it includes are unchanged (prepare checks them) and the run went through."""
        place = self.folder / folder
        self.runs += 1
        if self.reuse and (place / "deck.sp").is_file() and (place / "ngspice.log").is_file():
            log = (place / "ngspice.log").read_text()
            if (place / "deck.sp").read_text() == text and log.rstrip().endswith(bench.FINISHED):
                self.reused += 1
                return 0, log
        return simulate(place, text)

    def include(self, *cells):
        return [f".include {self.files[cell][0]}" for cell in cells]

    def instance(self, name, cell, nets):
        ports = self.files[cell][1]
        missing = [port for port in ports if port.upper() not in nets]
        if missing:
            raise BenchError(f"{cell}: no net for port {' '.join(missing)}")
        return f"x{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"


def prepare(corner, netlist, extracted, folder, header=None, reuse=False):
    """Copies of every netlist that the decks include, read once so that a netlist written meanwhile cannot mix
    into one result, and the corner's MOSFET models unless a header is given. With reuse, every copy that the
    folder already holds must be the same."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    def write(path, content):
        bench.write_copy(path, content, reuse)

    if header is None:
        header = folder / "header.spice"
        write(header, bench.own_header(corner))
    elif not pathlib.Path(header).is_file():
        raise BenchError(f"no header {header}")
    else:
        given = bench.header_vdd(pathlib.Path(header).read_text())
        if given is not None and abs(given - corner.vdd) > 1e-6:
            raise BenchError(f"{header} sets vdd={given:g}, and the corner {corner.name} is {corner.vdd:g} V")
    sources = {CELL: pathlib.Path(netlist)}
    sources.update({cell: pathlib.Path(extracted) / f"{cell}.spice" for cell in (DRIVER, RECEIVER, *BUFFERS)})
    files = {}
    for cell, source in sources.items():
        text, ports = cut_subckt(source, cell)
        copy = folder / f"{cell}.spice"
        write(copy, text)
        files[cell] = (copy, ports)
    if sorted(port.upper() for port in files[CELL][1]) != sorted(bench.PORTS):
        raise BenchError(f"{netlist}: ports {' '.join(files[CELL][1])} are not {' '.join(bench.PORTS)}")
    return Work(corner, folder, pathlib.Path(header).resolve(), files, reuse)


# decks

def ramp(slew, vdd, count):
    """CLK as straight ramps of the 20-80% slew in ps, rising at each midpoint."""
    full = slew * 1e-12 * bench.FULL_RAMP
    pairs = [(0, 0)]
    for edge in range(count):
        for middle, start, end in ((midpoint(edge), 0, vdd), (midpoint(edge) + HIGH, vdd, 0)):
            pairs += [(middle - full / 2, start), (middle + full / 2, end)]
    return bench.points(pairs)


def clock_lines(work, point, load):
    vdd = work.corner.vdd
    if point.kind == RAMP:
        return [f"vclk clk 0 pwl({ramp(point.slew, vdd, edges())})"]
    nets = dict(A="clkin", VGND="0", VNB="0", VPB="vpwr", VPWR="vpwr", X="clk")
    return [f"vclkin clkin 0 pwl({ramp(INPUT_SLEW, vdd, edges())})", work.instance("buf", point.kind, nets),
            f"cclk clk 0 {load}"]


def data_pwl(vdd):
    """buf_1's input: each bit a quarter period before its edge."""
    pairs, now = [(0, 0)], 0
    for edge, bit in enumerate(data_bits()):
        if bit != now:
            middle = midpoint(edge) - PERIOD / 4
            pairs += [(middle - DATA_RAMP / 2, now * vdd), (middle + DATA_RAMP / 2, bit * vdd)]
            now = bit
    return bench.points(pairs)


def register(work):
    """The driver, the flops and the receiver: flop k takes d{k} and drives d{k+1}."""
    supply = dict(VGND="0", VNB="0", VPB="vpwr", VPWR="vpwr")
    lines = [work.instance("drv", DRIVER, dict(supply, A="din", X="d0"))]
    for stage in range(STAGES):
        lines.append(work.instance(f"f{stage}", CELL, dict(supply, CLK="clk", D=f"d{stage}", Q=f"d{stage + 1}")))
    return lines + [work.instance("rcv", RECEIVER, dict(supply, A=f"d{STAGES}", Y="out"))]


def opening(work, title, cells):
    return [f"* race chain: {title} at {work.corner.name}", f".include {work.header}", *work.include(*cells),
            ".option noinit", "", "vpwr vpwr 0 {vdd}"]


def cells_of(point):
    return (CELL, DRIVER, RECEIVER) + (() if point.kind == RAMP else (point.kind,))


def load_deck(work, point):
    """The register behind the buffer, D held at 0, with each of LOADS on CLK in turn; each load echoes 'load C
    SLEW': C in fF, and CLK's 20-80% rise at the first edge in s (-1 where it did not reach 80%)."""
    vdd = work.corner.vdd
    lines = opening(work, f"the load of {point.short} for {point.slew} ps", cells_of(point))
    lines.insert(3, ".param cload=0")
    lines += [*clock_lines(work, point, "{cload*1e-15}"), "vdin din 0 0", *register(work), "",
              ".control", *bench.CONTROL]
    for load in LOADS:
        lines += [f"alterparam cload = {load:g}", "reset", "save v(clk)",
                  transient(midpoint(0) + HIGH, MAX_STEP, "0.1p"),
                  "let slew = -1",
                  bench.crossing("slew", "v(clk)", 0.2 * vdd, "rise", "v(clk)", 0.8 * vdd, "rise", 0.0),
                  f'echo "load {load:g} $&slew"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_loads(log, where):
    found = [(load, slew * 1e12 if slew > 0 else None) for load, slew in bench.echoed(log, "load", 2, where)]
    if [load for load, _ in found] != [float(f"{load:g}") for load in LOADS]:
        raise BenchError(f"{where}: the load deck ran {len(found)} of {len(LOADS)} loads")
    return found


def chain_deck(work, point, load):
    """The register through the pattern, and the names of its measurements: 'clk{e}' is CLK's 20-80% rise at
    edge e, and 'q{k}_{e}' node d{k} read before edge e + 1."""
    vdd = work.corner.vdd
    lines = opening(work, f"{STAGES} flops, {point.name}", cells_of(point))
    lines += [*clock_lines(work, point, f"{load:g}f"), f"vdin din 0 pwl({data_pwl(vdd)})", *register(work), ""]
    statements = []
    for edge in range(edges()):
        statements.append(bench.crossing(f"clk{edge}", "v(clk)", 0.2 * vdd, "rise", "v(clk)", 0.8 * vdd, "rise",
                                         midpoint(edge) - PERIOD / 4))
        statements += [bench.level(f"q{node}_{edge}", f"v(d{node})", check_time(edge)) for node in range(STAGES + 1)]
    saves = " ".join(f"v(d{node})" for node in range(STAGES + 1))
    lines += [".control", *bench.CONTROL, f"save v(clk) {saves}", transient(check_time(edges() - 1), MAX_STEP, "0.1p"),
              *statements, ".endc", ".end", ""]
    return "\n".join(lines), [statement.split()[2] for statement in statements]


# judgement

def bit_of(volts, vdd):
    """0 or 1 for a level within SETTLED of a rail, None between."""
    if abs(volts) <= SETTLED * vdd:
        return 0
    if abs(volts - vdd) <= SETTLED * vdd:
        return 1
    return None


def wrong_captures(levels, vdd):
    """(stage, edge) of every capture that went wrong: the stage's Q after the edge is not the level that its D
    held before it (d{stage} read before the edge, which is q{stage}_{edge - 1}), or lies between the rails. A D
    between the rails is wrong only where it is not the Q of a capture already counted. Captures are judged from
    edge LEAD on, when every flop has taken a known level."""
    wrong = set()
    for edge in range(LEAD, edges()):
        for stage in range(STAGES):
            held = bit_of(levels[f"q{stage}_{edge - 1}"], vdd)
            took = bit_of(levels[f"q{stage + 1}_{edge}"], vdd)
            if held is None and (stage - 1, edge - 1) in wrong:
                continue
            if held is None or took is None or took != held:
                wrong.add((stage, edge))
    return sorted(wrong)


# OpenSTA

STA_SCRIPT = """\
read_liberty {kit}
read_liberty {liberty}
read_verilog {verilog}
link_design race_chain
create_clock -name clk -period {period} [get_ports CLK]
set_input_delay 0 -clock clk [get_ports D]
set_cmd_units -time ns
foreach slew {{{slews}}} {{
  set_clock_transition $slew [get_clocks clk]
  set ends [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1 \\
    -unique_paths_to_endpoint]
  puts "PATHS $slew [llength $ends]"
  foreach end $ends {{
    puts "HOLD $slew [get_full_name [get_property $end endpoint]] \\
[get_full_name [get_property $end startpoint]] [get_property $end slack]"
  }}
}}
puts "DONE"
"""


def verilog():
    names = [f"d{node}" for node in range(STAGES + 1)] + ["out"]
    lines = ["module race_chain (CLK, D, Q);", "  input CLK, D;", "  output Q;", f"  wire {', '.join(names)};",
             f"  {DRIVER} drv (.A(D), .X(d0));"]
    lines += [f"  {CELL} f{stage} (.CLK(CLK), .D(d{stage}), .Q(d{stage + 1}));" for stage in range(STAGES)]
    lines += [f"  {RECEIVER} rcv (.A(d{STAGES}), .Y(out));", "  assign Q = out;", "endmodule", ""]
    return "\n".join(lines)


def read_sta(text, slews, where):
    """{(slew in ps as given, stage): hold slack in ps} of the path from flop stage - 1 into flop stage, for every
    slew given, from the script's tagged lines. Every flop-to-flop path must be there once at each slew, every
    tagged line must read, and paths that end or start elsewhere (the driver's) are left out."""
    slacks, counts, done = {}, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("PATHS", "HOLD", "DONE"):
            continue
        if done:
            raise BenchError(f"{where}: output after DONE: {line!r}")
        if words == ["DONE"]:
            done = True
            continue
        slew = slews.get(words[1]) if len(words) > 1 else None
        if words[0] == "PATHS" and len(words) == 3 and slew is not None and words[2].isdigit():
            counts[slew] = int(words[2])
        elif words[0] == "HOLD" and len(words) == 5 and slew is not None and slew in counts:
            end = re.fullmatch(r"f(\d+)/D", words[2])
            if end is None or end[1] == "0":
                continue
            start = re.fullmatch(r"f(\d+)/(CLK|Q)", words[3])
            if start is None or int(start[1]) != int(end[1]) - 1:
                raise BenchError(f"{where}: a hold path from {words[3]} into {words[2]}")
            if not NUMBER.fullmatch(words[4]) or not math.isfinite(float(words[4])):
                raise BenchError(f"{where}: a slack that is not a number: {line!r}")
            key = (slew, int(end[1]))
            if key in slacks:
                raise BenchError(f"{where}: the path into {words[2]} is given twice at {words[1]} ns")
            slacks[key] = float(words[4]) * 1e3
        else:
            raise BenchError(f"{where}: a line of OpenSTA's output that is not understood: {line!r}")
    if not done:
        raise BenchError(f"{where}: OpenSTA's output ends before DONE")
    for slew in slews.values():
        missing = [stage for stage in range(1, STAGES) if (slew, stage) not in slacks]
        if missing:
            raise BenchError(f"{where}: no hold path into f{missing[0]}/D at a CLK slew of {slew:.1f} ps")
    return slacks


def kit_liberty(corner):
    """The kit's Liberty of the corner, for buf_1 and inv_1."""
    if corner not in KIT_LIBERTY:
        raise BenchError(f"no kit Liberty for the corner {corner}: one of {', '.join(KIT_LIBERTY)}")
    _, folder = kit_root()
    path = folder / "libs.ref" / KIT / "lib" / f"{KIT}__{KIT_LIBERTY[corner]}.lib"
    if not path.is_file():
        raise BenchError(f"no kit Liberty {path}")
    return path


def sta(liberty, kit, slews, folder):
    """OpenSTA's hold slack in ps of each flop-to-flop path at each CLK slew in ps, with CLK ideal and no wire:
    {(slew, stage): slack}."""
    liberty = pathlib.Path(liberty).resolve()
    if not liberty.is_file():
        raise BenchError(f"no Liberty {liberty}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "race_chain.v").write_text(verilog())
    given = {f"{slew / 1000:.6f}": slew for slew in sorted(set(slews))}
    script = STA_SCRIPT.format(kit=pathlib.Path(kit).resolve(), liberty=liberty, verilog=folder / "race_chain.v",
                               period=f"{PERIOD * 1e9:g}", slews=" ".join(given))
    (folder / "sta.tcl").write_text(script)
    try:
        run = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", str(folder / "sta.tcl")], cwd=folder,
                             capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}: OpenSTA ran longer than {STA_TIMEOUT} s") from None
    log = folder / "sta.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{log}: OpenSTA ended with status {run.returncode}")
    complaints = [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*(Warning|Error)", line)]
    if complaints:
        raise BenchError(f"{log}: {complaints[0].strip()}")
    return read_sta(run.stdout, given, log)


# one point

@dataclasses.dataclass(frozen=True)
class Result:
    point: Point
    load: float  # fF on CLK besides the flops
    rises: tuple  # ps, CLK's 20-80% rise at each edge as run
    wrong: tuple  # (stage, edge) of every wrong capture
    slacks: dict  # (stage, edge): OpenSTA's hold slack in ps of the path into stage at that edge's CLK slew
    allowed: tuple = (0.0, math.inf)  # ps, the CLK slews that the Liberty allows

    def inside(self, edge):
        low, high = self.allowed
        return low <= clock_slew(self.rises, edge) <= high

    def passed_wrong(self):
        """The wrong captures that OpenSTA passes: the path into the stage has a hold slack of 0 or more at the
        CLK slew of the edge, and the Liberty allows that slew (beyond it OpenSTA's max_transition check fails).
        The first stage's D comes from buf_1, not a flop, so its wrong captures always count."""
        return [(stage, edge) for stage, edge in self.wrong
                if stage == 0 or (self.slacks[(stage, edge)] >= 0 and self.inside(edge))]

    def outside(self):
        """The judged edges whose CLK slew the Liberty does not allow."""
        return [edge for edge in range(LEAD, edges()) if not self.inside(edge)]

    def least_slack(self):
        return min(self.slacks.values())

    def line(self):
        wrong = ",".join(f"f{stage}@e{edge}" for stage, edge in self.wrong) or "none"
        judged = self.rises[LEAD:]
        outside = self.outside()
        return (f"{self.point.name}: load {self.load:.1f} fF, CLK rise {min(judged):.1f} to {max(judged):.1f} ps"
                + (f" ({len(outside)} edges outside the Liberty's range)" if outside else "")
                + f", least OpenSTA hold slack {self.least_slack():.2f} ps, {len(self.wrong)} wrong captures "
                  f"({wrong}), {len(self.passed_wrong())} of them on a path that OpenSTA passes")


def clock_slew(rises, edge):
    """The CLK slew that OpenSTA is given for an edge, in ps to 0.1 ps."""
    return round(rises[edge], 1)


def judged_slews(rises):
    return [clock_slew(rises, edge) for edge in range(LEAD, edges())]


def judge(point, load, values, vdd, by_slew, allowed):
    """A point's Result from its measurements and OpenSTA's slacks at each slew: each capture takes the slack
    at its own edge's CLK slew."""
    rises = tuple(values[f"clk{edge}"] * 1e12 for edge in range(edges()))
    slacks = {(stage, edge): by_slew[(clock_slew(rises, edge), stage)]
              for stage in range(1, STAGES) for edge in range(LEAD, edges())}
    return Result(point, load, rises, tuple(wrong_captures(values, vdd)), slacks, allowed)


def load_table(work, point):
    """The load deck's (load in fF, first edge's slew in ps) pairs behind the point's buffer."""
    where = f"{work.corner.name}, {point.name}"
    code, log = work.run(pathlib.Path(point.tag) / "load", load_deck(work, point))
    parse(code, log, [], where)
    return read_loads(log, where)


@functools.lru_cache(maxsize=None)
def clock_range(liberty):
    """(low, high) in ps of the CLK slews that our Liberty allows the flop, as the block's slew check reads them;
    read once for each Liberty."""
    path = ROOT / "block" / "clk_slew.py"
    spec = importlib.util.spec_from_file_location("clk_slew", path)
    clk_slew = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(clk_slew)
    try:
        low, high, _ = clk_slew.stated_range(liberty, CELL, "CLK")
    except (clk_slew.Undecided, ValueError) as error:
        raise BenchError(f"the CLK slew range of {liberty}: {error}") from None
    return low * 1e3, high * 1e3


def run_point(work, point, liberty, kit):
    """The register at the point. Behind a buffer, the capacitor comes from the load deck and moves until the
    judged edges' mean rise is within BUFFER_MATCH of the slew asked for, or the buffer alone is slower."""
    where = f"{work.corner.name}, {point.name}"
    load, slope, table = 0.0, None, None
    if point.kind != RAMP:
        table = load_table(work, point)
        load, slope = bench.choose_load(table, point.slew, where)
        if slope is None:
            (first, fast), (second, slow) = table[:2]
            slope = (slow - fast) / (second - first) if fast is not None and slow is not None else None
        load = round(load, 3)
    for attempt in range(BUFFER_TRIES + 1):
        text, names = chain_deck(work, point, load)
        code, log = work.run(pathlib.Path(point.tag) / ("chain" if not attempt else f"chain{attempt}"), text)
        values = parse(code, log, names, where)
        slews = judged_slews(tuple(values[f"clk{edge}"] * 1e12 for edge in range(edges())))
        mean = sum(slews) / len(slews)
        if point.kind == RAMP or abs(mean - point.slew) <= BUFFER_MATCH * point.slew or (load == 0 and mean > point.slew):
            break
        if attempt == BUFFER_TRIES or not slope or slope <= 0:
            raise BenchError(f"{where}: with {load:g} fF the judged edges' mean CLK rise is {mean:.1f} ps, not "
                             f"within {BUFFER_MATCH:.0%} of {point.slew} ps")
        load = round(max(0.0, load + (point.slew - mean) / slope), 3)
    by_slew = sta(liberty, kit, slews, work.folder / point.tag / "sta")
    return judge(point, load, values, work.corner.vdd, by_slew, clock_range(liberty))


def measure(points, netlist, extracted, liberties, folder, jobs, header=None, reuse=False):
    """Every point's Result, in the order given, and the numbers of ngspice runs and of those reused; liberties
    maps each corner to our Liberty there. Every point runs, so that one run names every point that could not be
    measured; a point given twice runs once."""
    points = list(dict.fromkeys(points))
    works = {}
    for point in points:
        if point.corner not in works:
            works[point.corner] = prepare(CORNERS[point.corner], netlist, extracted, pathlib.Path(folder) / point.corner,
                                          header, reuse)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_point, works[point.corner], point, liberties[point.corner],
                               kit_liberty(point.corner)) for point in points]
        found, errors = [], []
        for point, future in zip(points, futures):
            try:
                found.append(future.result())
            except SimulationError as error:
                errors.append(f"{point.name}: {' '.join(str(error).split())}")
    if errors:
        raise BenchError(f"{len(errors)} of {len(points)} points could not be measured: " + "; ".join(errors))
    return found, (sum(work.runs for work in works.values()), sum(work.reused for work in works.values()))


def figures(results):
    """The spec row's figure, wrong captures on paths that OpenSTA passes, and beside it every wrong capture and
    the least hold slack."""
    return {"sta_passed_wrong": sum(len(result.passed_wrong()) for result in results),
            "wrong_captures": sum(len(result.wrong) for result in results),
            "least_slack_ps": min(result.least_slack() for result in results)}


# the report of make race

def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(results, netlist, liberties, cost):
    lines = [HEADER, f"netlist {shown(netlist)} sha256 {digest(netlist)}"]
    lines += [f"liberty {corner} {shown(path)} sha256 {digest(path)}" for corner, path in sorted(liberties.items())]
    lines += [f"cost {cost}", "",
              f"{STAGES} flops in a row, D of the first from buf_1 and the last Q into inv_1, {len(BITS)} bits at "
              f"{PERIOD * 1e9:g} ns after {LEAD} zeros. A ramp or a kit clock buffer drives CLK; the buffer's input "
              f"is a {INPUT_SLEW} ps ramp and a capacitor on its output brings the judged edges' mean rise within "
              f"{BUFFER_MATCH:.0%} of the slew asked for, or is left out where the buffer alone is slower. clk_ps is CLK's "
              "20-80% rise as run, least and greatest over the judged edges, and outside counts the edges whose rise "
              "the Liberty's CLK range does not hold. slack_ps is OpenSTA's least hold slack "
              "of a flop-to-flop path on the corner's Liberty at those slews, with no skew and no wire. wrong lists "
              "each flop that took a level other than its D's, with its edge; passed counts those on a path that "
              "OpenSTA passes at that edge's slew inside the Liberty's CLK range.", "", "[points]",
              "corner clock slew load_ff clk_min_ps clk_max_ps outside slack_ps wrong passed"]
    for result in results:
        judged = result.rises[LEAD:]
        wrong = ",".join(f"f{stage}@e{edge}" for stage, edge in result.wrong) or "none"
        lines.append(f"{result.point.corner} {result.point.short} {result.point.slew} {result.load:.1f} "
                     f"{min(judged):.1f} {max(judged):.1f} {len(result.outside())} {result.least_slack():.2f} "
                     f"{wrong} {len(result.passed_wrong())}")
    found = figures(results)
    lines += ["", "[verdict]", f"points {len(results)}",
              f"wrong captures {found['wrong_captures']}",
              f"wrong captures on a path that OpenSTA passes {found['sta_passed_wrong']}", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Report:
    netlist: str  # sha256
    liberties: dict  # corner: sha256
    points: int
    wrong: int
    passed_wrong: int


def read_report(path):
    """The hashes and the verdict of a report that make race wrote; a missing or garbled part is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no report {path}: run make race")
    text = path.read_text()
    if text.splitlines()[:1] != [HEADER]:
        raise BenchError(f"{path}: the first line is not '{HEADER}'")
    netlist = re.findall(r"(?m)^netlist \S+ sha256 ([0-9a-f]{64})$", text)
    liberties = dict(re.findall(r"(?m)^liberty (\w+) \S+ sha256 ([0-9a-f]{64})$", text))
    if len(netlist) != 1:
        raise BenchError(f"{path}: no 'netlist ... sha256' line")
    if not liberties:
        raise BenchError(f"{path}: no 'liberty ... sha256' line")
    verdict = text.split("\n[verdict]\n", 1)
    if len(verdict) != 2:
        raise BenchError(f"{path}: no [verdict] section")
    found = {}
    for key, pattern in (("points", r"points (\d+)"), ("wrong", r"wrong captures (\d+)"),
                         ("passed_wrong", r"wrong captures on a path that OpenSTA passes (\d+)")):
        match = re.search(rf"(?m)^{pattern}$", verdict[1])
        if not match:
            raise BenchError(f"{path}: the verdict has no line '{pattern}'")
        found[key] = int(match[1])
    rows = verdict[0].split("\n[points]\n", 1)
    if len(rows) != 2 or len([line for line in rows[1].splitlines()[1:] if line.strip()]) != found["points"]:
        raise BenchError(f"{path}: the [points] section does not hold the {found['points']} points of the verdict")
    return Report(netlist[0], liberties, **found)


# entry points

def signoff_run():
    """Under signoff: SIGNOFF_POINTS at the corner that signoff names, with our Liberty of that corner."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set: run under signoff, or give --corner")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise BenchError(f"SIGNOFF_CORNER is {corner}, not one of {', '.join(CORNERS)}")
    given = CORNERS[corner]
    if (abs(float(os.environ.get("SIGNOFF_VDD", given.vdd)) - given.vdd) > 1e-6
            or abs(float(os.environ.get("SIGNOFF_TEMP", given.temp)) - given.temp) > 1e-6):
        raise BenchError(f"signoff's corner {corner} is not {given}")
    points = [Point(corner, kind, slew) for kind, slew in SIGNOFF_POINTS]
    results, _ = measure(points, os.environ["SIGNOFF_NETLIST"], ROOT / "build" / "extracted",
                         {corner: ROOT / "lib" / f"at_sc_{corner}.lib"}, os.environ["SIGNOFF_DIR"], cores(),
                         os.environ["SIGNOFF_HEADER"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.overlap.race", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", choices=sorted(KIT_LIBERTY),
                        help="run outside signoff at these corners (repeat for more)")
    parser.add_argument("--kind", action="append", help="ramp or a kit clock buffer (default: all)")
    parser.add_argument("--slew", type=int, action="append", help="CLK slews in ps (default: the sweep's)")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--extracted", type=pathlib.Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--liberty", type=pathlib.Path, default=ROOT / "lib",
                        help="the folder of at_sc_CORNER.lib")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "race")
    parser.add_argument("--out", type=pathlib.Path, help="write the report here")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--reuse", action="store_true",
                        help="take the log of every run whose deck and included files in --work are unchanged")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.out and not args.corner:
            raise BenchError("--out writes the report of a run outside signoff: give --corner too")
        if args.corner:
            kinds = [kind_of(word) for word in args.kind or [RAMP, *BUFFERS]]
            points = [Point(corner, kind, slew) for corner in args.corner for kind in kinds
                      for slew in args.slew or SWEEP_SLEWS]
            liberties = {corner: args.liberty / f"at_sc_{corner}.lib" for corner in args.corner}
            results, (runs, reused) = measure(points, args.netlist, args.extracted, liberties, args.work,
                                              args.jobs or cores(), reuse=args.reuse)
        else:
            results = signoff_run()
    except (SimulationError, OSError, ValueError) as error:
        print(f"race: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for result in results:
        print(result.line())
    found = figures(results)
    print(f"sta_passed_wrong = {found['sta_passed_wrong']}")
    print(f"wrong_captures = {found['wrong_captures']}")
    print(f"least_slack_ps = {found['least_slack_ps']:.2f}")
    if args.out:
        used = os.times()
        cost = (f"{len(results)} points, {runs} ngspice runs"
                + (f" ({reused} of them logs of an earlier run in {args.work.name}, not timed here)" if reused else "")
                + f", {(used.children_user + used.children_system) / 60:.1f} core-minutes with OpenSTA, "
                  f"{(time.monotonic() - started) / 60:.1f} minutes with {args.jobs or cores()} jobs")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(report(results, args.netlist, liberties, cost))
        print(f"race: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
