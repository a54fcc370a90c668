"""Delay and supply charge of our cells against their kit counterparts, in ngspice at tt."""

import argparse
import dataclasses
import decimal
import hashlib
import itertools
import os
import pathlib
import re
import sys

from simsetup import SimulationError, cores, kit_root, model_library, parse, simulate_all

ROOT = pathlib.Path(__file__).resolve().parents[2]


@dataclasses.dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    inputs: tuple
    output: str
    logic: object  # output level from the input levels, None for high impedance


# Both cells of a pair have the same port names. make extract writes the
# netlists of the Makefile's CELLS and of their kit counterparts.
PAIRS = (
    Pair("at_einvp_1", "sky130_fd_sc_hd__einvp_1", ("A", "TE"), "Z",
         lambda A, TE: 1 - A if TE else None),
    Pair("at_mux2i_1", "sky130_fd_sc_hd__mux2i_1", ("A0", "A1", "S"), "Y",
         lambda A0, A1, S: 1 - (A1 if S else A0)),
    Pair("at_mux4_2", "sky130_fd_sc_hd__mux4_2", ("A0", "A1", "A2", "A3", "S0", "S1"), "X",
         lambda A0, A1, A2, A3, S0, S1: (A0, A1, A2, A3)[2 * S1 + S0]),
)
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# conditions
VDD = 1.8
TEMPERATURE = 25
CORNER = "tt"
LOAD = 10e-15
RAMP = 125e-12  # 0 to 100%, so 100 ps from 10% to 90%
MAX_STEP = 5e-12
EDGES = (1e-9, 4e-9)
STOP = 7e-9
CHARGE_FROM = 0.5e-9
SETTLED = 0.1  # of VDD
# Loading the models takes about 8 s of every run, while the transient of n
# copies of at_mux4_2 grows faster than n (16 s for 16, 100 s for 64).
RUN_CASES = 16

# drive modes
IDEAL, DRIVEN = MODES = ("ideal", "driven")
DRIVER = "sky130_fd_sc_hd__buf_1"
DRIVER_LIBRARY = "sky130_fd_sc_hd"

# disable arcs
# A pull of 10 kOhm holds the kit einvp_1's driven high at 0.59 V, and 100 kOhm
# at 1.65 V, inside SETTLED.
PULL = 100e3  # ohm, from the output to the rail opposite its driven level
MOVED = 0.1  # of VDD, the output's move from its held level that ends the arc
# The tracker follows the output with a 1 ps time constant (1 mS into 1 fF) up
# to the moment it holds.
TRACK_CONDUCTANCE = 1e-3
TRACK_CAPACITANCE = 1e-15

DELAY_PLACES = 1  # ps
CHARGE_PLACES = 2  # fC
PENDING_PREFIX = "attest-rows:compare:"
HEADER = "kit_compare: written by benches/kit_compare, do not edit"



class BenchError(SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    pin: str
    sides: tuple  # (name, level) of every other input
    start: int  # level of pin before its first edge
    levels: tuple  # output before the first edge, after it and after the second; None is high impedance
    pulled: bool = False  # a disable case, with the pull resistor on the output

    def label(self):
        words = [self.pin] + [f"{name}={level}" for name, level in self.sides]
        return " ".join(words + (["pulled"] if self.pulled else []))

    def input_edge(self, index):
        return "rise" if (index == 0) == (self.start == 0) else "fall"

    def output_edge(self, index):
        """Edge name of the output at input edge index, None where it is not measured."""
        before, after = self.levels[index], self.levels[index + 1]
        if before is None:
            return None
        if after is None:
            return f"{before}z" if self.pulled else None
        return "rise" if after > before else "fall"

    def pull_level(self):
        """Level of the rail that the pull resistor goes to."""
        return 1 - self.levels[0]

    def expected(self, index):
        """Output level expected before edge index (2 is the end) and how far it may lie from it, in V."""
        level = self.levels[index]
        if level is None:
            # With a time constant of about 1.2 ns the pull resistor leaves the
            # output short of its rail at the next edge, so it need only be past VDD/2.
            return self.pull_level() * VDD, VDD / 2
        return level * VDD, SETTLED * VDD


def cases(pair):
    """Every side state in which an edge of an input moves the output, and the disable cases."""
    found = []
    for pin in pair.inputs:
        disables = []
        others = [name for name in pair.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            sides = tuple(zip(others, levels))
            low, high = (pair.logic(**dict(sides), **{pin: level}) for level in (0, 1))
            if low == high:
                continue
            if low is None or high is None:
                # The enable case starts disabled with the output at the other
                # rail. The disable case starts enabled, and its enable edge is
                # not measured, because the pull resistor slows it.
                enabled = high if low is None else low
                off = 0 if low is None else 1
                found.append(Case(pin, sides, off, (1 - enabled, enabled, None)))
                disables.append(Case(pin, sides, 1 - off, (enabled, None, enabled), pulled=True))
            else:
                found.append(Case(pin, sides, 0, (low, high, low)))
        found += disables
    return found


def arc_name(pair, pin, edge):
    return f"{pin}->{pair.output} {edge}"


def pending_key(row):
    """Key of the signoff/pending row that a row above the kit needs."""
    arc = row.arc if row.kind == "delay" else f"{row.arc} charge"
    return PENDING_PREFIX + row.ours + ":" + arc.replace(" ", "_")


# kit and netlists

def driver_path():
    _, folder = kit_root()
    return folder / "libs.ref" / DRIVER_LIBRARY / "spice" / f"{DRIVER_LIBRARY}.spice"


def find_subckt(path, cell):
    """One subcircuit's text, from a netlist file that may hold other cells."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n", pathlib.Path(path).read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise BenchError(f"{path}: no '.subckt {cell}'")
    return match.group(0)


def kit_subckt(cell):
    """One subcircuit's text, cut from the kit's SPICE netlist."""
    path = driver_path()
    if not path.is_file():
        raise BenchError(f"no kit netlist {path}: {cell} is taken from it")
    return find_subckt(path, cell)


def read_driver():
    """The driver's subcircuit text, cut from the kit's SPICE netlist, and its port order."""
    path = driver_path()
    text = kit_subckt(DRIVER)
    ports = re.sub(r"\n\+", " ", text).splitlines()[0].split()[2:]
    if sorted(ports) != ["A", "VGND", "VNB", "VPB", "VPWR", "X"]:
        raise BenchError(f"{path}: {DRIVER} has ports {' '.join(ports)}")
    return f"* {DRIVER}, from {path.name}\n{text}", ports


def extract_hint():
    cells = " ".join(cell for pair in PAIRS for cell in (pair.ours, pair.kit))
    return f"signoff extract signoff/at_sc.toml {cells}"


def read_netlist(folder, cell, pair):
    """Text and port order of one cell's netlist, checked against the pair's ports."""
    path = pathlib.Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"no netlist {path}: run '{extract_hint()}'")
    text = path.read_text()

    # join continuation lines before looking for the .subckt line
    joined = re.sub(r"\n\+", " ", text)
    ports = None
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            break
    if ports is None:
        raise BenchError(f"{path}: no '.subckt {cell}' line")
    expected = set(pair.inputs) | {pair.output} | set(SUPPLIES)
    if set(ports) != expected or len(ports) != len(expected):
        raise BenchError(f"{path}: ports {' '.join(ports)} are not {' '.join(sorted(expected))}")
    return text, ports


# decks

def spice_time(seconds):
    return f"{seconds * 1e12:.6g}p"


def ramp(start):
    levels = [start * VDD, (1 - start) * VDD]
    points = [(0, levels[0]), (EDGES[0], levels[0]), (EDGES[0] + RAMP, levels[1]),
              (EDGES[1], levels[1]), (EDGES[1] + RAMP, levels[0])]
    return " ".join(f"{spice_time(time)} {level:g}" for time, level in points)


@dataclasses.dataclass(frozen=True)
class Probe:
    name: str
    kind: str  # delay, charge or level
    case: Case
    index: int  # edge for a delay, check point for a level


def disable_probe(name, tag, pin, input_edge, output, level, held_at):
    """Lines and measurement of a disable arc: the time from pin at VDD/2 until the output
    has moved MOVED * VDD from the level that it held at held_at, away from level (0 or 1).

    A B source tracks the output into a small capacitor until held_at and then
    lets it float, and a second one gives the output less that held level, so
    one .meas in the batch run finds the crossing.
    """
    held, moved = f"{tag}_held", f"{tag}_moved"
    lines = [f"b{held} 0 {held} i = {TRACK_CONDUCTANCE:g} * ({output} - v({held})) * (time < {spice_time(held_at)})",
             f"c{held} {held} 0 {TRACK_CAPACITANCE * 1e15:g}f",
             f"b{moved} {moved} 0 v = {output} - v({held})"]
    threshold = MOVED * VDD if level == 0 else -MOVED * VDD
    window = f"td={spice_time(held_at)}"
    statement = (f".meas tran {name} trig {pin} val={VDD / 2:g} {window} {input_edge}=1 "
                 f"targ v({moved}) val={threshold:g} {window} {'rise' if level == 0 else 'fall'}=1")
    return lines, statement


def deck(cell, ports, pair, case_list, models, netlist, driver=None):
    """One transient with a copy of the cell per case, each with its own VPWR source.

    driver is None for the ideal mode, or the driver's include file and port
    order, so that each copy's switching pin is driven by its own buffer on its
    own VPWR source.
    """
    lines = [f"* kit_compare: {cell} at {CORNER}, {DRIVEN if driver else IDEAL}", f".lib {models} {CORNER}",
             f".include {netlist}"]
    if driver:
        lines.append(f".include {driver[0]}")
    lines += [f".temp {TEMPERATURE}", ""]
    probes, statements = [], []
    for number, case in enumerate(case_list, 1):
        tag = f"c{number}"
        nets = {port: f"{tag}_{port.lower()}" for port in pair.inputs + (pair.output,)}
        nets.update(VPWR=f"{tag}_vpwr", VPB=f"{tag}_vpwr", VGND="0", VNB="0")
        output, pin = f"v({nets[pair.output]})", f"v({nets[case.pin]})"

        lines += [f"* {case.label()}",
                  f"x{tag} {' '.join(nets[port] for port in ports)} {cell}",
                  f"v{tag}_vpwr {tag}_vpwr 0 {VDD:g}"]
        lines += [f"v{tag}_{name.lower()} {nets[name]} 0 {level * VDD:g}" for name, level in case.sides]
        source = nets[case.pin]
        if driver:
            source = f"{tag}_ramp"
            driver_nets = dict(A=source, X=nets[case.pin], VPWR=f"{tag}_drive", VPB=f"{tag}_drive",
                               VGND="0", VNB="0")
            lines += [f"x{tag}_driver {' '.join(driver_nets[port] for port in driver[1])} {DRIVER}",
                      f"v{tag}_drive {tag}_drive 0 {VDD:g}"]
        lines += [f"v{tag}_{case.pin.lower()} {source} 0 pwl({ramp(case.start)})",
                  f"c{tag}_load {nets[pair.output]} 0 {LOAD * 1e15:g}f"]
        if case.pulled:
            rail = "0" if case.pull_level() == 0 else f"{tag}_vpwr"
            lines.append(f"r{tag}_pull {nets[pair.output]} {rail} {PULL:g}")
        if case.levels[2] is None:
            lines.append(f".ic {output}={case.levels[0] * VDD:g}")

        for index, time in enumerate(EDGES):
            edge = case.output_edge(index)
            if edge is None:
                continue
            name = f"{tag}_d{index}"
            if case.pulled:
                circuit, statement = disable_probe(name, tag, pin, case.input_edge(index), output,
                                                   case.levels[index], time - 0.1e-9)
                lines += circuit
                statements.append(statement)
            else:
                window = f"td={spice_time(time - 0.1e-9)}"
                statements.append(f".meas tran {name} trig {pin} val={VDD / 2:g} {window} "
                                  f"{case.input_edge(index)}=1 targ {output} val={VDD / 2:g} {window} {edge}=1")
            probes.append(Probe(name, "delay", case, index))
        lines.append("")

        for index, time in enumerate(EDGES + (STOP,)):
            if case.levels[index] is None and not case.pulled:
                continue
            name = f"{tag}_v{index}"
            statements.append(f".meas tran {name} find {output} at={spice_time(time - 0.1e-9)}")
            probes.append(Probe(name, "level", case, index))

        # The pull resistor's current would count as the cell's, so disable
        # cases give no charge.
        if case.pulled:
            continue
        supplies = [(f"{tag}_q", f"v{tag}_vpwr")] + ([(f"{tag}_qd", f"v{tag}_drive")] if driver else [])
        for name, supply in supplies:
            statements.append(f".meas tran {name} integ i({supply}) from={spice_time(CHARGE_FROM)} "
                              f"to={spice_time(STOP)}")
            probes.append(Probe(name, "charge", case, 0))

    # ngspice can stop with "timestep too small" on its last step when the stop
    # time is a whole number of maximum steps, so the run ends half a step late.
    lines += [f".tran 1p {spice_time(STOP + MAX_STEP / 2)} 0 {spice_time(MAX_STEP)}", *statements, ".end", ""]
    return "\n".join(lines), probes


# figures

def worst(samples):
    """Largest figure of each key among (key, figure) samples, in first-seen key order."""
    result = {}
    for key, figure in samples:
        if key not in result or figure > result[key]:
            result[key] = figure
    return result


def total(samples):
    result = {}
    for key, figure in samples:
        result[key] = result.get(key, 0.0) + figure
    return result


def cell_figures(cell, pair, probes, values, where):
    """Worst delay of each arc in ps and the supply charge of each input in fC."""
    delays, charges = [], []
    for probe in probes:
        value, case = values[probe.name], probe.case
        if probe.kind == "level":
            expected, limit = case.expected(probe.index)
            if abs(value - expected) >= limit:
                moment = ("before the first edge", "before the second edge", "at the end")[probe.index]
                raise BenchError(f"{where}: {cell} {case.label()}: output at {value:.3f} V {moment}, "
                                 f"expected {expected:g} V")
        elif probe.kind == "delay":
            delays.append((arc_name(pair, case.pin, case.output_edge(probe.index)), value * 1e12))
        else:
            # ngspice gives the current into the source's positive node, so drawn charge is negative
            charges.append((case.pin, -value * 1e15))

    result = {"delay": worst(delays), "charge": total(charges)}
    for kind, figures in result.items():
        for key, figure in figures.items():
            if figure <= 0:
                raise BenchError(f"{where}: {cell} {key}: {kind} {figure:g} is not positive")
    return result


@dataclasses.dataclass(frozen=True)
class Row:
    kind: str  # delay or charge
    ours: str
    kit: str
    arc: str  # "A->Z fall" for a delay, the input for a charge
    figures: tuple  # rounded text of (kit, ours) in each of MODES

    def ratio(self, mode):
        kit_figure, ours_figure = self.figures[MODES.index(mode)]
        return f"{decimal.Decimal(ours_figure) / decimal.Decimal(kit_figure):.3f}"

    @property
    def verdict(self):
        return verdict(*self.figures[MODES.index(DRIVEN)])

    def verdict_in(self, mode):
        return verdict(*self.figures[MODES.index(mode)])


def rounded(figure, kind):
    return f"{figure:.{DELAY_PLACES if kind == 'delay' else CHARGE_PLACES}f}"


def verdict(kit_figure, ours_figure):
    """Our rounded figure against the kit's, where equal counts as at or below."""
    return "above" if decimal.Decimal(ours_figure) > decimal.Decimal(kit_figure) else "at or below"


@dataclasses.dataclass
class Comparison:
    rows: list
    kit: str
    digests: dict  # cell: sha256 of the netlist text, and the driver's
    netlists: pathlib.Path


@dataclasses.dataclass
class Run:
    cell: str
    pair: Pair
    mode: str
    folder: pathlib.Path
    text: str
    probes: list


def batches(pair):
    """The cases of a pair in runs of whole inputs, at most RUN_CASES cases each unless one input has more."""
    groups = []
    for pin in pair.inputs:
        found = [case for case in cases(pair) if case.pin == pin]
        if groups and len(groups[-1]) + len(found) <= RUN_CASES:
            groups[-1] += found
        else:
            groups.append(found)
    return groups


def plan(sources, driver, work, models):
    """The runs of each cell and mode, each in a folder with its own copies of the netlists."""
    runs = []
    for cell, (pair, text, ports) in sources.items():
        for mode, (number, case_list) in itertools.product(MODES, enumerate(batches(pair), 1)):
            folder = pathlib.Path(work) / cell / f"{mode}{number}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{cell}.spice").write_text(text)
            include = None
            if mode == DRIVEN:
                (folder / f"{DRIVER}.spice").write_text(driver[0])
                include = (f"{DRIVER}.spice", driver[1])
            deck_text, probes = deck(cell, ports, pair, case_list, models, f"{cell}.spice", include)
            runs.append(Run(cell, pair, mode, folder, deck_text, probes))
    return runs


def collect(runs, results):
    """Figures of each cell and mode from the logs of its runs."""
    figures = {}
    for run in runs:
        code, log = results[run.folder]
        where = run.folder / "ngspice.log"
        values = parse(code, log, [probe.name for probe in run.probes], where)
        found = cell_figures(run.cell, run.pair, run.probes, values, where)
        merged = figures.setdefault((run.cell, run.mode), {"delay": {}, "charge": {}})
        for kind in merged:
            merged[kind].update(found[kind])
    return figures


def compare(pairs, figures):
    rows = []
    for kind in ("delay", "charge"):
        for pair in pairs:
            keys = list(figures[pair.kit, IDEAL][kind])
            for cell, mode in itertools.product((pair.kit, pair.ours), MODES):
                if list(figures[cell, mode][kind]) != keys:
                    raise BenchError(f"{cell} {mode}: {kind} keys differ from {pair.kit} {IDEAL}")
            for key in keys:
                texts = tuple((rounded(figures[pair.kit, mode][kind][key], kind),
                               rounded(figures[pair.ours, mode][kind][key], kind)) for mode in MODES)
                rows.append(Row(kind, pair.ours, pair.kit, key, texts))
    return rows


def measure(netlists, work, jobs=None, pairs=PAIRS):
    kit, models = model_library()
    netlists, work = pathlib.Path(netlists), pathlib.Path(work)

    # Every netlist is read once, before any run, and each run includes its own
    # copy, so a netlist rewritten meanwhile cannot mix two layouts in one report.
    driver = read_driver()
    sources = {}
    for pair in pairs:
        for cell in (pair.kit, pair.ours):
            sources[cell] = (pair, *read_netlist(netlists, cell, pair))

    runs = plan(sources, driver, work, models)
    results = simulate_all({run.folder: run.text for run in runs}, jobs or cores())
    rows = compare(pairs, collect(runs, results))

    digests = {cell: hashlib.sha256(text.encode()).hexdigest() for cell, (_, text, _) in sources.items()}
    digests[DRIVER] = hashlib.sha256(driver[0].encode()).hexdigest()
    return Comparison(rows, kit, digests, netlists)


# report

GROUPS = f"{'':54}{'ideal ramp':^24}    {'driven by buf_1':^24}".rstrip()
DELAY_HEADING = (f"{'pair':<40} {'arc':<12} {'kit ps':>8} {'ours ps':>8} {'ratio':>6}    "
                 f"{'kit ps':>8} {'ours ps':>8} {'ratio':>6}  verdict")
CHARGE_HEADING = (f"{'pair':<40} {'input':<12} {'kit fC':>8} {'ours fC':>8} {'ratio':>6}    "
                  f"{'kit fC':>8} {'ours fC':>8} {'ratio':>6}  verdict")
FIGURE = r"-?\d+\.\d+"
ROW = re.compile(rf"(?P<ours>\S+) / (?P<kit>\S+) +(?P<arc>\S+(?: rise| fall| [01]z)?) +"
                 rf"(?P<ideal_kit>{FIGURE}) +(?P<ideal_ours>{FIGURE}) +(?P<ideal_ratio>{FIGURE}) +"
                 rf"(?P<driven_kit>{FIGURE}) +(?P<driven_ours>{FIGURE}) +(?P<driven_ratio>{FIGURE})  "
                 r"(?P<verdict>at or below|above)")


def row_line(row):
    figures = "    ".join(f"{kit_figure:>8} {ours_figure:>8} {row.ratio(mode):>6}"
                          for mode, (kit_figure, ours_figure) in zip(MODES, row.figures))
    return f"{row.ours + ' / ' + row.kit:<40} {row.arc:<12} {figures}  {row.verdict}"


def summary(rows):
    counts = []
    for mode in (DRIVEN, IDEAL):
        above = [sum(row.verdict_in(mode) == "above" for row in rows if row.kind == kind)
                 for kind in ("delay", "charge")]
        counts.append(above)
    arcs = sum(row.kind == "delay" for row in rows)
    charges = sum(row.kind == "charge" for row in rows)
    return (f"Driven by buf_1, {counts[0][0]} of {arcs} arcs and {counts[0][1]} of {charges} supply charges "
            f"are above the kit (ideal ramp {counts[1][0]} and {counts[1][1]}).")


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(comparison):
    digests = ", ".join(f"{cell} {digest[:12]}" for cell, digest in comparison.digests.items()
                        if cell != DRIVER)
    library = f"$PDK_ROOT/{comparison.kit}/libs.ref/{DRIVER_LIBRARY}/spice/{DRIVER_LIBRARY}.spice"
    lines = [
        HEADER,
        f"Kit {comparison.kit}, process {CORNER}, {VDD:.2f} V, {TEMPERATURE} C, models "
        f"$PDK_ROOT/{comparison.kit}/libs.tech/combined/sky130.lib.spice section {CORNER}.",
        f"Netlists in {shown(comparison.netlists)}, sha256 {digests}.",
        f"Load {LOAD * 1e15:g} fF on the output, straight ramp of 100 ps from 10% to 90% "
        f"({RAMP * 1e12:g} ps 0 to 100%), ngspice maximum time step {MAX_STEP * 1e12:g} ps.",
        "The ideal ramp is applied to the input pin itself.",
        f"Driven by buf_1, the same ramp goes into A of a {DRIVER} whose X drives the input pin. Both cells "
        f"get the same subcircuit, cut from {library} (sha256 {comparison.digests[DRIVER][:12]}).",
        "The other inputs are held by ideal sources in both modes.",
        "Delay is 50% of the input pin to 50% of the output, the worst over the side states in which "
        "the arc moves the output.",
        "An enable arc starts with the output at the other rail.",
        f"A disable arc is named by the level that the output leaves for high impedance, as in a Verilog "
        f"specify path (TE->Z 1z and TE->Z 0z). Its output also has {PULL / 1e3:g} kOhm to the rail "
        f"opposite its driven level, and the delay runs from 50% of the input pin until the output has moved "
        f"{MOVED * VDD:g} V ({MOVED:.0%} of VDD) from the level it held before the edge.",
        "Supply charge is the charge drawn from VPWR (VPB tied to it) over one rise and one fall of "
        "the input, summed over the side states of the input's data and enable arcs. Driven by buf_1, "
        "it also counts the charge that the input's buf_1 draws from its own VPWR. Disable arcs add no "
        "charge, because their pull resistor draws current.",
        "Verdicts come from the figures driven by buf_1. A row above the kit needs a row in "
        f"signoff/pending keyed {PENDING_PREFIX}CELL:ARC, for example {PENDING_PREFIX}at_mux2i_1:S->Y_rise "
        f"or {PENDING_PREFIX}at_mux2i_1:S_charge.",
        "",
    ]
    for kind, heading in (("delay", DELAY_HEADING), ("charge", CHARGE_HEADING)):
        lines += [GROUPS, heading]
        lines += [row_line(row) for row in comparison.rows if row.kind == kind]
        lines.append("")
    lines.append(summary(comparison.rows))
    return "\n".join(lines) + "\n"


def write_report(comparison, out):
    """Write the report in one step, so a failed run leaves the old one as it was."""
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".new")
    scratch.write_text(report(comparison))
    os.replace(scratch, out)


def read_report(path):
    """Rows of a written report, with every line, ratio, verdict and count checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no report {path}: run make compare")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise BenchError(f"{path}: the first line is not '{HEADER}'")

    if "" not in lines:
        raise BenchError(f"{path}: no blank line after the conditions")
    rows, kind, previous = [], None, None
    for number in range(lines.index(""), len(lines) - 1):
        line = lines[number]
        if line in (DELAY_HEADING, CHARGE_HEADING):
            if previous != GROUPS:
                raise BenchError(f"{path}:{number + 1}: the heading has no line of modes above it")
            kind = "delay" if line == DELAY_HEADING else "charge"
        elif line and line != GROUPS:
            match = ROW.fullmatch(line)
            if kind is None or match is None or (" " in match["arc"]) != (kind == "delay"):
                raise BenchError(f"{path}:{number + 1}: cannot read '{line}'")
            figures = tuple((match[f"{mode}_kit"], match[f"{mode}_ours"]) for mode in MODES)
            row = Row(kind, match["ours"], match["kit"], match["arc"], figures)
            if any(float(kit_figure) <= 0 for kit_figure, _ in figures):
                raise BenchError(f"{path}:{number + 1}: a kit figure is not positive")
            if match["verdict"] != row.verdict or any(match[f"{mode}_ratio"] != row.ratio(mode) for mode in MODES):
                raise BenchError(f"{path}:{number + 1}: a ratio or the verdict does not follow from the figures")
            rows.append(row)
        elif line == GROUPS and lines[number + 1] not in (DELAY_HEADING, CHARGE_HEADING):
            raise BenchError(f"{path}:{number + 1}: the line of modes has no heading below it")
        previous = line
    if not rows:
        raise BenchError(f"{path}: no rows")
    if lines[-1] != summary(rows):
        raise BenchError(f"{path}: the last line is not '{summary(rows)}'")
    return rows


def select(names):
    """The pairs whose cell of ours is among names, all of them for None."""
    if not names:
        return PAIRS
    known = [pair.ours for pair in PAIRS]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"no pair for {' '.join(unknown)}: the pairs are {' '.join(known)}")
    return tuple(pair for pair in PAIRS if pair.ours in names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.kit_compare",
                                     description="Compare our cells with the kit's at tt in ngspice.")
    parser.add_argument("--netlists", type=pathlib.Path, default=ROOT / "build" / "extracted",
                        help="folder of the CELL.spice files, extracted or schematic")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="only the pairs of these cells of ours")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "kit_compare",
                        help="folder for the ngspice runs, one subfolder per cell")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "reports" / "kit_compare.txt")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        comparison = measure(args.netlists, args.work, args.jobs, select(args.cells))
        write_report(comparison, args.out)
    except SimulationError as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    print(f"kit_compare: wrote {args.out}: {summary(comparison.rows)}")
    return 0
