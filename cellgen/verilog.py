"""Write the Verilog simulation model of each cell of a Liberty file."""

import argparse
import pathlib
import re
import sys

from char import libread
from char.libread import LibertyError

# Every delay is the entry of the cell_rise or cell_fall table at the index_1 point
# nearest 0.1 ns (input slew) and the index_2 point nearest 0.01 pF (output load),
# written in ns and rounded to 1 ps. A setup or hold is the greater of the rise and
# fall constraint entries at the points nearest 0.1 ns of data slew and of clock
# slew, because the worst entry of a whole table (a 1.5 ns data edge) would put
# every flop-to-flop path of a simulation into violation.
SLEW = 0.1
LOAD = 0.01

TIME_UNITS = {"ps": 0.001, "ns": 1.0, "us": 1000.0}
LOAD_UNITS = {"ff": 0.001, "pf": 1.0}
SUPPLIES = {"primary_power": "supply1", "backup_power": "supply1", "nwell": "supply1",
            "primary_ground": "supply0", "backup_ground": "supply0", "pwell": "supply0"}
POWER_ORDER = ["primary_power", "primary_ground", "nwell", "pwell"]
DELAY_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge")
CHECK_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
# pulse width is checked by the characteriser's own benches, not in simulation
SKIPPED_TYPES = ("min_pulse_width",)

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()])|(\S))")


# Liberty functions

class Function:
    """A Liberty boolean function, parsed with Liberty's precedence: inversion, ^, AND, OR."""

    def __init__(self, text, group, attribute):
        self.text = text
        self.group = group
        self.attribute = attribute
        self.tokens = []
        for match in FUNCTION_TOKEN.finditer(text):
            name, constant, operator, bad = match.groups()
            if bad:
                raise self.error(f"unexpected {bad!r}")
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", constant))
            else:
                self.tokens.append((operator, operator))
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise self.error(f"unexpected {self.tokens[self.position][1]!r}")

    def error(self, message):
        return self.group.error(f"{self.attribute} {self.text!r}: {message}", self.attribute)

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() in ("|", "+"):
            self.position += 1
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_and(self):
        terms = [self.parse_xor()]
        while True:
            if self.peek() in ("&", "*"):
                self.position += 1
            elif self.peek() not in ("name", "const", "!", "("):
                break
            terms.append(self.parse_xor())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def parse_xor(self):
        terms = [self.parse_unary()]
        while self.peek() == "^":
            self.position += 1
            terms.append(self.parse_unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def parse_unary(self):
        if self.peek() == "!":
            self.position += 1
            return ("not", self.parse_unary())
        kind = self.peek()
        if kind is None:
            raise self.error("ends too early")
        value = self.tokens[self.position][1]
        self.position += 1
        if kind == "name":
            tree = ("name", value)
        elif kind == "const":
            tree = ("const", value)
        elif kind == "(":
            tree = self.parse_or()
            if self.peek() != ")":
                raise self.error("missing ')'")
            self.position += 1
        else:
            raise self.error(f"unexpected {value!r}")
        while self.peek() == "'":
            self.position += 1
            tree = ("not", tree)
        return tree

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "name":
            return {tree[1]}
        if tree[0] == "const":
            return set()
        if tree[0] == "not":
            return self.names(tree[1])
        return set().union(*(self.names(term) for term in tree[1]))

    def check(self, known, what):
        unknown = sorted(self.names() - set(known))
        if unknown:
            raise self.error(f"{unknown[0]} is not {what}")

    def pin(self):
        """(name, inverted) when the function is one pin or its inversion, else None."""
        tree, inverted = self.tree, False
        while tree[0] == "not":
            tree, inverted = tree[1], not inverted
        return (tree[1], inverted) if tree[0] == "name" else None

    def verilog(self, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "name":
            return tree[1]
        if kind == "const":
            return f"1'b{tree[1]}"
        if kind == "not":
            inner = self.verilog(tree[1])
            return f"~{inner}" if tree[1][0] in ("name", "not") else f"~({inner})"
        operator = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
        parts = []
        for term in tree[1]:
            text = self.verilog(term)
            parts.append(f"({text})" if term[0] in ("and", "or", "xor") else text)
        return operator.join(parts)


# tables and units

def units(library):
    time = library.get("time_unit", "1ns")
    match = re.fullmatch(r"\s*([0-9.]+)\s*(ps|ns|us)\s*", time)
    if not match:
        raise library.error(f"time_unit {time!r} is not understood", "time_unit")
    time_scale = float(match[1]) * TIME_UNITS[match[2]]

    load_scale = 1.0
    if "capacitive_load_unit" in library.complex:
        args = library.complex["capacitive_load_unit"][0].value
        if len(args) != 2 or args[1].lower() not in LOAD_UNITS:
            raise library.error(f"capacitive_load_unit {args} is not understood", "capacitive_load_unit")
        try:
            load_scale = float(args[0]) * LOAD_UNITS[args[1].lower()]
        except ValueError:
            raise library.error(f"capacitive_load_unit {args} is not understood", "capacitive_load_unit") from None
    return time_scale, load_scale


def nearest(points, target):
    return min(range(len(points)), key=lambda index: abs(points[index] - target))


def delay(timing, kind, scales):
    """A delay in ns from one table of a timing group, at the points nearest SLEW and LOAD."""
    groups = timing.children(kind)
    if len(groups) != 1:
        source = timing.get("related_pin")
        raise timing.error(f"timing group from {source} has {len(groups)} {kind} tables, expected one")
    table = libread.table(groups[0])
    time_scale, load_scale = scales
    if len(table.index_1) > 1 and not table.index_2:
        raise groups[0].error(f"{kind} has one index, expected index_1 (slew) and index_2 (load)")
    row = nearest(table.index_1, SLEW / time_scale) if table.index_1 else 0
    column = nearest(table.index_2, LOAD / load_scale) if table.index_2 else 0
    return table.values[row][column] * time_scale


def constraint(timing, scales):
    """A setup or hold in ns: the greater of the rise and fall tables' entries at the points nearest SLEW
    of the constrained pin (index_1) and of the clock (index_2)."""
    entries = []
    for kind in ("rise_constraint", "fall_constraint"):
        groups = timing.children(kind)
        if len(groups) != 1:
            source = timing.get("related_pin")
            check = timing.get("timing_type")
            raise timing.error(f"{check} group from {source} has {len(groups)} {kind} tables, expected one")
        table = libread.table(groups[0])
        row = nearest(table.index_1, SLEW / scales[0]) if table.index_1 else 0
        column = nearest(table.index_2, SLEW / scales[0]) if table.index_2 else 0
        entries.append(table.values[row][column])
    return max(entries) * scales[0]


def ns(value):
    return f"{round(value, 3) + 0.0:.3f}"


# one cell

class Cell:
    def __init__(self, group, scales):
        self.group = group
        self.name = group.name
        self.scales = scales
        self.pins = libread.pins(group)
        self.inputs = []
        self.outputs = []
        for name, pin in self.pins.items():
            direction = pin.get("direction")
            if direction == "input":
                self.inputs.append(name)
            elif direction == "output":
                self.outputs.append(name)
            else:
                raise pin.error(f"pin {name} has direction {direction!r}, expected input or output", "direction")
        self.power = self.power_pins()
        self.flop = self.read_flop()
        self.state = list(self.flop["variables"]) if self.flop else []
        self.known = self.inputs + self.state
        self.known_as = "an input pin or a state variable" if self.state else "an input pin"

    def power_pins(self):
        found = libread.pg_pins(self.group)
        for name, pin in found.items():
            if pin.get("pg_type") not in SUPPLIES:
                raise pin.error(f"pg_pin {name} has pg_type {pin.get('pg_type')!r}", "pg_type")
        order = {pg_type: rank for rank, pg_type in enumerate(POWER_ORDER)}
        return sorted(found, key=lambda name: order.get(found[name].get("pg_type"), len(order)))

    def read_flop(self):
        for kind in ("latch", "statetable"):
            if self.group.children(kind):
                raise self.group.children(kind)[0].error(f"{kind} groups are not supported")
        flops = self.group.children("ff")
        if not flops:
            return None
        if len(flops) > 1:
            raise flops[1].error("only one ff group is supported")
        flop = flops[0]
        if len(flop.args) != 2:
            raise flop.error("ff needs two variable names")
        for unsupported in ("clear", "preset"):
            if flop.get(unsupported) is not None:
                raise flop.error(f"ff with {unsupported} is not supported", unsupported)
        for needed in ("clocked_on", "next_state"):
            if flop.get(needed) is None:
                raise flop.error(f"ff has no {needed}")

        clock = Function(flop.get("clocked_on"), flop, "clocked_on")
        clock.check(self.inputs, "an input pin")
        if clock.pin() is None:
            raise flop.error("clocked_on must be one pin or its inversion", "clocked_on")
        clock_pin, inverted = clock.pin()
        next_state = Function(flop.get("next_state"), flop, "next_state")
        next_state.check(self.inputs + flop.args, "an input pin or a state variable")
        edge = "negedge" if inverted else "posedge"
        return {"variables": flop.args, "clock": clock_pin, "edge": edge, "next_state": next_state}

    def function(self, name):
        pin = self.pins[name]
        if pin.get("function") is None:
            raise pin.error(f"output {name} has no function")
        function = Function(pin.get("function"), pin, "function")
        function.check(self.known, self.known_as)
        return function

    # body

    def logic(self):
        lines = []
        if self.flop:
            state, inverse = self.state
            clock = self.flop["clock"]
            used = set(self.flop["next_state"].names())
            for name in self.outputs:
                used |= self.function(name).names()
            lines += [f"    reg {state};", "    reg notifier;"]
            if inverse in used:
                lines.append(f"    wire {inverse} = ~{state};")
            lines.append("")
            lines += [f"    always @({self.flop['edge']} {clock})",
                      f"        {state} <= {self.flop['next_state'].verilog()};", ""]
            lines += ["    // a timing violation leaves the state unknown",
                      "    always @(notifier)",
                      f"        {state} <= 1'bx;", ""]

        for name in self.outputs:
            function = self.function(name)
            pin = self.pins[name]
            if pin.get("three_state") is None:
                lines.append(f"    assign {name} = {function.verilog()};")
                continue
            lines += self.three_state(name, function, pin)
        return lines

    def three_state(self, name, function, pin):
        lines = []
        disable = Function(pin.get("three_state"), pin, "three_state")
        disable.check(self.known, self.known_as)
        if disable.pin() is not None:
            control, inverted = disable.pin()
            suffix = "1" if inverted else "0"
        else:
            control, suffix = f"{name}_enable", "1"
            lines.append(f"    wire {control} = ~({disable.verilog()});")

        if function.pin() is not None:
            data, inverted = function.pin()
            gate = "notif" if inverted else "bufif"
        else:
            data, gate = f"{name}_data", "bufif"
            lines.append(f"    wire {data} = {function.verilog()};")
        lines.append(f"    {gate}{suffix} {name}_driver ({name}, {data}, {control});")
        return lines

    # specify

    def arcs(self):
        """Map (related pin, pin) to its timing groups by type, in Liberty order."""
        arcs = {}
        for name, pin in self.pins.items():
            for timing in libread.timings(pin):
                kind = timing.get("timing_type", "combinational")
                if kind in SKIPPED_TYPES:
                    continue
                if kind not in DELAY_TYPES + CHECK_TYPES:
                    raise timing.error(f"timing_type {kind} is not supported", "timing_type")
                if (kind in DELAY_TYPES) != (name in self.outputs):
                    raise timing.error(f"timing_type {kind} on {pin.get('direction')} pin {name}", "timing_type")
                related = (timing.get("related_pin") or "").split()
                if not related:
                    raise timing.error(f"timing group on pin {name} has no related_pin")
                for source in related:
                    if source not in self.inputs:
                        raise timing.error(f"related_pin {source} is not an input pin", "related_pin")
                    arcs.setdefault((source, name), {}).setdefault(kind, []).append(timing)
        return arcs

    def worst(self, timings, kind):
        # Several groups of one arc (the kit splits a non-unate arc by sense) give one
        # path with the greater delay, to stay on the slow side.
        return max(delay(timing, kind, self.scales) for timing in timings)

    def specify(self):
        lines = []
        checks = []
        for (source, target), kinds in self.arcs().items():
            if "combinational" in kinds and ("three_state_enable" in kinds or "three_state_disable" in kinds):
                message = f"arc from {source} to {target} is both combinational and three-state"
                raise kinds["combinational"][0].error(message)
            if "combinational" in kinds:
                timings = kinds["combinational"]
                senses = {timing.get("timing_sense", "non_unate") for timing in timings}
                path = "=>" if len(senses) == 1 and senses != {"non_unate"} else "*>"
                rise, fall = self.worst(timings, "cell_rise"), self.worst(timings, "cell_fall")
                lines.append(f"        ({source} {path} {target}) = ({ns(rise)}, {ns(fall)});")
            if "three_state_enable" in kinds or "three_state_disable" in kinds:
                lines.append(self.three_state_path(source, target, kinds))
            for edge_type, edge in (("rising_edge", "posedge"), ("falling_edge", "negedge")):
                if edge_type in kinds:
                    lines.append(self.edge_path(source, target, edge, kinds[edge_type]))
            if any(kind in CHECK_TYPES for kind in kinds):
                checks += self.checks(source, target, kinds)
        return lines + checks

    def three_state_path(self, source, target, kinds):
        if "three_state_enable" not in kinds:
            other = kinds["three_state_disable"]
            raise other[0].error(f"three-state arc from {source} to {target} has no three_state_enable group")
        if self.pins[target].get("three_state") is None:
            message = f"three-state arc to {target}, which has no three_state attribute"
            raise kinds["three_state_enable"][0].error(message)
        enable = kinds["three_state_enable"]
        to_one, to_zero = self.worst(enable, "cell_rise"), self.worst(enable, "cell_fall")
        senses = {timing.get("timing_sense") for timing in enable + kinds.get("three_state_disable", [])}
        path = "*>" if "non_unate" in senses or None in senses else "=>"
        if "three_state_disable" not in kinds:
            # Without a disable arc the two-value form is written, in which a turn-off
            # takes the delay of the enable edge from the same rail (0z as z1, 1z as z0).
            return f"        ({source} {path} {target}) = ({ns(to_one)}, {ns(to_zero)});"
        disable = kinds["three_state_disable"]
        from_zero, from_one = self.worst(disable, "cell_rise"), self.worst(disable, "cell_fall")
        # (01, 10, 0z, z1, 1z, z0)
        delays = [to_one, to_zero, from_zero, to_one, from_one, to_zero]
        return f"        ({source} {path} {target}) = ({', '.join(ns(value) for value in delays)});"

    def edge_path(self, source, target, edge, timings):
        if not self.flop:
            raise timings[0].error(f"edge arc from {source} to {target} in a cell without ff")
        function = self.function(target).pin()
        polarity = " "
        if function is not None and function[0] in self.state:
            polarity = " -" if (function[0] == self.state[1]) != function[1] else " +"
        data = self.flop["next_state"].verilog()
        if self.flop["next_state"].pin() != (data, False):
            data = f"({data})"
        rise, fall = self.worst(timings, "cell_rise"), self.worst(timings, "cell_fall")
        return f"        ({edge} {source} => ({target}{polarity}: {data})) = ({ns(rise)}, {ns(fall)});"

    def checks(self, clock, data, kinds):
        if not self.flop:
            raise next(iter(kinds.values()))[0].error(f"setup or hold check on {data} in a cell without ff")
        lines = []
        for edge, suffix in (("posedge", "rising"), ("negedge", "falling")):
            setup = kinds.get(f"setup_{suffix}")
            hold = kinds.get(f"hold_{suffix}")
            setup = max(constraint(timing, self.scales) for timing in setup) if setup else None
            hold = max(constraint(timing, self.scales) for timing in hold) if hold else None
            if setup is not None and hold is not None:
                lines.append(f"        $setuphold ({edge} {clock}, {data}, {ns(setup)}, {ns(hold)}, notifier);")
            elif setup is not None:
                lines.append(f"        $setup ({data}, {edge} {clock}, {ns(setup)}, notifier);")
            elif hold is not None:
                lines.append(f"        $hold ({edge} {clock}, {data}, {ns(hold)}, notifier);")
        return lines

    # module

    def verilog(self, source):
        signals = self.outputs + self.inputs
        lines = [f"// {self.name}: written by cellgen.verilog from {source}, do not edit",
                 "`timescale 1ns / 1ps", "`default_nettype none", "", "`celldefine",
                 f"module {self.name} ("]
        lines += [f"    {name}," for name in signals[:-1]] + [f"    {name}" for name in signals[-1:]]
        if self.power:
            lines.append("`ifdef USE_POWER_PINS")
            first = "    , " if signals else "    "
            lines.append(first + ", ".join(self.power))
            lines.append("`endif")
        lines += [");"]
        lines += [f"    output {name};" for name in self.outputs]
        lines += [f"    input {name};" for name in self.inputs]
        if self.power:
            supplies = libread.pg_pins(self.group)
            lines += ["", "`ifdef USE_POWER_PINS"]
            lines += [f"    input {name};" for name in self.power]
            lines += ["`else"]
            lines += [f"    {SUPPLIES[supplies[name].get('pg_type')]} {name};" for name in self.power]
            lines += ["`endif"]

        body = self.logic()
        lines += [""] + body
        paths = self.specify()
        if paths:
            lines += ["", "    specify"] + paths + ["    endspecify"]
        lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
        return "\n".join(lines)


def convert(path, names=None):
    """Return {cell: Verilog text} for the cells of a Liberty file, or raise LibertyError."""
    path = pathlib.Path(path)
    library = libread.read(path)
    scales = units(library)
    found = libread.cells(library)
    if names:
        missing = [name for name in names if name not in found]
        if missing:
            raise LibertyError(path, None, f"no cell {', '.join(missing)} in the file")
    else:
        names = list(found)
    models = {}
    for name in names:
        try:
            models[name] = Cell(found[name], scales).verilog(path.name)
        except LibertyError as error:
            raise LibertyError(error.path, error.line, f"{name}: {error.message}") from None
    return models


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.verilog")
    parser.add_argument("liberty")
    parser.add_argument("cells", nargs="*", help="cells to write, all of the file's cells if none")
    parser.add_argument("--out", required=True, help="folder for the CELL.v files")
    args = parser.parse_intermixed_args(argv)

    # every cell is converted before the first file is written, so a bad cell leaves no partial set
    try:
        models = convert(args.liberty, args.cells)
    except LibertyError as error:
        print(f"cellgen.verilog: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in models.items():
        (out / f"{name}.v").write_text(text)
        print(f"wrote {out / name}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
