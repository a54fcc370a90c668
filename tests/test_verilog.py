import os
import pathlib
import re
import shutil
import subprocess
import time

import pytest

from cellgen import verilog
from char import libread
from char.libread import LibertyError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "verilog"
LIBRARY = CASES / "at_sc_tt.lib"


def line_of_text(text, marker):
    return next(number for number, line in enumerate(text.splitlines(), 1) if marker in line)


def line_of(path, marker):
    return line_of_text(pathlib.Path(path).read_text(), marker)


def write_library(tmp_path, cells):
    path = tmp_path / "case.lib"
    path.write_text('library ("case") {\n    time_unit : "1ns";\n    capacitive_load_unit (1, pf);\n'
                    + cells + "\n}\n")
    return path


def table(kind, index_1, index_2, rows):
    values = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
    return (f'{kind} ("t") {{ index_1 ("{", ".join(map(str, index_1))}"); '
            f'index_2 ("{", ".join(map(str, index_2))}"); values ({values}); }}')


def specify(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith(("(", "$"))]


def simulate(tmp_path, models, testbench):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    files = []
    for name, text in models.items():
        files.append(tmp_path / f"{name}.v")
        files[-1].write_text(text)
    files.append(tmp_path / "testbench.v")
    files[-1].write_text(testbench)
    binary = tmp_path / "testbench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary)] + [str(file) for file in files],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAIL" not in run.stdout and "done" in run.stdout, run.stdout
    return run.stdout


# reader

CONTINUED = r'''library (demo) {  /* a comment
    over two lines */
    time_unit : "1ns" ;  // to the end of the line
    capacitive_load_unit (1, pf);
    cell ("at_x") {
        pin (A) { direction : input; }
        pin ("Y") {
            direction : output;
            function : "(A&\
B) | A";
            timing () {
                related_pin : "A";
                sim_opt : "runlvl=5 accurate=1";
                timing_sense : positive_unate;
                cell_rise (t) {
                    index_1 ("0.01, \
                              0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("1, 2, 3", \
                            "4, 5, 6");
                }
            }
        }
        pin (B) { /* inline */ direction : input; }
    }
}
'''


def test_reader_continuations_comments_and_quotes():
    library = libread.parse(CONTINUED, "continued.lib")
    assert library.name == "demo" and library.get("time_unit") == "1ns"
    assert library.complex["capacitive_load_unit"][0].value == ["1", "pf"]
    cell = libread.cells(library)["at_x"]
    pins = libread.pins(cell)
    assert list(pins) == ["A", "Y", "B"]
    assert pins["B"].get("direction") == "input"
    output = pins["Y"]
    assert output.get("function") == "(A&B) | A"
    [timing] = libread.timings(output)
    assert timing.get("related_pin") == "A" and timing.get("sim_opt") == "runlvl=5 accurate=1"
    assert timing.get("timing_sense") == "positive_unate"
    rise = libread.table(timing.children("cell_rise")[0])
    assert rise.index_1 == [0.01, 0.1] and rise.index_2 == [0.001, 0.01, 0.1]
    assert rise.values == [[1, 2, 3], [4, 5, 6]]
    assert timing.line == line_of_text(CONTINUED, "timing ()")


@pytest.mark.parametrize("path, marker, message", [
    (CASES / "missing_brace.lib", 'pin ("A")', "never closed"),
    (CASES / "short_row.lib", '"0.044, 0.065"', "has 2 numbers, expected 3"),
])
def test_reader_names_the_line_of_a_garbled_file(path, marker, message):
    with pytest.raises(LibertyError, match=message) as caught:
        libread.read(path)
    assert str(caught.value).startswith(f"{path}:{line_of(path, marker)}:")


@pytest.mark.parametrize("text, line, message", [
    ("library (x) {\n  area 1.0;\n}\n", 2, "expected ':' or '\\('"),
    ("library (x) {\n  area : 1.0;\n  }\n}\n", 4, "without an open group"),
    ("library (x) {\n  area : 1.0\n  cell (y) { }\n}\n", 2, "does not end with ';'"),
    ("library (x) {\n  t (y) {\n    index_1 (\"1, 2\");\n    values (\"1, 2, 3\");\n  }\n}\n", 4,
     "has 3 numbers, expected 2"),
])
def test_reader_rejects_an_unparsable_line(text, line, message):
    with pytest.raises(LibertyError, match=message) as caught:
        libread.parse(text, "snippet.lib")
    assert str(caught.value).startswith(f"snippet.lib:{line}:")


def test_kit_liberty_reads_to_the_end():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's Liberty cannot be read"
    kit = os.environ.get("PDK", "sky130A")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"the kit's Liberty {path} is missing"

    start = time.monotonic()
    library = libread.read(path)
    assert time.monotonic() - start < 20

    cells = libread.cells(library)
    last = re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', path.read_text(), re.MULTILINE)[-1]
    assert last in cells and len(cells) > 400
    models = verilog.convert(path, ["sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__dfxtp_1"])
    assert "(S *> Y)" in models["sky130_fd_sc_hd__mux2i_1"]


# functions

@pytest.mark.parametrize("text, expected", [
    ("!((A0&!S)|(A1&S))", "~((A0 & ~S) | (A1 & S))"),
    ("A B'", "A & ~B"),
    ("A+B*C", "A | (B & C)"),
    ("A^B&C", "(A ^ B) & C"),
    ("(TE')", "~TE"),
])
def test_function_precedence(text, expected):
    group = libread.Group("pin", ["Y"], "functions.lib", 1)
    assert verilog.Function(text, group, "function").verilog() == expected


# delays

# (index_1, index_2, chosen row, chosen column): 0.1 ns and 0.01 pF each fall just past
# or just short of the midpoint between two index points
NEAREST = [
    ([0.01, 0.188], [0.0012, 0.019, 0.05], 1, 0),
    ([0.012, 0.19], [0.001, 0.0188, 0.05], 0, 1),
    ([0.01, 0.05, 0.148], [0.0012, 0.019], 2, 0),
]


@pytest.mark.parametrize("index_1, index_2, row, column", NEAREST)
def test_delay_is_taken_at_the_nearest_point(tmp_path, index_1, index_2, row, column):
    rise = [[1 + 0.1 * i + 0.01 * j for j in range(len(index_2))] for i in range(len(index_1))]
    fall = [[2 + 0.1 * i + 0.01 * j for j in range(len(index_2))] for i in range(len(index_1))]
    path = write_library(tmp_path, f'''
    cell (at_buf) {{
        pin (A) {{ direction : input; }}
        pin (X) {{
            direction : output;
            function : "A";
            timing () {{
                related_pin : "A";
                timing_sense : positive_unate;
                {table("cell_rise", index_1, index_2, rise)}
                {table("cell_fall", index_1, index_2, fall)}
            }}
        }}
    }}''')
    text = verilog.convert(path)["at_buf"]
    assert specify(text) == [f"(A => X) = ({rise[row][column]:.3f}, {fall[row][column]:.3f});"]


def flop(setup, hold):
    index = [0.01, 0.1, 0.5]
    tables = {}
    for kind, (rise, fall) in (("setup_rising", setup), ("hold_rising", hold)):
        tables[kind] = table("rise_constraint", index, index, rise) + table("fall_constraint", index, index, fall)
    return f'''
    cell (at_dfxtp_1) {{
        ff (IQ, IQ_N) {{ clocked_on : "CLK"; next_state : "D"; }}
        pin (CLK) {{ direction : input; clock : true; }}
        pin (D) {{
            direction : input;
            timing () {{ related_pin : "CLK"; timing_type : setup_rising; {tables["setup_rising"]} }}
            timing () {{ related_pin : "CLK"; timing_type : hold_rising; {tables["hold_rising"]} }}
        }}
        pin (Q) {{ direction : output; function : "IQ"; }}
    }}'''


# the middle entries (0.1 ns of data and clock slew) differ between rise and fall, and
# each table's greatest entry lies elsewhere
SETUP_A = [[0.05, 0.06, 0.30], [0.04, 0.12, 0.05], [0.03, 0.02, 0.01]]
SETUP_B = [[0.25, 0.06, 0.07], [0.04, 0.08, 0.05], [0.03, 0.02, 0.01]]
HOLD_A = [[-0.011, -0.04, -0.05], [-0.02, -0.015, -0.04], [-0.06, -0.05, 0.2]]
HOLD_B = [[-0.03, -0.04, -0.05], [-0.02, -0.03, -0.04], [-0.06, -0.05, -0.034]]


@pytest.mark.parametrize("setup, hold, expected", [
    ((SETUP_A, SETUP_B), (HOLD_A, HOLD_B), "0.120, -0.015"),
    ((SETUP_B, SETUP_A), (HOLD_B, HOLD_A), "0.120, -0.015"),
    ((SETUP_B, SETUP_B), (HOLD_B, HOLD_B), "0.080, -0.030"),
])
def test_setup_and_hold_take_the_greater_edge_at_the_middle_slews(tmp_path, setup, hold, expected):
    text = verilog.convert(write_library(tmp_path, flop(setup, hold)))["at_dfxtp_1"]
    assert specify(text) == [f"$setuphold (posedge CLK, D, {expected}, notifier);"]


# the library's own cells

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    assert verilog.main([str(LIBRARY), "--out", str(out)]) == 0
    return {path.stem: path.read_text() for path in out.glob("*.v")}


def test_every_cell_is_written_with_its_header(models):
    assert sorted(models) == ["at_dfxtp_ov_1", "at_einvp_1", "at_mux2i_1"]
    for name, text in models.items():
        assert text.splitlines()[0] == f"// {name}: written by cellgen.verilog from at_sc_tt.lib, do not edit"
        assert "`timescale 1ns / 1ps" in text and "`celldefine" in text
        assert re.search(r"`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif\n\);", text)


def test_three_state_delays_go_to_their_slots(models):
    text = models["at_einvp_1"]
    assert "notif1 Z_driver (Z, A, TE);" in text
    # (01, 10, 0z, z1, 1z, z0) from enable rise and fall, then disable rise and fall
    assert specify(text) == ["(A => Z) = (0.055, 0.036);",
                             "(TE => Z) = (0.111, 0.122, 0.133, 0.111, 0.144, 0.122);"]


def test_mux_paths(models):
    assert specify(models["at_mux2i_1"]) == ["(A0 => Y) = (0.065, 0.045);", "(A1 => Y) = (0.067, 0.047);",
                                             "(S *> Y) = (0.079, 0.057);"]


def test_flop_paths(models):
    assert specify(models["at_dfxtp_ov_1"]) == ["(posedge CLK => (Q +: D)) = (0.301, 0.279);",
                                                "$setuphold (posedge CLK, D, 0.120, -0.030, notifier);"]


FLOP_BENCH = """`timescale 1ns / 1ps
module testbench;
    reg CLK = 0, D = 0;
    wire Q;
    at_dfxtp_ov_1 flop (.Q(Q), .CLK(CLK), .D(D));

    task check(input value, input string step);
        if (Q !== value) $display("FAIL %0s: Q is %b", step, Q);
    endtask

    initial begin
        #5 CLK = 1;
        #5 check(0, "first rising edge");
        D = 1;
        #5 check(0, "D alone");
        CLK = 0;
        #5 check(0, "falling edge");
        CLK = 1;
        #5 check(1, "rising edge");
        D = 0;
        #5 CLK = 0;
        #5 check(1, "falling edge again");
        CLK = 1;
        #5 check(0, "rising edge again");
        $display("done");
    end
endmodule
"""


def test_flop_takes_d_on_the_rising_edge(tmp_path, models):
    simulate(tmp_path, {"at_dfxtp_ov_1": models["at_dfxtp_ov_1"]}, FLOP_BENCH)


TRUTH_BENCH = """`timescale 1ns / 1ps
module testbench;
    reg A0, A1, S, A, TE;
    wire Y, Z;
    integer inputs;
    at_mux2i_1 mux (.Y(Y), .A0(A0), .A1(A1), .S(S));
    at_einvp_1 inverter (.Z(Z), .A(A), .TE(TE));

    initial begin
        for (inputs = 0; inputs < 8; inputs = inputs + 1) begin
            {S, A1, A0} = inputs;
            #5 if (Y !== ~(S ? A1 : A0)) $display("FAIL mux2i S=%b A1=%b A0=%b: Y is %b", S, A1, A0, Y);
        end
        for (inputs = 0; inputs < 4; inputs = inputs + 1) begin
            {TE, A} = inputs;
            #5 if (Z !== (TE ? ~A : 1'bz)) $display("FAIL einvp TE=%b A=%b: Z is %b", TE, A, Z);
        end
        $display("done");
    end
endmodule
"""


def test_mux_and_inverter_truth_tables(tmp_path, models):
    simulate(tmp_path, {name: models[name] for name in ("at_mux2i_1", "at_einvp_1")}, TRUTH_BENCH)


# errors

# (text, its replacement, a line that names the error, lines from there back to the one named, message)
DAMAGE = [
    ('cell_fall ("delay_3x3") {\n                    values ("0.022',
     'fall ("delay_3x3") {\n                    values ("0.022', 'related_pin : "A1"', 1, "has 0 cell_fall tables"),
    ('"0.045, 0.0666, 0.107"', '"0.045, 0.0666"', '"0.045, 0.0666"', 0, "expected 3"),
    ("(A1&S)", "(A2&S)", "!((A0&!S)|(A2&S))", 0, "A2 is not an input pin"),
    ('function : "IQ";', "", 'pin ("Q")', 0, "output Q has no function"),
]


@pytest.mark.parametrize("old, new, marker, back, message", DAMAGE)
def test_a_bad_cell_fails_and_writes_nothing(tmp_path, capsys, old, new, marker, back, message):
    path = tmp_path / "at_sc_tt.lib"
    text = LIBRARY.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    line = line_of(path, marker) - back

    out = tmp_path / "views"
    assert verilog.main([str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert f"at_sc_tt.lib:{line}:" in error and message in error
    assert not out.exists()
