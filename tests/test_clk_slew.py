"""The CLK slew check of the block (block/clk_slew.py): its range, its judgement, its parsing, and runs of
OpenSTA on the block's database after clock-tree synthesis and on damaged copies of it."""

import importlib.util
import re
import subprocess
import sys

import pytest

from char.cells import SLEW_MAX, SLEW_MIN
from char import libread

from .conftest import ROOT

SCRIPT = ROOT / "block" / "clk_slew.py"
# the stated range in ns, as the Liberty writes it
LOW, HIGH = SLEW_MIN / 1000, SLEW_MAX / 1000
BLOCK = ROOT / "build" / "block"
RUN = BLOCK / "results" / "sky130hd" / "at_block" / "base"
LIBERTY = ROOT / "lib" / "at_sc_tt.lib"
EDIT = ROOT / "tests" / "odb_edit.py"
NETLIST = ROOT / "block" / "at_block.v"

spec = importlib.util.spec_from_file_location("clk_slew", SCRIPT)
clk_slew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clk_slew)


def cts_db():
    path = RUN / "4_1_cts.odb"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make block first"
    return path


def run(odb, liberty=LIBERTY, sdc=None, *extra):
    sdc = sdc or RUN / "4_cts.sdc"
    command = [sys.executable, str(SCRIPT), str(odb), "--platform", str(BLOCK / "platform"),
               "--liberty", str(liberty), "--sdc", str(sdc), *extra]
    done = subprocess.run(command, capture_output=True, text=True, timeout=900)
    return done.returncode, done.stdout.splitlines()


# the range that the Liberty states

def flop_text():
    return LIBERTY.read_text()


def test_committed_liberty_states_the_overlap_studys_range():
    low, high, _ = clk_slew.stated_range(LIBERTY, "at_dfxtp_ov_1", "CLK")
    assert (low, high) == (LOW, HIGH)


def flop_section(text):
    start = text.index('cell ("at_dfxtp_ov_1")')
    return start, text.index("\n  cell (", start) if "\n  cell (" in text[start:] else len(text)


def raise_first_clk_index(text, which, value):
    """Raise the first CLK slew of one CLK table's axis (the which-th, counted in the file) to value."""
    start, end = flop_section(text)
    found = [match for match in re.finditer(r'index_(?:1|2) \("0\.02, ', text[start:end])]
    match = found[which]
    at = start + match.end() - len("0.02, ")
    return text[:at] + f"{value}, " + text[at + len("0.02, "):]


@pytest.mark.parametrize("which", [0, -1])
def test_range_starts_at_the_greatest_first_index_in_either_order(tmp_path, which):
    path = tmp_path / "raised.lib"
    path.write_text(raise_first_clk_index(flop_text(), which, 0.025))
    low, high, where = clk_slew.stated_range(path, "at_dfxtp_ov_1", "CLK")
    assert (low, high) == (0.025, HIGH), where


def flop_edited(path, old, new):
    """A copy of the Liberty with the flop's first old replaced by new."""
    text = flop_text()
    start, _ = flop_section(text)
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


@pytest.mark.parametrize("old, new, error, message", [
    (f"0.02, 0.1, {HIGH:g}", "0.02, 0.1, 0.15", clk_slew.Undecided, "ends at 0.15"),
    (f"max_transition : {HIGH:g};", "", clk_slew.Undecided, "no max_transition"),
    ('cell_rise ("delay_template")', 'cell_rise ("delay_templat")', libread.LibertyError,
     "'delay_templat' is not defined"),
])
def test_liberty_that_states_no_whole_range_is_undecided(tmp_path, old, new, error, message):
    path = flop_edited(tmp_path / "edited.lib", old, new)
    with pytest.raises(error, match=message):
        clk_slew.stated_range(path, "at_dfxtp_ov_1", "CLK")


def test_other_cell_or_pin_is_undecided():
    with pytest.raises(clk_slew.Undecided, match="no cell"):
        clk_slew.stated_range(LIBERTY, "nokit_dff", "CLK")
    with pytest.raises(clk_slew.Undecided, match="not a clock pin"):
        clk_slew.stated_range(LIBERTY, "at_dfxtp_ov_1", "D")


def test_garbled_liberty_cannot_pass(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(flop_text()[:5000])
    status, lines = run(cts_db(), liberty=path)
    assert status == 2, lines
    assert "not decided" in lines[-1] and "garbled.lib" in lines[-1], lines


# judging and picking

def test_just_past_each_end_is_a_finding():
    low, high = 0.02, 0.3
    inside = {"a/CLK": (0.020, 0.300, 0.020, 0.300)}
    assert clk_slew.judge(inside, low, high) == []
    fast = {"a/CLK": (0.0199, 0.1, 0.05, 0.1)}
    assert clk_slew.judge(fast, low, high) == ["clk_slew a/CLK rise 19.9 ps below 20.0 ps"]
    slow = {"a/CLK": (0.1, 0.1, 0.1, 0.3001)}
    assert clk_slew.judge(slow, low, high) == ["clk_slew a/CLK fall 300.1 ps above 300.0 ps"]


@pytest.mark.parametrize("order", [0, 1])
def test_fastest_and_slowest_in_either_order(order):
    pins = [("a/CLK", (0.05, 0.2, 0.06, 0.21)), ("b/CLK", (0.04, 0.19, 0.07, 0.25))]
    slews = dict(pins if order == 0 else pins[::-1])
    assert clk_slew.extremes(slews) == (("b/CLK", 0.04), ("b/CLK", 0.25))
    pins = [("a/CLK", (0.05, 0.26, 0.03, 0.21)), ("b/CLK", (0.04, 0.19, 0.07, 0.25))]
    slews = dict(pins if order == 0 else pins[::-1])
    assert clk_slew.extremes(slews) == (("a/CLK", 0.03), ("a/CLK", 0.26))


# reading OpenSTA's output

GOOD = "noise\nCELLS 2\nSLEW a/CLK 0.1 0.2 0.1 0.2\nSLEW b/CLK 0.1 0.2 0.1 0.2\nDONE\n"


ANNOTATED = GOOD.replace("CELLS 2", "ANNOTATION unannotated 1\nUNANNOTATED clkload0/Y 0\n"
                                    "ANNOTATION partially_unannotated 0\nCELLS 2")


def test_parse_reads_every_pin():
    assert clk_slew.parse(GOOD) == {"a/CLK": (0.1, 0.2, 0.1, 0.2), "b/CLK": (0.1, 0.2, 0.1, 0.2)}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("DONE\n", ""), "stopped"),
    (GOOD.replace("CELLS 2", "CELLS 3"), "3 instances but 2"),
    ("CELLS 0\nDONE\n", "no instance"),
    (GOOD.replace("0.1 0.2 0.1 0.2\nDONE", "0.1 0.2 0.1\nDONE"), "not understood"),
    (GOOD.replace("SLEW b/CLK 0.1", "SLEW b/CLK x"), "not a number"),
    (GOOD.replace("SLEW b/CLK 0.1", "SLEW b/CLK inf"), "did not compute"),
    (GOOD.replace("b/CLK", "a/CLK"), "given twice"),
    (GOOD + "SLEW c/CLK 0.1 0.2 0.1 0.2\n", "after DONE"),
    ("SLEW a/CLK 0.1 0.2 0.1 0.2\nDONE\n", "not understood"),
    ("", "stopped"),
])
def test_garbled_output_is_undecided(text, message):
    with pytest.raises(clk_slew.Undecided, match=message):
        clk_slew.parse(text)


def test_parse_takes_an_unloaded_unannotated_driver():
    assert len(clk_slew.parse(ANNOTATED, spef=True)) == 2


@pytest.mark.parametrize("text, message", [
    (GOOD, "no whole report"),
    (ANNOTATED.replace("ANNOTATION partially_unannotated 0\n", ""), "no whole report"),
    (ANNOTATED.replace("unannotated 1\n", "unannotated 2\n"), "counts 2 drivers but lists 1"),
    (ANNOTATED.replace("clkload0/Y 0", "clkbuf_0_clk/X 3"), "leaves 1 driven nets"),
    (ANNOTATED.replace("CELLS 2", "UNREAD Warning: something\nCELLS 2"), "not understood"),
])
def test_garbled_annotation_is_undecided(text, message):
    with pytest.raises(clk_slew.Undecided, match=message):
        clk_slew.parse(text, spef=True)


def test_annotation_without_spef_is_undecided():
    with pytest.raises(clk_slew.Undecided, match="without a SPEF"):
        clk_slew.parse(ANNOTATED)


# OpenSTA on the block

def test_block_after_cts_passes():
    status, lines = run(cts_db())
    assert status == 0, lines
    assert re.match(r"clk_slew: 16 at_dfxtp_ov_1/CLK pins on 4_1_cts\.odb .* 0 findings$", lines[-1]), lines


def test_routed_block_passes():
    status, lines = run(RUN / "6_final.odb", LIBERTY, RUN / "6_final.sdc", "--spef", str(RUN / "6_final.spef"),
                        "--netlist", str(NETLIST))
    assert status == 0, lines
    assert re.match(r"clk_slew: 16 at_dfxtp_ov_1/CLK pins on 6_final\.odb with parasitics .* 0 findings$",
                    lines[-1]), lines


def test_spef_without_the_clock_nets_cannot_pass(tmp_path):
    # the routed block's SPEF cut down to its header and the net bus
    text = (RUN / "6_final.spef").read_text()
    header = text[:text.index("*D_NET")]
    names = dict(re.findall(r"^(\*\d+) (\S+)$", header, re.MULTILINE))
    nets = [block for block in re.findall(r"\*D_NET .*?\*END\n", text, re.DOTALL)
            if names.get(block.split()[1], block.split()[1]) == "bus"]
    assert len(nets) == 1, "no net bus in the SPEF"
    path = tmp_path / "bus.spef"
    path.write_text(header + nets[0])
    status, lines = run(RUN / "6_final.odb", LIBERTY, RUN / "6_final.sdc", "--spef", str(path))
    assert status == 2, lines
    assert "without parasitics" in lines[-1], lines


@pytest.mark.parametrize("damage, message", [("extra", "16 instances of at_dfxtp_ov_1, but"),
                                             ("none", "has no instance")])
def test_netlist_that_disagrees_cannot_pass(tmp_path, damage, message):
    text = NETLIST.read_text()
    if damage == "extra":
        text = text.replace("endmodule", "  at_dfxtp_ov_1 stage16 (.CLK(clk), .D(q[15]), .Q());\nendmodule")
    else:
        text = text.replace("at_dfxtp_ov_1 stage", "nokit_dff stage")
    path = tmp_path / "at_block.v"
    path.write_text(text)
    status, lines = run(cts_db(), LIBERTY, None, "--netlist", str(path))
    assert status == 2, lines
    assert message in lines[-1], lines


def test_weak_clock_buffers_are_flagged(tmp_path):
    damaged = tmp_path / "weak.odb"
    subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(EDIT), str(cts_db()), str(damaged), "swap",
                    "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__clkbuf_1"], check=True, capture_output=True,
                   timeout=600)
    status, lines = run(damaged)
    assert status == 1, lines
    assert all(f" above {SLEW_MAX:.1f} ps" in line for line in lines[:-1]) and len(lines) > 1, lines
    assert re.search(r"\d+ findings$", lines[-1]), lines


def test_raised_lower_end_is_flagged(tmp_path):
    # every CLK axis of the flop starts at 150 ps, above the block's fastest CLK fall
    text = flop_text()
    start, end = flop_section(text)
    section = re.sub(r'index_(1|2) \("0\.02, ', lambda match: f'index_{match.group(1)} ("0.15, ', text[start:end])
    path = tmp_path / "raised.lib"
    path.write_text(text[:start] + section + text[end:])
    assert clk_slew.stated_range(path, "at_dfxtp_ov_1", "CLK")[0] == 0.15
    status, lines = run(cts_db(), liberty=path)
    assert status == 1, lines
    assert any(" fall " in line and " below 150.0 ps" in line for line in lines[:-1]), lines


@pytest.mark.parametrize("damage", ["missing", "text"])
def test_unreadable_database_cannot_pass(tmp_path, damage):
    path = tmp_path / "damaged.odb"
    if damage == "text":
        path.write_text("not a database\n")
    status, lines = run(path)
    assert status == 2, lines
    assert "not decided" in lines[-1]


def test_missing_spef_cannot_pass(tmp_path):
    status, lines = run(cts_db(), LIBERTY, None, "--spef", str(tmp_path / "none.spef"))
    assert status == 2, lines


def test_no_openroad_cannot_pass(tmp_path):
    command = [sys.executable, str(SCRIPT), str(cts_db()), "--platform", str(BLOCK / "platform"),
               "--liberty", str(LIBERTY), "--sdc", str(RUN / "4_cts.sdc")]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600, env={"PATH": str(tmp_path)})
    assert done.returncode == 2, done.stdout
    assert "openroad is not on PATH" in done.stdout
