"""Window bounds of at_dfxtp_ov_1 (TC1, TOV, TCL, TM6 + TM7) in ngspice on its extracted netlist."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import sys
import threading
import time

from benches.kit_compare.bench import BenchError
from char.cells import SLEW_MAX, SLEW_MIN
import simsetup
from simsetup import CORNERS, NUMBER, Corner, SimulationError, cores, model_library, parse, simulate

CELL = "at_dfxtp_ov_1"
CUT = "at_dfxtp_ov_1_cut"
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
CUT_NET = "clkb_cut"

# CLK slews, 20-80% in ps, over the range that the Liberty states (char.cells)
SLEWS = (SLEW_MIN, 50, 100, 130, SLEW_MAX)

# clock and data
PERIOD = 4e-9
HIGH = 2e-9
FIRST = 2e-9  # midpoint of the first rising edge, e0
EDGES = 10  # e0 and e1 settle the three flops
DATA_RAMP = 50e-12
# F0.D is 1 at e2, e3, e6 and e8, so the DUT captures 0 0 1 1 0 0 1 0 1 from e1
DATA_BITS = (0, 0, 1, 1, 0, 0, 1, 0, 1, 0)
CAPTURED = {2: 0, 3: 1, 4: 1, 5: 0, 6: 0, 7: 1, 8: 0, 9: 1}  # the DUT's Q after each checked edge
CAPTURE_EDGE = 3  # TOV, TC1 and the CLK-to-Q rise
# A race needs D to rise into a flop that captures 0. At a capture of 1 the
# falling V1 pulls CLKB down through M2's gate, so the overlap at a capture of 0
# is the longer one. The race margin takes the longest overlap of e2 (a 0 after
# a 0), e3 (a 1) and e8 (a 0 after a 1, where QI's fall pulls the floating V1
# down while D rises into the window).
RACE_EDGES = (2, 3, 8)
FALL_EDGE = 5  # TM67, the CLK-to-Q fall, and V1 and the DUT's current in a capture of 0 after a 1
# V1's least level is read from CLK's rise to this long before CLK's fall begins, and the DUT's supply
# current is its mean over the span that ends there, so that neither takes in the falling edge
CURRENT_SPAN = (0.5e-9, 0.1e-9)
CHECK_BEFORE = 0.4e-9  # Q is read this long before the next edge's midpoint

# judgement
SETTLED = 0.1  # of VDD
SLOWER = 1.1  # CLK-to-Q rise against the widest window
RESOLUTION = 0.5  # ps
# At 20 ps every figure with this step is within 0.2 ps of the same run with
# 1 ps, in a quarter of the time.
MAX_STEP = 5e-12
GAP = 1e-12  # between the planted fall's end and the real rise's start in the widest window
# ngspice hands numbers between commands as text of six digits, so an overlap
# that it tried may lie this far (ps) from the one that the bisection asks for.
MATCH = 0.05

# OMP_NUM_THREADS alone leaves the BSIM4 models of ngspice 45 on more than one
# thread, so num_threads is set before the circuit is set up.
CONTROL = ("set num_threads=1",)

# 0-100% ramp of a straight edge with this 20-80% time
FULL_RAMP = 1 / 0.6

# CLK from the kit's clkbuf_8: its input is a straight ramp with the 20-80% time
# asked for, and a capacitor on CLK, chosen per corner, gives that slew on CLK
BUFFER = "sky130_fd_sc_hd__clkbuf_8"
# the loads tried for that choice, in fF: 0, then 1 fF growing by a fifth up to 855 fF
BUFFER_LOADS = (0.0,) + tuple(round(1.2 ** step, 3) for step in range(38))
# the slew of the chosen load, in the run that uses it, is within this fraction of the slew asked for. The
# load deck times e0, and the flops' CLK pins load the buffer a little differently by e3, so where the run's
# slew is further off, the load moves by the difference over the load deck's slope, up to this many times.
BUFFER_MATCH = 0.03
BUFFER_TRIES = 3


@dataclasses.dataclass(frozen=True)
class Clock:
    """How CLK is driven: kind 'ramp' (a straight ramp of slew ps, 20-80%) or 'clkbuf_8' (the kit's buffer with
    load fF on its output, chosen to give slew ps). A buffer whose fastest edge is slower than slew runs with no
    load, and the run reports the slew that it gave."""

    kind: str = "ramp"
    slew: int = SLEW_MIN
    load: float = None  # fF, None for a buffer whose load is still to be chosen
    slope: float = None  # ps per fF of the buffer's slew around the load, from the load deck

    def __post_init__(self):
        if self.kind not in ("ramp", "clkbuf_8"):
            raise BenchError(f"no clock kind '{self.kind}': ramp or clkbuf_8")

    @property
    def tag(self):
        return f"{self.kind}{self.slew:03d}"


# the last line of the log of an ngspice run that went through its whole control block
FINISHED = "Note: Simulation executed from .control section"


class Work:
    """Corner, folder and included files of one bench run, and its count of ngspice runs and analyses. buffer is
    the kit's extracted clkbuf_8, needed only where CLK comes from it. With reuse, a run whose folder already
    holds the same deck and the whole log of an earlier run takes that log (prepare has checked that the
    included copies are unchanged), so that a long sweep cut short is taken up where it stopped."""

    def __init__(self, corner, folder, header, netlist, cut, buffer=None, reuse=False):
        self.corner, self.folder = corner, pathlib.Path(folder)
        self.header, self.netlist, self.cut, self.buffer = header, netlist, cut, buffer
        self.runs = self.analyses = self.reused = 0
        self.reuse = reuse
        self.lock = threading.Lock()

    def run(self, folder, text, analyses):
        place = self.folder / folder
        with self.lock:
            self.runs += 1
            self.analyses += analyses
        if self.reuse and (place / "deck.sp").is_file() and (place / "ngspice.log").is_file():
            log = (place / "ngspice.log").read_text()
            if (place / "deck.sp").read_text() == text and log.rstrip().endswith(FINISHED):
                with self.lock:
                    self.reused += 1
                return 0, log, place / "ngspice.log"
        code, log = simulate(place, text)
        return code, log, place / "ngspice.log"


# netlists

def joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuit(text, cell=CELL):
    """Port names and body lines of one subcircuit, continuation lines joined."""
    lines = joined(text).splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            break
    else:
        raise BenchError(f"no '.subckt {cell}' line")
    body = []
    for line in lines[number + 1:]:
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            return words[2:], body
        body.append(line)
    raise BenchError(f"no .ends after '.subckt {cell}'")


def device(line):
    """Name, terminals (d, g, s, b) in lower case and model of a MOS device line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() not in "xm" or "=" in "".join(words[:6]):
        return None
    return words[0], [word.lower() for word in words[1:5]], words[5].lower()


def clock_inverter(body):
    """Line numbers of the devices with gate CLK and drain or source clkb, checked to be one pfet to VPWR and one
    nfet to VGND."""
    found, kinds = [], {}
    for number, line in enumerate(body):
        parsed = device(line)
        if parsed and parsed[1][1] == "clk" and "clkb" in (parsed[1][0], parsed[1][2]):
            name, (drain, _, source, _), model = parsed
            rail = source if drain == "clkb" else drain
            kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else model
            kinds.setdefault((kind, rail), []).append(name)
            found.append(number)
    if sorted(kinds) != [("nfet", "vgnd"), ("pfet", "vpwr")] or len(found) != 2:
        seen = ", ".join(f"{kind} to {rail}: {' '.join(names)}" for (kind, rail), names in kinds.items()) or "none"
        raise BenchError(f"the clock inverter is not one pfet to VPWR and one nfet to VGND from CLK to clkb ({seen})")
    return found


def copy_subcircuit(text, name, extra_ports=(), cut=False):
    """The cell's subcircuit under another name, with inner nets as extra ports. Cut, its clock inverter drives a
    net of its own, so that a source can drive clkb."""
    ports, body = subcircuit(text)
    nets = {net for line in body if (parsed := device(line)) for net in parsed[1]}
    missing = [net for net in extra_ports if net.lower() not in nets]
    if missing:
        raise BenchError(f"{CELL} has no inner net {' '.join(missing)}")
    if CUT_NET in nets:
        raise BenchError(f"{CELL} already has a net {CUT_NET}")
    if cut:
        for number in clock_inverter(body):
            words = body[number].split()
            words[1:5] = [CUT_NET if word.lower() == "clkb" else word for word in words[1:5]]
            body[number] = " ".join(words)
    return "\n".join([f".subckt {name} {' '.join(ports + list(extra_ports))}", *body, f".ends {name}", ""])


def read_netlist(path):
    """The cell's subcircuit alone and its port order, from a file that may hold other cells."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}: run 'signoff extract signoff/at_sc.toml {CELL}'")
    try:
        ports, body = subcircuit(path.read_text())
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BenchError(f"{path}: ports {' '.join(ports)} are not {' '.join(PORTS)}")
    return "\n".join([f".subckt {CELL} {' '.join(ports)}", *body, f".ends {CELL}", ""]), ports


def header_vdd(text):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    return float(found[-1]) if found and NUMBER.fullmatch(found[-1]) else None


def own_header(corner):
    """The MOSFET part of the kit's section for the corner's process, which is all that the extracted cells use,
    with the corner's temperature and supply."""
    kit, _ = model_library()
    return "\n".join([f"* {kit} MOSFET models at {corner.name}", *simsetup.corner_lines(corner), ""])


# waveforms

def midpoint(edge):
    return FIRST + edge * PERIOD


ps = simsetup.seconds


def points(pairs):
    return " ".join(f"{time if isinstance(time, str) else ps(time)} {volts:.6g}" for time, volts in pairs)


def clock_pwl(slew, vdd, period=PERIOD, high=HIGH, edges=EDGES):
    ramp = slew * 1e-12 * FULL_RAMP
    pairs = [(0, 0)]
    for edge in range(edges):
        middle = FIRST + edge * period
        for middle, start, end in ((middle, 0, vdd), (middle + high, vdd, 0)):
            pairs += [(middle - ramp / 2, start), (middle + ramp / 2, end)]
    return points(pairs)


def data_pwl(vdd, bits=DATA_BITS, period=PERIOD):
    """F0's D: bit k is held at the rising edge k and changes a quarter period before it."""
    pairs, now = [(0, bits[0] * vdd)], bits[0]
    for edge, bit in enumerate(bits):
        if bit != now:
            middle = FIRST + edge * period - period / 4
            pairs += [(middle - DATA_RAMP / 2, now * vdd), (middle + DATA_RAMP / 2, bit * vdd)]
            now = bit
    return points(pairs)


@dataclasses.dataclass(frozen=True)
class ClkbEdge:
    """The real clkb at one rising CLK edge, in seconds: its fall midpoint after CLK's, its 20-80% fall, its rise
    midpoint after CLK's falling midpoint, and its 20-80% rise; and the times at which CLK itself crossed VDD/2
    rising and falling (None: the straight ramp's own midpoints)."""

    overlap: float
    fall: float
    back: float
    rise: float
    up: float = None
    down: float = None

    def clock(self, number):
        """CLK's rising and falling midpoints at edge number."""
        return (midpoint(number) if self.up is None else self.up,
                midpoint(number) + HIGH if self.down is None else self.down)


def widest(shape, number=CAPTURE_EDGE):
    """Largest planted overlap in ps: the fall ends just before the real rise begins, so the window closes with
    CLK's fall."""
    up, down = shape.clock(number)
    return (down - up + shape.back - (shape.fall + shape.rise) * FULL_RAMP / 2 - GAP) * 1e12


def clkb_pwl(real, vdd, edge=CAPTURE_EDGE):
    """clkb as straight ramps that follow the real run's edges, except that at one edge its fall midpoint lies
    the parameter ov (in ps) after CLK's midpoint."""
    pairs = [(0, vdd)]
    for number, shape in enumerate(real):
        fall, rise = shape.fall * FULL_RAMP / 2, shape.rise * FULL_RAMP / 2
        up, down = shape.clock(number)
        rise_at = down + shape.back
        if number == edge:
            times = [f"{{{up + sign * fall:.10e}+ov*1e-12}}" for sign in (-1, 1)]
        else:
            times = [up + shape.overlap + sign * fall for sign in (-1, 1)]
            if times[1] >= rise_at - rise:
                raise BenchError(f"clkb at e{number} rises again before its fall has ended")
        pairs += [(times[0], vdd), (times[1], 0), (rise_at - rise, 0), (rise_at + rise, vdd)]
    return points(pairs)


# decks

def instances(ports, cut=False):
    """F0 (driver), the DUT and F2 (receiver) on one CLK. The DUT has a supply of its own, vdut, so that its
    current can be read. The cut DUT takes clkb from the source vclkb."""
    lines = []
    for tag, data, out in (("f0", "d0", "q0"), ("dut", "q0", "q1"), ("f2", "q1", "q2")):
        supply = "vdut" if tag == "dut" else "vpwr"
        nets = dict(CLK="clk", D=data, VGND="0", VNB="0", VPB=supply, VPWR=supply, Q=out)
        nodes = [nets[port.upper()] for port in ports]
        if tag == "dut" and cut:
            lines.append(f"x{tag} {' '.join(nodes)} clkb {CUT}")
        else:
            lines.append(f"x{tag} {' '.join(nodes)} {CELL}")
    return lines


def crossing(name, trigger, trigger_level, trigger_edge, target, target_level, target_edge, after):
    window = f"td={ps(after)}"
    return (f"meas tran {name} trig {trigger} val={trigger_level:.6g} {window} {trigger_edge}=1 "
            f"targ {target} val={target_level:.6g} {window} {target_edge}=1")


def level(name, node, at):
    return f"meas tran {name} find {node} at={ps(at)}"


def check_time(edge):
    return midpoint(edge + 1) - CHECK_BEFORE


def before(edge):
    """A measurement window that opens in the low phase before a rising edge."""
    return midpoint(edge) - PERIOD / 4


def tran(stop):
    return simsetup.transient(stop, MAX_STEP, "0.1p")


def buffer_ports(path):
    """Port order of the kit's extracted clkbuf_8."""
    path = pathlib.Path(path) if path else None
    if path is None or not path.is_file():
        raise BenchError(f"no netlist {path} of {BUFFER}: run 'make extract'")
    try:
        ports, _ = subcircuit(path.read_text(), BUFFER)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    if sorted(port.upper() for port in ports) != ["A", "VGND", "VNB", "VPB", "VPWR", "X"]:
        raise BenchError(f"{path}: ports {' '.join(ports)} are not A VGND VNB VPB VPWR X")
    return ports


def clock_source(work, clock, vdd, period=PERIOD, high=HIGH, edges=EDGES, load=None):
    """The lines that drive the net clk: a straight ramp, or the kit's clkbuf_8 from a ramp of the clock's slew
    with a capacitor on its output (load in fF, or an expression in braces)."""
    if clock.kind == "ramp":
        return [f"vclk clk 0 pwl({clock_pwl(clock.slew, vdd, period, high, edges)})"]
    nets = dict(A="clkin", VGND="0", VNB="0", VPB="vpwr", VPWR="vpwr", X="clk")
    if load is None and clock.load is None:
        raise BenchError(f"no load chosen for clkbuf_8 at {clock.slew} ps")
    load = f"{clock.load:g}f" if load is None else load
    return [f".include {work.buffer}",
            f"vclkin clkin 0 pwl({clock_pwl(clock.slew, vdd, period, high, edges)})",
            f"xbuf {' '.join(nets[port.upper()] for port in buffer_ports(work.buffer))} {BUFFER}",
            f"cclk clk 0 {load}"]


def circuit(title, work, slew, ports, cut=False, sources=(), clock=None):
    vdd = work.corner.vdd
    clock = clock or Clock("ramp", slew)
    lines = [f"* overlap: {title}", f".include {work.header}", f".include {work.netlist}"]
    if cut:
        lines.append(f".include {work.cut}")
    return lines + [".option noinit", "", "vpwr vpwr 0 {vdd}", "vdut vdut 0 {vdd}", *clock_source(work, clock, vdd),
                    f"vd d0 0 pwl({data_pwl(vdd)})", *sources, *instances(ports, cut), ""]


def when(name, node, value, edge, after):
    return f"meas tran {name} when {node}={value:.6g} {edge}=1 td={ps(after)}"


def real_deck(work, slew, ports, clock=None):
    """The three flops with the DUT's own clock inverter, and the names of its measurements."""
    vdd, half = work.corner.vdd, work.corner.vdd / 2
    clock = clock or Clock("ramp", slew)
    clkb, qi, v1 = "v(xdut.clkb)", "v(xdut.qi)", "v(xdut.v1)"
    statements = []
    for edge in sorted(set(range(CAPTURE_EDGE + 1)) | set(RACE_EDGES)):
        rising, falling = before(edge), before(edge) + HIGH
        statements += [
            crossing(f"overlap{edge}", "v(clk)", half, "rise", clkb, half, "fall", rising),
            crossing(f"fall{edge}", clkb, 0.8 * vdd, "fall", clkb, 0.2 * vdd, "fall", rising),
            crossing(f"back{edge}", "v(clk)", half, "fall", clkb, half, "rise", falling),
            crossing(f"rise{edge}", clkb, 0.2 * vdd, "rise", clkb, 0.8 * vdd, "rise", falling),
            when(f"up{edge}", "v(clk)", half, "rise", rising),
            when(f"down{edge}", "v(clk)", half, "fall", falling),
        ]
    # CLK's fall at FALL_EDGE begins half its ramp before its midpoint (for clkbuf_8, its input's)
    high_end = midpoint(FALL_EDGE) + HIGH - slew * 1e-12 * FULL_RAMP / 2
    statements += [
        crossing("clk_slew", "v(clk)", 0.2 * vdd, "rise", "v(clk)", 0.8 * vdd, "rise", before(CAPTURE_EDGE)),
        crossing("clkq_rise", "v(clk)", half, "rise", "v(q1)", half, "rise", before(CAPTURE_EDGE)),
        crossing("clkq_fall", "v(clk)", half, "rise", "v(q1)", half, "fall", before(FALL_EDGE)),
        crossing("tm67", "v(clk)", half, "rise", qi, half, "fall", before(FALL_EDGE)),
        f"meas tran v1_least min {v1} from={ps(midpoint(FALL_EDGE))} to={ps(high_end - CURRENT_SPAN[1])}",
        f"meas tran dut_current avg i(vdut) from={ps(high_end - CURRENT_SPAN[0])} to={ps(high_end - CURRENT_SPAN[1])}",
        *(level(f"q{edge}", "v(q1)", check_time(edge)) for edge in CAPTURED),
    ]
    lines = circuit(f"{CELL} at {work.corner.name}, CLK {clock.kind} {slew} ps", work, slew, ports, clock=clock)
    lines += [".control", *CONTROL, f"save v(clk) v(q1) {clkb} {qi} {v1} vdut#branch", tran(check_time(max(CAPTURED))),
              *statements, ".endc", ".end", ""]
    return "\n".join(lines), [statement.split()[2] for statement in statements]


def load_deck(work, clock, ports):
    """The three flops on CLK from clkbuf_8, with each load of BUFFER_LOADS in turn on CLK. Every load echoes a
    line 'load C SLEW': C in fF, and the 20-80% rise of CLK at e0 in s (-1 where CLK did not reach 80% within the
    high phase)."""
    vdd = work.corner.vdd
    lines = circuit(f"{CELL} at {work.corner.name}, the clkbuf_8's load for a CLK slew of {clock.slew} ps", work,
                    clock.slew, ports, clock=dataclasses.replace(clock, load=0.0))
    lines = [line if not line.startswith("cclk ") else "cclk clk 0 {cload*1e-15}" for line in lines]
    lines.insert(3, ".param cload=0")
    lines += [".control", *CONTROL]
    for load in BUFFER_LOADS:
        lines += [f"alterparam cload = {load:g}", "reset", "save v(clk)", tran(midpoint(0) + HIGH),
                  "let slew = -1",
                  crossing("slew", "v(clk)", 0.2 * vdd, "rise", "v(clk)", 0.8 * vdd, "rise", 0.0),
                  f'echo "load {load:g} $&slew"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def echoed(log, tag, count, where):
    """The numbers of every line 'TAG N1 N2 ...' that a control loop echoed, count of them a line, in order; a log
    with a failed transient, or a line of the tag that does not read, is an error."""
    aborted = ABORTED.search(log)
    if aborted:
        raise BenchError(f"{where}: {aborted[0].strip()}")
    found = []
    for line in log.splitlines():
        if not line.startswith(f"{tag} "):
            continue
        words = line.split()[1:]
        if len(words) != count or not all(NUMBER.fullmatch(word) for word in words):
            raise BenchError(f"{where}: cannot read '{line.strip()}'")
        found.append([float(word) for word in words])
    return found


def read_loads(log, where):
    """(load in fF, slew in ps or None) of every load that the load deck ran."""
    found = [(load, slew * 1e12 if slew > 0 else None) for load, slew in echoed(log, "load", 2, where)]
    if [load for load, _ in found] != [float(f"{load:g}") for load in BUFFER_LOADS]:
        raise BenchError(f"{where}: the load deck ran {len(found)} of {len(BUFFER_LOADS)} loads")
    return found


def choose_load(found, slew, where):
    """The load in fF that gives slew ps, by straight interpolation between the two loads around it, and the
    slope there in ps per fF; 0 where the buffer with no load is already slower. Every load up to the upper one
    must have risen, each slower than the one before."""
    for number, (load, measured) in enumerate(found):
        if measured is None:
            raise BenchError(f"{where}: CLK did not rise from 20% to 80% with {load:g} fF on it")
        if number and measured <= found[number - 1][1]:
            raise BenchError(f"{where}: CLK's slew does not grow from {found[number - 1][0]:g} to {load:g} fF")
        if measured >= slew:
            if number == 0:
                return 0.0, None
            low, low_slew = found[number - 1]
            slope = (measured - low_slew) / (load - low)
            return low + (slew - low_slew) / slope, slope
    raise BenchError(f"{where}: even {found[-1][0]:g} fF gives a CLK slew of {found[-1][1]:.1f} ps, short of "
                     f"{slew} ps")


def search_deck(work, slew, ports, real, clock=None):
    """The three flops with the DUT's clkb planted, and a bisection of the overlap at e3 in ngspice. Every trial
    echoes a line 'trial OV BEFORE AFTER CLKQ': the overlap in ps, the DUT's Q before e3 and before e4 in V, and
    its CLK-to-Q rise at e3 in s (-1 where Q did not cross)."""
    vdd, half = work.corner.vdd, work.corner.vdd / 2
    clock = clock or Clock("ramp", slew)
    high = widest(real[CAPTURE_EDGE])
    source = f"vclkb clkb 0 pwl({clkb_pwl(real, vdd)})"
    lines = circuit(f"{CELL} at {work.corner.name}, CLK {clock.kind} {slew} ps, clkb planted at e{CAPTURE_EDGE}",
                    work, slew, ports, cut=True, sources=[".param ov=0", source], clock=clock)

    def trial(overlap):
        return [f"alterparam ov = {overlap}", "reset", "save v(clk) v(q1)", tran(check_time(CAPTURE_EDGE)),
                level("qbefore", "v(q1)", check_time(CAPTURE_EDGE - 1)),
                level("qafter", "v(q1)", check_time(CAPTURE_EDGE)),
                "let clkq = -1",
                crossing("clkq", "v(clk)", half, "rise", "v(q1)", half, "rise", before(CAPTURE_EDGE)),
                f'echo "trial {overlap} $&qbefore $&qafter $&clkq"']

    # The control language keeps numbers across plots only as text, so the
    # bounds live in variables and every plot is destroyed after its trial.
    band = SETTLED * vdd
    lines += [".control", *CONTROL, 'set lo = "0"', f'set hi = "{high:.4f}"',
              *trial("$hi"), 'set reference = "$&clkq"', "destroy all",
              *trial("$lo"), "destroy all",
              f"repeat {steps(0, high)}",
              "let mid = ($lo + $hi) / 2", 'set mid = "$&mid"',
              *trial("$mid"),
              f"if (qafter >= {vdd - band:.6g}) & (qafter <= {vdd + band:.6g}) & (clkq > 0) & "
              f"(clkq <= {SLOWER:g} * $reference)",
              'set hi = "$mid"', "else", 'set lo = "$mid"', "end", "destroy all", "end", ".endc", ".end", ""]
    return "\n".join(lines), high


# measuring

def settled(volts, bit, vdd):
    return abs(volts - bit * vdd) <= SETTLED * vdd


class CaptureError(BenchError):
    """The DUT held a wrong bit in the bench's own run."""


def check_levels(levels, vdd, where):
    """The DUT's Q before each next edge against what it must have captured."""
    for edge, bit in CAPTURED.items():
        if not settled(levels[edge], bit, vdd):
            raise CaptureError(f"{where}: the DUT's Q is {levels[edge]:.3f} V before e{edge + 1}, so it did not "
                             f"capture {bit} at e{edge}")


def captured(level, delay, reference, vdd):
    """Q is within the band of 1 before the next edge, after a CLK-to-Q rise no slower than SLOWER times the
    reference."""
    return settled(level, 1, vdd) and delay is not None and delay <= SLOWER * reference


def steps(low, high, resolution=RESOLUTION):
    return max(0, math.ceil(math.log2((high - low) / resolution)))


def bisect(captures, low, high, resolution=RESOLUTION):
    """Smallest capturing overlap within resolution, from a capturing high end and a failing low end."""
    if not captures(high):
        raise BenchError(f"the DUT does not capture at an overlap of {high:.2f} ps, the widest window")
    if captures(low):
        raise BenchError(f"the DUT captures at an overlap of {low:g} ps")
    for _ in range(steps(low, high, resolution)):
        middle = (low + high) / 2
        if captures(middle):
            high = middle
        else:
            low = middle
    return high


@dataclasses.dataclass(frozen=True)
class Trial:
    overlap: float  # ps
    before: float  # V
    after: float  # V
    clkq: float  # s, None where Q did not cross


# Where a transient fails inside the control loop, ngspice goes on with the next
# command, so the search's log is read for these too.
ABORTED = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|no such vector|no such variable).*$")


def read_trials(log, where):
    """The search's trials, in the order that ngspice ran them."""
    return [Trial(*numbers[:3], numbers[3] if numbers[3] > 0 else None) for numbers in echoed(log, "trial", 4, where)]


def replay(trials, high, vdd, where):
    """TC1 from the trials that ngspice ran, decided again here: each trial must be the one that the bisection
    asks for next, and every one must be used."""
    queue = list(trials)
    if not queue:
        raise BenchError(f"{where}: the search printed no trials")
    reference = queue[0].clkq

    def captures(overlap):
        if not queue:
            raise BenchError(f"{where}: the search stopped before an overlap of {overlap:.3f} ps")
        trial = queue.pop(0)
        if abs(trial.overlap - overlap) > MATCH:
            raise BenchError(f"{where}: the search tried {trial.overlap:.3f} ps where the bisection asks for "
                             f"{overlap:.3f} ps")
        if not settled(trial.before, 0, vdd):
            raise BenchError(f"{where}: with clkb planted at {overlap:.2f} ps, the DUT's Q is {trial.before:.3f} V "
                             f"before e{CAPTURE_EDGE}, not 0")
        if settled(trial.after, 1, vdd) and trial.clkq is None:
            raise BenchError(f"{where}: with clkb planted at {overlap:.2f} ps, Q rose but its CLK-to-Q was not found")
        return captured(trial.after, trial.clkq, reference, vdd)

    try:
        found = bisect(captures, 0.0, high)
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None
    if queue:
        raise BenchError(f"{where}: the search ran {len(queue)} more trials than the bisection needs")
    return found


def least(values):
    return min(values)


def greatest(values):
    return max(values)


@dataclasses.dataclass(frozen=True)
class Result:
    """Figures at one slew in ps, and the DUT's Q in V before each next edge."""

    slew: int
    tc1: float
    tov: float
    clkq_rise: float
    clkq_fall: float
    tm67: float
    levels: dict
    tov_race: float
    clock: Clock = None
    clk_slew: float = None  # ps, CLK's 20-80% rise at the capture edge as run
    v1_least: float = None  # V, V1's least level in the high phase of a capture of 0 after a 1
    current: float = None  # A, the DUT's supply current late in that high phase

    @property
    def tcl(self):
        return min(self.clkq_rise, self.clkq_fall)

    @property
    def margins(self):
        return {"tov_margin_ps": self.tov - self.tc1, "race_margin_ps": self.tcl - self.tov_race,
                "m67_margin_ps": self.tm67 - self.tc1}


def figures(results):
    """Each margin and window figure the least over the slews, TC1 the greatest."""
    found = {name: least(result.margins[name] for result in results)
             for name in ("tov_margin_ps", "race_margin_ps", "m67_margin_ps")}
    found["tc1_ps"] = greatest(result.tc1 for result in results)
    for name in ("tov", "tcl", "tm67"):
        found[f"{name}_ps"] = least(getattr(result, name) for result in results)
    found["tov_race_ps"] = greatest(result.tov_race for result in results)
    return found


def log_line(result):
    margins = ", ".join(f"{name.removesuffix('_margin_ps')} {value:.2f}" for name, value in result.margins.items())
    return (f"slew {result.slew} ps: tc1 {result.tc1:.2f}, tov {result.tov:.2f}, tov_race {result.tov_race:.2f}, "
            f"tcl {result.tcl:.2f} "
            f"(rise {result.clkq_rise:.2f}, fall {result.clkq_fall:.2f}), tm67 {result.tm67:.2f}, "
            f"margins {margins} (ps)")


def report(results, corner, work, seconds):
    """The log lines, which signoff does not take as figures, then one 'name = number' line per figure."""
    lines = [f"{CELL} overlap bench at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C): "
             f"{work.runs} ngspice runs, {work.analyses} transient analyses, {seconds:.0f} s"]
    lines += [log_line(result) for result in results]
    lines += [f"{name} = {value:.2f}" for name, value in figures(results).items()]
    return lines


# runs

def where_of(work, clock):
    return f"{work.corner.name}, CLK {'slew' if clock.kind == 'ramp' else 'from clkbuf_8 at'} {clock.slew} ps"


def folder_of(clock):
    return pathlib.Path(f"slew{clock.slew:03d}" if clock.kind == "ramp" else clock.tag)


def buffer_clock(work, ports, clock):
    """The clock with its buffer's load chosen at the work's corner, by a run of the load deck."""
    where = where_of(work, clock)
    code, log, path = work.run(folder_of(clock) / "load", load_deck(work, clock, ports), len(BUFFER_LOADS))
    parse(code, log, [], f"{where}: {path}")
    load, slope = choose_load(read_loads(log, f"{where}: {path}"), clock.slew, f"{where}: {path}")
    return dataclasses.replace(clock, load=round(load, 3), slope=slope)


def measure_slew(work, ports, slew, clock=None, search=True):
    """The figures at one slew. Without the search, TC1 is not bisected and stays nan, which leaves only the
    race margin known."""
    clock = clock or Clock("ramp", slew)
    where, folder = where_of(work, clock), folder_of(clock)
    vdd = work.corner.vdd

    if clock.kind == "clkbuf_8" and clock.load is None:
        clock = buffer_clock(work, ports, clock)

    for attempt in range(BUFFER_TRIES + 1):
        text, names = real_deck(work, slew, ports, clock)
        code, log, path = work.run(folder / ("real" if not attempt else f"real{attempt}"), text, 1)

        # levels first, since a flop that does not work leaves its delays unmeasured
        found = parse(code, log, [f"q{edge}" for edge in CAPTURED], f"{where}: {path}")
        levels = {edge: found[f"q{edge}"] for edge in CAPTURED}
        check_levels(levels, vdd, where)
        values = parse(code, log, names, f"{where}: {path}")
        clk_slew = values["clk_slew"] * 1e12
        if clock.kind == "ramp" or not clock.load or abs(clk_slew - slew) <= BUFFER_MATCH * slew:
            break
        if attempt == BUFFER_TRIES or not clock.slope:
            raise BenchError(f"{where}: with {clock.load:g} fF the CLK slew is {clk_slew:.1f} ps, not within "
                             f"{BUFFER_MATCH:.0%} of {slew} ps")
        clock = dataclasses.replace(clock, load=round(max(0.0, clock.load + (slew - clk_slew) / clock.slope), 3))
    real = [ClkbEdge(*(values[f"{kind}{edge}"] for kind in ("overlap", "fall", "back", "rise", "up", "down")))
            for edge in range(CAPTURE_EDGE + 1)]

    tc1 = math.nan
    if search:
        text, high = search_deck(work, slew, ports, real, clock)
        code, log, path = work.run(folder / "search", text, 2 + steps(0, high))
        parse(code, log, [], f"{where}: {path}")
        tc1 = replay(read_trials(log, f"{where}: {path}"), high, vdd, where)

    return Result(slew, tc1, values[f"overlap{CAPTURE_EDGE}"] * 1e12, values["clkq_rise"] * 1e12,
                  values["clkq_fall"] * 1e12, values["tm67"] * 1e12, levels,
                  max(values[f"overlap{edge}"] for edge in RACE_EDGES) * 1e12, clock, clk_slew,
                  values["v1_least"], -values["dut_current"])


def write_copy(path, content, reuse):
    """Writes a run folder's copy of an input; with reuse, a copy already there must be the same."""
    path = pathlib.Path(path)
    if reuse and path.is_file() and path.read_text() != content:
        raise BenchError(f"{path} differs from this run's copy, so the logs in {path.parent} are not this run's: "
                         f"run without reusing them")
    path.write_text(content)


def prepare(corner, netlist, folder, header=None, buffer=None, reuse=False):
    """The Work and the port order for runs at one corner in folder. Without a header file, one for the corner is
    written into the folder. With reuse, every copy that the folder already holds must be the same."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text, ports = read_netlist(netlist)

    def write(path, content):
        write_copy(path, content, reuse)

    if header is None:
        header = folder / "header.spice"
        write(header, own_header(corner))
    else:
        header = pathlib.Path(header).resolve()
        if not header.is_file():
            raise BenchError(f"no header {header}")
        given = header_vdd(header.read_text())
        if given is not None and abs(given - corner.vdd) > 1e-6:
            raise BenchError(f"{header} sets vdd={given:g}, and the corner {corner.name} is {corner.vdd:g} V")

    # The netlist is read once and every run includes these copies, so a layout
    # regenerated meanwhile cannot mix into one result.
    write(folder / f"{CELL}.spice", text)
    write(folder / f"{CUT}.spice", copy_subcircuit(text, CUT, ["clkb"], cut=True))
    if buffer is not None:
        buffer_ports(buffer)
        write(folder / f"{BUFFER}.spice", pathlib.Path(buffer).read_text())
        buffer = folder / f"{BUFFER}.spice"
    return (Work(corner, folder, header, folder / f"{CELL}.spice", folder / f"{CUT}.spice", buffer, reuse),
            ports)


def measure(corner, netlist, folder, header=None, slews=SLEWS, jobs=None):
    """Every slew's figures and the Work that made them."""
    work, ports = prepare(corner, netlist, folder, header)
    jobs = max(1, min(jobs or cores(), len(slews)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure_slew, work, ports, slew) for slew in slews]
        results = [future.result() for future in futures]
    return results, work


def signoff_corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set: run under signoff, or give --corner, --netlist and --out")
    environ = os.environ
    try:
        corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                        float(environ["SIGNOFF_TEMP"]))
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return corner, environ["SIGNOFF_NETLIST"], environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.overlap",
                                     description=f"Overlap window bounds of {CELL} over the CLK slews. "
                                                 "Under signoff it takes everything from SIGNOFF_*.")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--netlist", type=pathlib.Path, help=f"extracted netlist holding {CELL}")
    parser.add_argument("--out", type=pathlib.Path, help="folder for the header and the ngspice runs")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        given = [args.corner, args.netlist, args.out]
        if any(given) and not all(given):
            raise BenchError("--corner, --netlist and --out go together")
        if args.corner:
            corner, netlist, folder, header = CORNERS[args.corner], args.netlist, args.out, None
        else:
            corner, netlist, folder, header = signoff_corner()
        results, work = measure(corner, netlist, folder, header)
    except (SimulationError, OSError) as error:
        print(f"overlap: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(report(results, corner, work, time.monotonic() - started)))
    return 0
