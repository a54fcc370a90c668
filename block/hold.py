"""Check in OpenSTA that a routed block has no hold violation at one corner.

    hold.py DB.odb --liberty LIB [--liberty LIB ...] --sdc SDC --spef SPEF [--corner NAME] [--netlist V]
            [--cell CELL] [--pin PIN]

OpenSTA reads the database, every Liberty given (the kit's and ours of one corner), the SDC with the clocks
propagated, and the routed block's SPEF, which must annotate every driver that has a load. It times the hold
check of every endpoint, and the clock's worst hold skew. With --netlist, every instance of CELL in that
structural netlist must have a hold check on its PIN.

Exit 0 when every hold slack is at least 0, 1 when one is below 0 (a finding for each), and 2 when the check
can't decide: a missing Liberty, database, SDC or SPEF, one that OpenSTA cannot read, a SPEF that leaves a
loaded net unannotated, no hold check or fewer on the cell's pin than the netlist's instances, a slack that is
not a number, or a line of OpenSTA's output that is not understood.
"""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clk_slew  # noqa: E402
from clk_slew import Annotation, Undecided  # noqa: E402

SETUP_SCRIPT = """\
read_db {odb}
{liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
{parasitics}
set_cmd_units -time ns
"""

# every endpoint's worst hold path, and the report of the worst hold skew of each clock, each line tagged
QUERY_SCRIPT = """\
set ends [find_timing_paths -path_delay min -group_path_count 1000000 -endpoint_path_count 1 \\
  -unique_paths_to_endpoint]
puts "PATHS [llength $ends]"
foreach end $ends {
  puts "HOLD [get_full_name [get_property $end endpoint]] [get_full_name [get_property $end startpoint]] \\
[get_property $end slack]"
}
sta::redirect_string_begin
report_clock_skew -hold -digits 6
set skew [sta::redirect_string_end]
foreach line [split $skew "\\n"] {
  if {[string trim $line] ne ""} {
    puts "SKEW $line"
  }
}
puts "DONE"
"""

# the lines of report_clock_skew -hold: a clock's name, its two latencies, the uncertainty, CRPR and the sum
SKEW_LINES = (
    ("clock", re.compile(r"Clock (\S+)")),
    ("source", re.compile(r"(-?\d+\.\d+) source latency (\S+) [v^]")),
    ("target", re.compile(r"(-?\d+\.\d+) target latency (\S+) [v^]")),
    ("uncertainty", re.compile(r"(-?\d+\.\d+) clock uncertainty")),
    ("crpr", re.compile(r"(-?\d+\.\d+) CRPR")),
    ("rule", re.compile(r"-+")),
    ("skew", re.compile(r"(-?\d+\.\d+) hold skew")),
)


def script(odb, liberties, sdc, spef):
    liberty = "\n".join(f"read_liberty {path}" for path in liberties)
    return SETUP_SCRIPT.format(odb=odb, liberty=liberty, sdc=sdc,
                               parasitics=clk_slew.SPEF_SCRIPT.format(spef=spef)) + QUERY_SCRIPT


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise Undecided(f"a slack that is not a number: {line!r}") from None
    if not math.isfinite(value):
        raise Undecided(f"a slack that OpenSTA did not compute: {line!r}")
    return value


def read_skews(lines):
    """{clock: (source pin, source latency, target pin, target latency, hold skew)} in ns, from the tagged lines
    of report_clock_skew -hold, which must come in its order, seven lines a clock. The report prints the target
    latency negated, and its hold skew is source less target latency, plus CRPR, less the uncertainty."""
    skews = {}
    for start in range(0, len(lines), len(SKEW_LINES)):
        group = lines[start:start + len(SKEW_LINES)]
        if len(group) != len(SKEW_LINES):
            raise Undecided(f"a clock skew report cut short: {group!r}")
        found = {}
        for line, (key, pattern) in zip(group, SKEW_LINES):
            match = pattern.fullmatch(line.strip())
            if match is None:
                raise Undecided(f"a line of the clock skew report that is not understood: {line!r}")
            found[key] = match.groups()
        clock = found["clock"][0]
        if clock in skews:
            raise Undecided(f"clock {clock} given twice in the skew report")
        source, target = found["source"], found["target"]
        skews[clock] = (source[1], float(source[0]), target[1], -float(target[0]), float(found["skew"][0]))
    return skews


def parse(text):
    """({endpoint: (startpoint, slack)}, skews) in ns from the script's output. An endpoint given twice keeps its
    least slack. The annotation report must be read whole and leave no driver with a load unannotated."""
    count = None
    slacks = {}
    skew_lines = []
    annotation = Annotation()
    for words, line in clk_slew.tagged(text, ("PATHS", "HOLD", "SKEW"), annotation, "every hold check"):
        if words[0] == "PATHS" and len(words) == 2 and words[1].isdigit() and count is None:
            count = int(words[1])
        elif words[0] == "HOLD" and len(words) == 4 and count is not None:
            slack = number(words[3], line)
            if words[1] not in slacks or slack < slacks[words[1]][1]:
                slacks[words[1]] = (words[2], slack)
        elif words[0] == "SKEW" and count is not None:
            skew_lines.append(line[len("SKEW "):])
        else:
            raise Undecided(f"a line that is not understood: {line!r}")
    if count is None:
        raise Undecided("OpenSTA gave no count of hold paths")
    if count == 0:
        raise Undecided("the block has no hold check")
    lines = sum(1 for line in text.splitlines() if line.startswith("HOLD "))
    if lines != count:
        raise Undecided(f"{count} hold paths but {lines} lines of them")
    annotation.judge(True)
    skews = read_skews(skew_lines)
    if not skews:
        raise Undecided("OpenSTA gave no clock skew report")
    return slacks, skews


def measure(odb, liberties, sdc, spef):
    paths = [odb, *liberties, sdc, spef]
    for path in paths:
        if not pathlib.Path(path).is_file():
            raise Undecided(f"{path} is missing")
    odb, sdc, spef = (pathlib.Path(path).resolve() for path in (odb, sdc, spef))
    liberties = [pathlib.Path(path).resolve() for path in liberties]
    return parse(clk_slew.run_sta(script(odb, liberties, sdc, spef), "hold.tcl"))


def judge(slacks):
    """Findings, one line for each endpoint whose hold slack is below 0, in the order of endpoints."""
    return [f"hold {end} from {start} slack {slack * 1000:.1f} ps"
            for end, (start, slack) in sorted(slacks.items()) if slack < 0]


def worst(slacks):
    """(endpoint, startpoint, slack) of the least slack; of equal ones, the first endpoint by name."""
    end = min(sorted(slacks), key=lambda name: slacks[name][1])
    return end, *slacks[end]


def checked(slacks, netlist, cell, pin):
    """Every instance of cell in the netlist must have a hold check on pin."""
    names = clk_slew.netlist_instances(netlist, cell)
    missing = [name for name in names if f"{name}/{pin}" not in slacks]
    if missing:
        raise Undecided(f"{len(missing)} of the {len(names)} instances of {cell} in {pathlib.Path(netlist).name} "
                        f"have no hold check on {pin}, such as {missing[0]}")
    return len(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("odb", type=pathlib.Path)
    parser.add_argument("--liberty", type=pathlib.Path, action="append", required=True,
                        help="a Liberty of the corner: the kit's and ours")
    parser.add_argument("--sdc", type=pathlib.Path, required=True)
    parser.add_argument("--spef", type=pathlib.Path, required=True)
    parser.add_argument("--corner", default="", help="the corner's name, for the report")
    parser.add_argument("--netlist", type=pathlib.Path, help="structural netlist whose instances of the cell must "
                                                             "all have a hold check")
    parser.add_argument("--cell", default="at_dfxtp_ov_1")
    parser.add_argument("--pin", default="D")
    args = parser.parse_args(argv)
    corner = f" at {args.corner}" if args.corner else ""
    stage = f"{args.odb.name} with parasitics from {args.spef.name}{corner}"
    try:
        slacks, skews = measure(args.odb, args.liberty, args.sdc, args.spef)
        flops = checked(slacks, args.netlist, args.cell, args.pin) if args.netlist else None
    except Undecided as error:
        print(f"hold: not decided on {stage}: {error}")
        return 2
    findings = judge(slacks)
    for line in findings:
        print(line)
    end, start, slack = worst(slacks)
    for clock, (source, source_latency, target, target_latency, _) in sorted(skews.items()):
        print(f"hold: clock {clock} worst hold skew {(target_latency - source_latency) * 1000:.1f} ps, the capturing "
              f"{target} at {target_latency * 1000:.1f} ps after the launching {source} at "
              f"{source_latency * 1000:.1f} ps")
    of = f", {flops} {args.cell}/{args.pin} among them" if flops is not None else ""
    print(f"hold: {len(slacks)} hold checks on {stage}{of}: worst slack {slack * 1000:.1f} ps ({start} to {end}), "
          f"{len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
