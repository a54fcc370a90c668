"""Check in OpenSTA that every at_dfxtp_ov_1 of a block sees a CLK slew inside the range its Liberty states.

    clk_slew.py DB.odb --platform DIR --liberty LIB --sdc SDC [--kit-liberty KIT] [--spef SPEF] [--netlist V]
                [--cell CELL] [--pin PIN]

The range comes from LIB (DR-13): its upper end is the pin's max_transition, and its lower end
is the lowest CLK slew that every CLK-related table of the cell covers (the first index of each
table's CLK axis, the greatest of them), and no table may end below max_transition. OpenSTA reads
the database, the kit's Liberty of the same corner as LIB (by default the platform's typical one), LIB,
and SDC, with the clocks propagated. Without
--spef the parasitics are estimated from placement (setRC.tcl of the platform), as after clock-tree
synthesis; with it they are read from the routed block's SPEF, which must annotate every driver
that has a load. With --netlist, the database must hold as many instances of the cell as that
structural netlist.

Exit 0 when every instance's rising and falling, fastest and slowest CLK slew lies in the range,
1 when one does not, and 2 when the check can't decide: an unreadable Liberty, database or SDC, no
instance of the cell or fewer than the netlist's, a SPEF that leaves a loaded net unannotated, a
slew that OpenSTA does not give, or a line of its output that is not understood.
"""

import argparse
import math
import re
import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from char import libread  # noqa: E402

TYPICAL_LIB = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# the axes of a CLK-related table that are the CLK pin's own slew
CLK_AXES = {"input_net_transition", "related_pin_transition", "input_transition_time"}
TIMEOUT_S = 600


class Undecided(Exception):
    """The check could not run or could not read what it ran."""


def clk_axes(cell, pin_name):
    """(where, index) of every table of the cell whose axis is the CLK pin's slew."""
    pins = libread.pins(cell)
    found = []

    def tables(group, where):
        for table in group.groups:
            if "values" not in table.complex or table.name == "scalar":
                continue
            shape = libread.template(table)
            if shape is None:
                raise table.error(f"{where} {table.kind}: template {table.name!r} is not defined")
            for axis in (1, 2):
                variable = shape.get(f"variable_{axis}")
                if variable not in CLK_AXES:
                    continue
                index = libread.numbers(table, f"index_{axis}") or libread.numbers(shape, f"index_{axis}")
                if not index or not index[0]:
                    raise table.error(f"{where} {table.kind}: no index_{axis}")
                found.append((f"{where} {table.kind} line {table.line}", index[0]))

    for name, pin in pins.items():
        for timing in libread.timings(pin):
            if timing.get("related_pin") == pin_name:
                tables(timing, f"pin {name} timing {timing.get('timing_type', 'combinational')}")
        for power in pin.children("internal_power"):
            related = power.get("related_pin")
            if related == pin_name or (related is None and name == pin_name):
                tables(power, f"pin {name} internal_power")
    return found


def stated_range(path, cell_name, pin_name):
    """(low, high, source) of the CLK slew range in ns that the Liberty states for the pin."""
    library = libread.read(path)
    cells = libread.cells(library)
    if cell_name not in cells:
        raise Undecided(f"{path}: no cell {cell_name}")
    pins = libread.pins(cells[cell_name])
    if pin_name not in pins:
        raise Undecided(f"{path}: {cell_name} has no pin {pin_name}")
    pin = pins[pin_name]
    if pin.get("clock") != "true":
        raise Undecided(f"{path}: {cell_name}/{pin_name} is not a clock pin")
    text = pin.get("max_transition")
    if text is None:
        raise Undecided(f"{path}: {cell_name}/{pin_name} states no max_transition")
    try:
        high = float(text)
    except ValueError:
        raise Undecided(f"{path}: {cell_name}/{pin_name} max_transition is not a number: {text!r}") from None
    axes = clk_axes(cells[cell_name], pin_name)
    if not axes:
        raise Undecided(f"{path}: {cell_name} has no table over the {pin_name} slew")
    where_low, low = max(((where, index[0]) for where, index in axes), key=lambda item: item[1])
    where_short, top = min(((where, index[-1]) for where, index in axes), key=lambda item: item[1])
    if top < high:
        raise Undecided(f"{path}: {where_short} ends at {top} ns, below {pin_name}'s max_transition {high} ns")
    if not 0 <= low < high:
        raise Undecided(f"{path}: {cell_name}/{pin_name} range {low} to {high} ns is empty")
    return low, high, f"lowest index of {where_low}, max_transition of {cell_name}/{pin_name}"


SETUP_SCRIPT = """\
read_db {odb}
read_liberty {typical}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
{parasitics}
set_cmd_units -time ns
"""

QUERY_SCRIPT = """\
set cells [get_cells -quiet -filter "ref_name == {cell}"]
puts "CELLS [llength $cells]"
foreach inst $cells {{
  set pin [get_pins [get_full_name $inst]/{pin}]
  set values {{}}
  foreach property {{slew_min_rise slew_max_rise slew_min_fall slew_max_fall}} {{
    lappend values [get_property $pin $property]
  }}
  puts "SLEW [get_full_name $pin] [join $values {{ }}]"
}}
puts "DONE"
"""

SPEF_SCRIPT = """\
read_spef {spef}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\\n"] {{
  if {{[regexp {{^Found (\\d+) (unannotated|partially unannotated) drivers\\.$}} $line -> count kind]}} {{
    puts "ANNOTATION [string map {{" " _}} $kind] $count"
  }} elseif {{[regexp {{^\\s+(\\S+)$}} $line -> name]}} {{
    set net [get_nets -quiet -of_objects [get_pins $name]]
    set loads 0
    if {{[llength $net]}} {{
      set loads [expr {{[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
                       + [llength [get_ports -quiet -of_objects $net]]}}]
    }}
    puts "UNANNOTATED $name $loads"
  }} elseif {{[string trim $line] ne ""}} {{
    puts "UNREAD $line"
  }}
}}
"""


def sta_setup(odb, platform, liberty_path, sdc, spef, kit=None):
    """OpenSTA's reading of the block: database, Liberty, SDC, propagated clocks and parasitics."""
    if spef is None:
        parasitics = f"source {platform / 'setRC.tcl'}\nestimate_parasitics -placement"
    else:
        parasitics = SPEF_SCRIPT.format(spef=spef)
    return SETUP_SCRIPT.format(odb=odb, typical=kit or platform / TYPICAL_LIB, liberty=liberty_path, sdc=sdc,
                               parasitics=parasitics)


def sta_script(odb, platform, liberty_path, sdc, spef, cell, pin, kit=None):
    return sta_setup(odb, platform, liberty_path, sdc, spef, kit) + QUERY_SCRIPT.format(cell=cell, pin=pin)


class Annotation:
    """The SPEF annotation report that SPEF_SCRIPT prints, read line by line."""

    WORDS = ("ANNOTATION", "UNANNOTATED", "UNREAD")

    def __init__(self):
        self.counts, self.unannotated = {}, []

    def read(self, words, line):
        """Take one line of the report; False where the line is not one that it knows."""
        if words[0] == "UNREAD":
            raise Undecided(f"a line of the annotation report that is not understood: {line[7:]!r}")
        if words[0] == "ANNOTATION" and len(words) == 3 and words[2].isdigit() and words[1] not in self.counts:
            self.counts[words[1]] = int(words[2])
        elif words[0] == "UNANNOTATED" and len(words) == 3 and words[2].isdigit():
            self.unannotated.append((words[1], int(words[2])))
        else:
            return False
        return True

    def judge(self, spef):
        """With spef, the report must have been read whole and leave no driver with a load unannotated; without
        it there must be no report."""
        if spef:
            if set(self.counts) != {"unannotated", "partially_unannotated"}:
                raise Undecided("OpenSTA gave no whole report of the SPEF's annotation")
            if len(self.unannotated) != sum(self.counts.values()):
                raise Undecided(f"the annotation report counts {sum(self.counts.values())} drivers but lists "
                                f"{len(self.unannotated)}")
            loaded = [name for name, loads in self.unannotated if loads]
            if loaded:
                raise Undecided(f"the SPEF leaves {len(loaded)} driven nets without parasitics, such as {loaded[0]}")
        elif self.counts or self.unannotated:
            raise Undecided("an annotation report without a SPEF")


def tagged(text, tags, annotation, what):
    """The words and text of each line of an STA script's output that starts with one of tags, up to the
    line DONE; the annotation report's lines go to annotation. A tagged line after DONE, or no DONE, is
    undecided."""
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in tuple(tags) + ("DONE",) + Annotation.WORDS:
            continue
        if done:
            raise Undecided(f"output after DONE: {line!r}")
        if annotation.read(words, line):
            continue
        if words == ["DONE"]:
            done = True
            continue
        yield words, line
    if not done:
        raise Undecided(f"OpenSTA stopped before it gave {what}")


def parse(text, spef=False):
    """{pin: (min rise, max rise, min fall, max fall)} in ns from the STA script's output. With spef, the
    annotation report must be read whole and leave no driver with a load unannotated."""
    count = None
    slews = {}
    annotation = Annotation()
    for words, line in tagged(text, ("CELLS", "SLEW"), annotation, "every slew"):
        if words[0] == "CELLS" and len(words) == 2 and words[1].isdigit() and count is None:
            count = int(words[1])
        elif words[0] == "SLEW" and len(words) == 6 and count is not None:
            try:
                values = tuple(float(word) for word in words[2:])
            except ValueError:
                raise Undecided(f"a slew that is not a number: {line!r}") from None
            if not all(math.isfinite(value) and value >= 0 for value in values):
                raise Undecided(f"a slew that OpenSTA did not compute: {line!r}")
            if words[1] in slews:
                raise Undecided(f"pin {words[1]} given twice")
            slews[words[1]] = values
        else:
            raise Undecided(f"a line that is not understood: {line!r}")
    if count is None:
        raise Undecided("OpenSTA gave no count of instances")
    if count == 0:
        raise Undecided("the block has no instance of the cell")
    if len(slews) != count:
        raise Undecided(f"{count} instances but {len(slews)} slews")
    annotation.judge(spef)
    return slews


def run_sta(script, name):
    """OpenSTA's output of a script, run by openroad in a folder of its own; a failed run is undecided."""
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work) / name
        path.write_text(script)
        try:
            run = subprocess.run(["openroad", "-no_splash", "-exit", str(path)], capture_output=True,
                                 text=True, timeout=TIMEOUT_S, cwd=work)
        except FileNotFoundError:
            raise Undecided("openroad is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise Undecided(f"OpenSTA did not end within {TIMEOUT_S} s") from None
    if run.returncode != 0 or "[ERROR" in run.stdout:
        lines = (run.stdout + run.stderr).splitlines()
        errors = [line for line in lines if "Error" in line or "[ERROR" in line] or lines[-1:] or ["no output"]
        raise Undecided(f"openroad ended with status {run.returncode}: {errors[-1].strip()}")
    return run.stdout


def measure(odb, platform, liberty_path, sdc, spef=None, cell="at_dfxtp_ov_1", pin="CLK", kit=None):
    kit = pathlib.Path(kit) if kit else pathlib.Path(platform) / TYPICAL_LIB
    for path in (odb, liberty_path, sdc, kit) + ((spef,) if spef else ()):
        if not pathlib.Path(path).is_file():
            raise Undecided(f"{path} is missing")
    odb, platform, liberty_path, sdc, kit = (pathlib.Path(path).resolve()
                                             for path in (odb, platform, liberty_path, sdc, kit))
    spef = pathlib.Path(spef).resolve() if spef else None
    text = run_sta(sta_script(odb, platform, liberty_path, sdc, spef, cell, pin, kit), "clk_slew.tcl")
    return parse(text, spef is not None)


def netlist_instances(path, cell):
    """The names of the instances of cell in a structural Verilog netlist."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Undecided(f"cannot read {path}: {error}") from None
    found = re.findall(rf"^\s*{re.escape(cell)}\s+\\?(\S+)\s*\(", text, re.MULTILINE)
    if not found:
        raise Undecided(f"{path} has no instance of {cell}")
    return found


def netlist_count(path, cell):
    """Instances of cell in a structural Verilog netlist."""
    return len(netlist_instances(path, cell))


def judge(slews, low, high):
    """Findings, one line for each slew outside [low, high]; the slowest and the fastest in the order of pins."""
    findings = []
    names = ("rise", "rise", "fall", "fall")
    for pin in sorted(slews):
        values = slews[pin]
        for position, value in enumerate(values):
            if position % 2 == 0 and value < low:
                findings.append(f"clk_slew {pin} {names[position]} {value * 1000:.1f} ps below {low * 1000:.1f} ps")
            if position % 2 == 1 and value > high:
                findings.append(f"clk_slew {pin} {names[position]} {value * 1000:.1f} ps above {high * 1000:.1f} ps")
    return findings


def extremes(slews):
    """(pin, fastest) and (pin, slowest) slews over every pin and edge."""
    fastest = min(((pin, min(values[0], values[2])) for pin, values in slews.items()), key=lambda item: item[1])
    slowest = max(((pin, max(values[1], values[3])) for pin, values in slews.items()), key=lambda item: item[1])
    return fastest, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("odb", type=pathlib.Path)
    parser.add_argument("--platform", type=pathlib.Path, required=True)
    parser.add_argument("--liberty", type=pathlib.Path, required=True)
    parser.add_argument("--kit-liberty", type=pathlib.Path, help="the kit's Liberty of LIB's corner "
                                                                 "(default: the platform's typical one)")
    parser.add_argument("--sdc", type=pathlib.Path, required=True)
    parser.add_argument("--spef", type=pathlib.Path)
    parser.add_argument("--netlist", type=pathlib.Path, help="structural netlist whose instances of the cell must all be there")
    parser.add_argument("--cell", default="at_dfxtp_ov_1")
    parser.add_argument("--pin", default="CLK")
    args = parser.parse_args(argv)
    stage = (f"{args.odb.name} with {'parasitics from ' + args.spef.name if args.spef else 'placement parasitics'} "
             f"and {args.liberty.name}")
    try:
        low, high, source = stated_range(args.liberty, args.cell, args.pin)
        slews = measure(args.odb, args.platform, args.liberty, args.sdc, args.spef, args.cell, args.pin,
                        args.kit_liberty)
        if args.netlist is not None:
            expected = netlist_count(args.netlist, args.cell)
            if len(slews) != expected:
                raise Undecided(f"{len(slews)} instances of {args.cell}, but {args.netlist.name} has {expected}")
    except (Undecided, libread.LibertyError) as error:
        print(f"clk_slew: not decided on {stage}: {error}")
        return 2
    findings = judge(slews, low, high)
    for line in findings:
        print(line)
    (fast_pin, fast), (slow_pin, slow) = extremes(slews)
    print(f"clk_slew: {len(slews)} {args.cell}/{args.pin} pins on {stage}: fastest {fast * 1000:.1f} ps "
          f"({fast_pin}), slowest {slow * 1000:.1f} ps ({slow_pin}), range {low * 1000:.1f} to {high * 1000:.1f} ps "
          f"({source}), {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    try:
        status = main()
    except Exception as error:  # a crash is never a finding nor a pass
        print(f"clk_slew: not decided: {type(error).__name__}: {error}")
        status = 2
    sys.exit(status)
