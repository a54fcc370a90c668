"""Delay and supply charge of our cells against their kit counterparts, in ngspice at tt."""

import argparse
import concurrent.futures
import dataclasses
import decimal
import hashlib
import itertools
import os
import pathlib
import re
import subprocess
import sys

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
TIMEOUT = 300

DELAY_PLACES = 1  # ps
CHARGE_PLACES = 2  # fC
PENDING_PREFIX = "attest-rows:compare:"
HEADER = "kit_compare: written by benches/kit_compare, do not edit"

# the kit's own ngspice settings (libs.tech/combined/spinit), and one thread: OMP_NUM_THREADS
# alone leaves the BSIM4 models of ngspice 45 on more than one
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    pin: str
    sides: tuple  # (name, level) of every other input
    start: int  # level of pin before its first edge
    levels: tuple  # output before the first edge, after it and after the second; None is high impedance

    def label(self):
        return " ".join([self.pin] + [f"{name}={level}" for name, level in self.sides])

    def input_edge(self, index):
        return "rise" if (index == 0) == (self.start == 0) else "fall"

    def output_edge(self, index):
        before, after = self.levels[index], self.levels[index + 1]
        if after is None:
            return None
        return "rise" if after > before else "fall"


def cases(pair):
    """Every side state in which an edge of an input moves the output."""
    found = []
    for pin in pair.inputs:
        others = [name for name in pair.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            sides = tuple(zip(others, levels))
            low, high = (pair.logic(**dict(sides), **{pin: level}) for level in (0, 1))
            if low == high:
                continue
            if low is None or high is None:
                # An enable starts disabled with the output at the other rail, and
                # its disable edge is not measured.
                enabled = high if low is None else low
                found.append(Case(pin, sides, 0 if low is None else 1, (1 - enabled, enabled, None)))
            else:
                found.append(Case(pin, sides, 0, (low, high, low)))
    return found


def arc_name(pair, pin, edge):
    return f"{pin}->{pair.output} {edge}"


def pending_key(row):
    """Key of the signoff/pending row that a row above the kit needs."""
    arc = row.arc if row.kind == "delay" else f"{row.arc} charge"
    return PENDING_PREFIX + row.ours + ":" + arc.replace(" ", "_")


# kit and netlists

def model_library():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set: it names the folder that holds the sky130A kit")
    kit = os.environ.get("PDK", "sky130A")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"no combined models at {path}: is PDK={kit} a kit under PDK_ROOT?")
    return kit, path


def extract_hint():
    cells = " ".join(cell for pair in PAIRS for cell in (pair.ours, pair.kit))
    return f"signoff extract signoff/at_sc.toml {cells}"


def read_netlist(folder, cell, pair):
    """Text and port order of one extracted cell, checked against the pair's ports."""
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


def deck(cell, ports, pair, case_list, models, netlist):
    """One transient with a copy of the cell per case, each with its own VPWR source."""
    lines = [f"* kit_compare: {cell} at {CORNER}", f".lib {models} {CORNER}", f".include {netlist}",
             f".temp {TEMPERATURE}", ""]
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
        lines += [f"v{tag}_{case.pin.lower()} {nets[case.pin]} 0 pwl({ramp(case.start)})",
                  f"c{tag}_load {nets[pair.output]} 0 {LOAD * 1e15:g}f"]
        if case.levels[2] is None:
            lines.append(f".ic {output}={case.levels[0] * VDD:g}")
        lines.append("")

        for index, time in enumerate(EDGES):
            edge = case.output_edge(index)
            if edge is None:
                continue
            name = f"{tag}_d{index}"
            window = f"td={spice_time(time - 0.1e-9)}"
            statements.append(f".meas tran {name} trig {pin} val={VDD / 2:g} {window} {case.input_edge(index)}=1 "
                          f"targ {output} val={VDD / 2:g} {window} {edge}=1")
            probes.append(Probe(name, "delay", case, index))
        for index, time in enumerate(EDGES + (STOP,)):
            if case.levels[index] is None:
                continue
            name = f"{tag}_v{index}"
            statements.append(f".meas tran {name} find {output} at={spice_time(time - 0.1e-9)}")
            probes.append(Probe(name, "level", case, index))
        name = f"{tag}_q"
        statements.append(f".meas tran {name} integ i(v{tag}_vpwr) from={spice_time(CHARGE_FROM)} "
                      f"to={spice_time(STOP)}")
        probes.append(Probe(name, "charge", case, 0))

    # ngspice can stop with "timestep too small" on its last step when the stop
    # time is a whole number of maximum steps, so the run ends half a step late.
    lines += [f".tran 1p {spice_time(STOP + MAX_STEP / 2)} 0 {spice_time(MAX_STEP)}", *statements, ".end", ""]
    return "\n".join(lines), probes


# runs

def cores():
    return len(os.sched_getaffinity(0))


def simulate(folder, text):
    """One ngspice batch run on one thread in its own folder, giving the exit code and the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, timeout=TIMEOUT,
                                     env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{folder}: ngspice ran longer than {TIMEOUT} s") from None
    return process.returncode, log.read_text()


def simulate_all(runs, jobs):
    """Run every deck, at most jobs at a time, and give each folder's exit code and log."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        futures = {folder: pool.submit(simulate, folder, text) for folder, text in runs.items()}
        return {folder: future.result() for folder, future in futures.items()}


def parse(code, log, names, where):
    """Every named measurement of an ngspice log as a number, or an error."""
    if code != 0:
        lines = log.splitlines()
        errors = [line for line in lines if "error" in line.lower()] or lines[-15:]
        raise BenchError(f"{where}: ngspice exited with code {code}\n" + "\n".join(errors[:10]))
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            notes = [line.strip() for line in log.splitlines()
                     if re.search(rf"\b{re.escape(name)}\b", line, re.IGNORECASE)]
            raise BenchError(f"{where}: no result for measurement {name}"
                             + (f" ({notes[0]})" if notes else ""))
        if len(found) > 1:
            raise BenchError(f"{where}: {len(found)} results for measurement {name}")
        words = found[0].split()
        if not words or not NUMBER.fullmatch(words[0]):
            text = words[0] if words else ""
            if text.lower().startswith("fail"):
                raise BenchError(f"{where}: measurement {name} failed")
            raise BenchError(f"{where}: measurement {name} is not a number: '{text}'")
        values[name] = float(words[0])
    return values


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
            expected = case.levels[probe.index] * VDD
            if abs(value - expected) > SETTLED * VDD:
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
    kit_figure: str  # rounded text
    ours_figure: str

    @property
    def verdict(self):
        return verdict(self.kit_figure, self.ours_figure)

    @property
    def ratio(self):
        return f"{decimal.Decimal(self.ours_figure) / decimal.Decimal(self.kit_figure):.3f}"


def rounded(figure, kind):
    return f"{figure:.{DELAY_PLACES if kind == 'delay' else CHARGE_PLACES}f}"


def verdict(kit_figure, ours_figure):
    """Our rounded figure against the kit's, where equal counts as at or below."""
    return "above" if decimal.Decimal(ours_figure) > decimal.Decimal(kit_figure) else "at or below"


@dataclasses.dataclass
class Comparison:
    rows: list
    kit: str
    digests: dict  # cell: sha256 of the netlist text
    netlists: pathlib.Path


def measure(netlists, work, jobs=None, pairs=PAIRS):
    kit, models = model_library()
    netlists, work = pathlib.Path(netlists), pathlib.Path(work)

    # Every netlist is read once, before any run, and each run includes its own
    # copy, so a netlist rewritten meanwhile cannot mix two layouts in one report.
    sources = {}
    for pair in pairs:
        for cell in (pair.kit, pair.ours):
            sources[cell] = (pair, *read_netlist(netlists, cell, pair))

    runs, plans = {}, {}
    for cell, (pair, text, ports) in sources.items():
        folder = work / cell
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.spice").write_text(text)
        runs[folder], probes = deck(cell, ports, pair, cases(pair), models, f"{cell}.spice")
        plans[cell] = (folder, probes)
    results = simulate_all(runs, jobs or cores())

    figures = {}
    for cell, (folder, probes) in plans.items():
        code, log = results[folder]
        where = folder / "ngspice.log"
        values = parse(code, log, [probe.name for probe in probes], where)
        figures[cell] = cell_figures(cell, sources[cell][0], probes, values, where)

    rows = []
    for kind in ("delay", "charge"):
        for pair in pairs:
            for key, kit_figure in figures[pair.kit][kind].items():
                rows.append(Row(kind, pair.ours, pair.kit, key, rounded(kit_figure, kind),
                                rounded(figures[pair.ours][kind][key], kind)))
    digests = {cell: hashlib.sha256(text.encode()).hexdigest() for cell, (_, text, _) in sources.items()}
    return Comparison(rows, kit, digests, netlists)


# report

DELAY_HEADING = f"{'pair':<40} {'arc':<12} {'kit ps':>8} {'ours ps':>8} {'ratio':>6}  verdict"
CHARGE_HEADING = f"{'pair':<40} {'input':<12} {'kit fC':>8} {'ours fC':>8} {'ratio':>6}  verdict"
ROW = re.compile(r"(?P<ours>\S+) / (?P<kit>\S+) +(?P<arc>\S+(?: rise| fall)?) +(?P<kit_figure>-?\d+\.\d+) +"
                 r"(?P<ours_figure>-?\d+\.\d+) +(?P<ratio>-?\d+\.\d+)  (?P<verdict>at or below|above)")


def summary(rows):
    delays = [row for row in rows if row.kind == "delay"]
    charges = [row for row in rows if row.kind == "charge"]
    above = [sum(row.verdict == "above" for row in group) for group in (delays, charges)]
    return (f"{above[0]} of {len(delays)} arcs above the kit, "
            f"{above[1]} of {len(charges)} supply charges above the kit.")


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(comparison):
    digests = ", ".join(f"{cell} {digest[:12]}" for cell, digest in comparison.digests.items())
    lines = [
        HEADER,
        f"Kit {comparison.kit}, process {CORNER}, {VDD:.2f} V, {TEMPERATURE} C, models "
        f"$PDK_ROOT/{comparison.kit}/libs.tech/combined/sky130.lib.spice section {CORNER}.",
        f"Netlists from signoff extract in {shown(comparison.netlists)}, sha256 {digests}.",
        f"Load {LOAD * 1e15:g} fF on the output, straight input ramp of 100 ps from 10% to 90% "
        f"({RAMP * 1e12:g} ps 0 to 100%), ngspice maximum time step {MAX_STEP * 1e12:g} ps.",
        "Delay is 50% of the input to 50% of the output, the worst over the side states in which "
        "the arc moves the output.",
        "An enable arc starts with the output at the other rail.",
        "Disable arcs (output to high impedance) are not measured.",
        "Supply charge is the charge drawn from VPWR (VPB tied to it) over one rise and one fall of "
        "the input, summed over the side states of the input's arcs.",
        "A row above the kit needs a row in signoff/pending keyed "
        f"{PENDING_PREFIX}CELL:ARC, for example {PENDING_PREFIX}at_mux2i_1:S->Y_rise "
        f"or {PENDING_PREFIX}at_mux2i_1:S_charge.",
        "",
    ]
    for kind, heading in (("delay", DELAY_HEADING), ("charge", CHARGE_HEADING)):
        lines.append(heading)
        for row in comparison.rows:
            if row.kind == kind:
                lines.append(f"{row.ours + ' / ' + row.kit:<40} {row.arc:<12} {row.kit_figure:>8} "
                             f"{row.ours_figure:>8} {row.ratio:>6}  {row.verdict}")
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
    """Rows of a written report, with every line, verdict and count checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no report {path}: run make compare")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise BenchError(f"{path}: the first line is not '{HEADER}'")

    if "" not in lines:
        raise BenchError(f"{path}: no blank line after the conditions")
    rows, kind = [], None
    for number in range(lines.index(""), len(lines) - 1):
        line = lines[number]
        if not line:
            continue
        if line in (DELAY_HEADING, CHARGE_HEADING):
            kind = "delay" if line == DELAY_HEADING else "charge"
            continue
        match = ROW.fullmatch(line)
        if kind is None or match is None or (" " in match["arc"]) != (kind == "delay"):
            raise BenchError(f"{path}:{number + 1}: cannot read '{line}'")
        row = Row(kind, match["ours"], match["kit"], match["arc"], match["kit_figure"], match["ours_figure"])
        if float(row.kit_figure) <= 0:
            raise BenchError(f"{path}:{number + 1}: the kit's figure is not positive")
        if match["verdict"] != row.verdict or match["ratio"] != row.ratio:
            raise BenchError(f"{path}:{number + 1}: ratio or verdict does not follow from the figures")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path}: no rows")
    if lines[-1] != summary(rows):
        raise BenchError(f"{path}: the last line is not '{summary(rows)}'")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.kit_compare",
                                     description="Compare our cells with the kit's at tt in ngspice.")
    parser.add_argument("--netlists", type=pathlib.Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted CELL.spice files")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "kit_compare",
                        help="folder for the ngspice runs, one subfolder per cell")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "reports" / "kit_compare.txt")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        comparison = measure(args.netlists, args.work, args.jobs)
        write_report(comparison, args.out)
    except BenchError as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    print(f"kit_compare: wrote {args.out}: {summary(comparison.rows)}")
    return 0
