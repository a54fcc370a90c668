"""The block's hold check (block/hold.py): its judgement, its parsing, runs of OpenSTA on the routed block at tt
and ff, and the ff hold of at_dfxtp_ov_1 against a second simulation of a direct link at ff with the block's
worst skew."""

import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

import simsetup
from char import libread, netlist
from char.cells import CELLS

from .conftest import ROOT

BLOCK = ROOT / "build" / "block"
RUN = BLOCK / "results" / "sky130hd" / "at_block" / "base"
NETLIST = ROOT / "block" / "at_block.v"
FLOP = "at_dfxtp_ov_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{FLOP}.spice"


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "block" / f"{name}.py")
    found = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "block"))
    spec.loader.exec_module(found)
    return found


hold = module("hold")
clk_slew = module("clk_slew")


def kit_liberty(name):
    folder = os.environ.get("PDK_ROOT")
    assert folder, "PDK_ROOT is not set"
    return pathlib.Path(folder) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name


LIBERTIES = {
    "tt": [BLOCK / "platform" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib", ROOT / "lib" / "at_sc_tt.lib"],
    "ff": [kit_liberty("sky130_fd_sc_hd__ff_100C_1v95.lib"), ROOT / "lib" / "at_sc_ff.lib"],
}


def routed():
    path = RUN / "6_final.odb"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make block first"
    return path


def run(corner, liberties=None, spef=None, *extra):
    command = [sys.executable, str(ROOT / "block" / "hold.py"), str(routed()), "--sdc", str(RUN / "6_final.sdc"),
               "--spef", str(spef or RUN / "6_final.spef"), "--corner", corner, "--netlist", str(NETLIST)]
    for path in liberties or LIBERTIES[corner]:
        command += ["--liberty", str(path)]
    done = subprocess.run(command + list(extra), capture_output=True, text=True, timeout=900)
    return done.returncode, done.stdout.splitlines()


# judgement

@pytest.mark.parametrize("slack, findings", [(0.0, 0), (1e-6, 0), (-1e-6, 1)])
def test_slack_just_inside_and_just_past_zero(slack, findings):
    found = hold.judge({"b/D": ("a/Q", slack), "c/D": ("b/Q", 0.5)})
    assert len(found) == findings
    if findings:
        assert found[0] == "hold b/D from a/Q slack -0.0 ps"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_slack_in_either_order(order):
    items = [("b/D", ("a/Q", -0.02)), ("c/D", ("b/Q", 0.03))]
    slacks = dict(items[index] for index in order)
    assert hold.worst(slacks) == ("b/D", "a/Q", -0.02)


SKEW = ["SKEW Clock clk", "SKEW  0.250800 source latency stage10/CLK ^", "SKEW -0.252600 target latency stage11/CLK ^",
        "SKEW -0.100000 clock uncertainty", "SKEW  0.000000 CRPR", "SKEW --------------",
        "SKEW -0.101800 hold skew"]
ANNOTATION = ["ANNOTATION unannotated 1", "UNANNOTATED clkload0/Y 0", "ANNOTATION partially_unannotated 0"]
GOOD = "\n".join(ANNOTATION + ["PATHS 2", "HOLD b/D a/Q 0.010000", "HOLD sout b/Q 1.200000"] + SKEW + ["DONE"]) + "\n"


def test_parse_reads_every_check_and_the_skew():
    slacks, skews = hold.parse(GOOD)
    assert slacks == {"b/D": ("a/Q", 0.01), "sout": ("b/Q", 1.2)}
    source, source_latency, target, target_latency, reported = skews["clk"]
    # the report prints the target latency negated: the capturing pin is 1.8 ps later
    assert (source, target) == ("stage10/CLK", "stage11/CLK")
    assert target_latency - source_latency == pytest.approx(0.0018)
    assert reported == pytest.approx(-0.1018)


@pytest.mark.parametrize("first, second", [(0.01, -0.02), (-0.02, 0.01)])
def test_an_endpoint_given_twice_keeps_its_least_slack_in_either_order(first, second):
    text = GOOD.replace("PATHS 2", "PATHS 3").replace("HOLD b/D a/Q 0.010000",
                                                      f"HOLD b/D a/Q {first}\nHOLD b/D a/Q {second}")
    slacks, _ = hold.parse(text)
    assert slacks["b/D"] == ("a/Q", -0.02)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("DONE\n", ""), "stopped"),
    ("", "stopped"),
    (GOOD.replace("PATHS 2", "PATHS 3"), "3 hold paths but 2"),
    (GOOD.replace("PATHS 2\n", ""), "not understood"),
    ("\n".join(ANNOTATION) + "\nPATHS 0\n" + "\n".join(SKEW) + "\nDONE\n", "no hold check"),
    (GOOD.replace("a/Q 0.010000", "a/Q x"), "not a number"),
    (GOOD.replace("a/Q 0.010000", "a/Q nan"), "did not compute"),
    (GOOD.replace("a/Q 0.010000", "a/Q INF"), "did not compute"),
    (GOOD.replace("a/Q 0.010000", "a/Q"), "not understood"),
    (GOOD + "HOLD c/D b/Q 0.1\n", "after DONE"),
    (GOOD.replace("SKEW  0.000000 CRPR\n", ""), "not understood|cut short"),
    (GOOD.replace("source latency", "source delay"), "skew report that is not understood"),
    (GOOD.replace("\n".join(SKEW) + "\n", ""), "no clock skew report"),
    (GOOD.replace("ANNOTATION partially_unannotated 0\n", ""), "no whole report"),
    (GOOD.replace("clkload0/Y 0", "clkbuf_0_clk/X 3"), "without parasitics"),
    (GOOD.replace("PATHS 2", "UNREAD Warning: something\nPATHS 2"), "not understood"),
])
def test_garbled_output_is_undecided(text, message):
    with pytest.raises(hold.Undecided, match=message):
        hold.parse(text)


def test_netlist_flop_without_a_hold_check_is_undecided(tmp_path):
    slacks = {f"stage{number}/D": ("x/Q", 0.1) for number in range(16)}
    assert hold.checked(slacks, NETLIST, FLOP, "D") == 16
    del slacks["stage7/D"]
    with pytest.raises(hold.Undecided, match="1 of the 16 instances .* such as stage7"):
        hold.checked(slacks, NETLIST, FLOP, "D")
    with pytest.raises(hold.Undecided, match="cannot read"):
        hold.checked(slacks, tmp_path / "none.v", FLOP, "D")


# OpenSTA on the routed block

@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_routed_block_has_no_hold_violation(corner):
    status, lines = run(corner)
    assert status == 0, lines
    assert re.match(rf"hold: 18 hold checks on 6_final\.odb with parasitics from 6_final\.spef at {corner}, "
                    rf"16 {FLOP}/D among them: worst slack \d+\.\d ps .*, 0 findings$", lines[-1]), lines


def test_missing_ff_liberty_cannot_pass(tmp_path):
    status, lines = run("ff", [LIBERTIES["ff"][0], tmp_path / "at_sc_ff.lib"])
    assert status == 2, lines
    assert "at_sc_ff.lib is missing" in lines[-1], lines


def test_ff_without_our_liberty_cannot_pass():
    # OpenSTA then knows no at_ cell, and the flops have no hold check
    status, lines = run("ff", LIBERTIES["ff"][:1])
    assert status == 2, lines


@pytest.mark.parametrize("damage", ["garbage", "empty"])
def test_unreadable_spef_cannot_pass(tmp_path, damage):
    path = tmp_path / "damaged.spef"
    path.write_text("this is not a SPEF file\n{ ;\n" if damage == "garbage" else "")
    status, lines = run("ff", None, path)
    assert status == 2, lines
    assert "not decided" in lines[-1], lines


def test_raised_ff_hold_is_a_finding(tmp_path):
    # every hold of at_dfxtp_ov_1 at ff 1 ns longer: each of the 16 flops misses it
    text = LIBERTIES["ff"][1].read_text()
    start = text.index(f'cell ("{FLOP}")')

    def raised(match):
        numbers = [f"{float(value) + 1.0:g}" for value in match.group(2).split(",")]
        return f'{match.group(1)}"{", ".join(numbers)}"'

    section = text[start:]
    hold_start = section.index("timing_type : hold_rising")
    hold_end = section.index("pin (", hold_start)
    hold_text = re.sub(r'(values \(|, \\\n\s*)"([^"]+)"', raised, section[hold_start:hold_end])
    path = tmp_path / "at_sc_ff.lib"
    path.write_text(text[:start] + section[:hold_start] + hold_text + section[hold_end:])
    status, lines = run("ff", [LIBERTIES["ff"][0], path])
    assert status == 1, lines
    assert sum(line.startswith("hold stage") for line in lines) == 16, lines
    assert lines[-1].endswith(" 16 findings"), lines


def test_no_openroad_cannot_pass(tmp_path):
    command = [sys.executable, str(ROOT / "block" / "hold.py"), str(routed()), "--sdc", str(RUN / "6_final.sdc"),
               "--spef", str(RUN / "6_final.spef"), *sum((["--liberty", str(path)] for path in LIBERTIES["ff"]), [])]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600, env={"PATH": str(tmp_path)})
    assert done.returncode == 2, done.stdout


# the ff hold against a direct link in ngspice

def table_at(group, x, y):
    """Bilinear interpolation of a Liberty table at (index_1 = x, index_2 = y), inside its index."""
    table = libread.table(group)
    xs, ys, values = table.index_1, table.index_2, table.values

    def span(axis, value):
        assert axis[0] <= value <= axis[-1], f"{value} is outside {axis}"
        for number in range(len(axis) - 1):
            if value <= axis[number + 1]:
                return number, (value - axis[number]) / (axis[number + 1] - axis[number])
        return len(axis) - 2, 1.0

    i, u = span(xs, x)
    j, v = span(ys, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])


def flop_figures(clock_slew, data_slew):
    """From the committed ff Liberty, in s: the hold of D (the greater of its rise and fall), the CLK-to-Q (the
    lesser of rise and fall) into one D pin, and that pin's capacitance in pF."""
    library = libread.read(LIBERTIES["ff"][1])
    cell = libread.cells(library)[FLOP]
    pins = libread.pins(cell)
    capacitance = float(pins["D"].get("capacitance"))
    [hold_group] = [group for group in libread.timings(pins["D"]) if group.get("timing_type") == "hold_rising"]
    holds = [table_at(hold_group.children(f"{edge}_constraint")[0], data_slew, clock_slew) for edge in ("rise", "fall")]
    [arc] = [group for group in libread.timings(pins["Q"]) if group.get("related_pin") == "CLK"]
    delays = [table_at(arc.children(f"cell_{edge}")[0], clock_slew, capacitance) for edge in ("rise", "fall")]
    return max(holds) * 1e-9, min(delays) * 1e-9, capacitance


PERIOD, HIGH, FIRST = 4e-9, 2e-9, 1e-9
BITS = (0, 0, 1, 1, 0, 1, 0, 0, 1, 0)
CHECKED = range(2, len(BITS))


def link_deck(ports, clock_slew, skew):
    """Flop a drives flop b directly, b drives a third flop c; a's CLK is a ramp of the block's slew and b's and
    c's the same ramp skew later. D of a takes BITS[n] 1 ns before edge n."""
    corner = simsetup.CORNERS["ff"]
    vdd = corner.vdd
    half = clock_slew / 1.2

    def clock(delay):
        points = ["0 0"]
        for edge in range(len(BITS)):
            rise = FIRST + edge * PERIOD + delay
            points += [f"{simsetup.seconds(rise - half)} 0", f"{simsetup.seconds(rise + half)} {vdd}",
                       f"{simsetup.seconds(rise + HIGH - half)} {vdd}", f"{simsetup.seconds(rise + HIGH + half)} 0"]
        return " ".join(points)

    data = [f"0 {BITS[0] * vdd}"]
    for edge in range(1, len(BITS)):
        moved = FIRST + edge * PERIOD - 1e-9
        data += [f"{simsetup.seconds(moved - 25e-12)} {BITS[edge - 1] * vdd}",
                 f"{simsetup.seconds(moved + 25e-12)} {BITS[edge] * vdd}"]

    def flop(name, clk, d, q):
        nets = {"CLK": clk, "D": d, "Q": q, "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        return f"x{name} {' '.join(nets[port] for port in ports)} {FLOP}"

    lines = ["* the ff hold of at_dfxtp_ov_1: a direct link", *simsetup.corner_lines(corner),
             f".include {EXTRACTED}", f"vvpwr vpwr 0 {vdd}", f"vclka clka 0 pwl({clock(0.0)})",
             f"vclkb clkb_in 0 pwl({clock(skew)})", f"vd d 0 pwl({' '.join(data)})",
             flop("a", "clka", "d", "qa"), flop("b", "clkb_in", "qa", "qb"), flop("c", "clkb_in", "qb", "qc"),
             ".control", simsetup.transient(FIRST + len(BITS) * PERIOD, 5e-12, "0.1p")]
    names = []
    for edge in CHECKED:
        rise = FIRST + edge * PERIOD + skew
        after = f"td={simsetup.seconds(rise - half - 10e-12)}"
        lines += [f"meas tran qb{edge} find v(qb) at={simsetup.seconds(rise + HIGH - 0.2e-9)}",
                  f"meas tran tov{edge} trig v(clkb_in) val={vdd / 2} {after} rise=1 "
                  f"targ v(xb.clkb) val={vdd / 2} {after} fall=1",
                  f"meas tran tcq{edge} trig v(clka) val={vdd / 2} td={simsetup.seconds(rise - skew - half - 10e-12)} "
                  f"rise=1 targ v(qa) val={vdd / 2} td={simsetup.seconds(rise - skew - half - 10e-12)} "
                  f"{'rise' if BITS[edge] else 'fall'}=1" if BITS[edge] != BITS[edge - 1] else ""]
        names += [f"qb{edge}", f"tov{edge}"] + ([f"tcq{edge}"] if BITS[edge] != BITS[edge - 1] else [])
    lines += [".endc", ".end", ""]
    return "\n".join(line for line in lines if line), names


def raced(values, vdd):
    """The edges at which b took a's new bit, or held a level that is neither rail's."""
    wrong = []
    for edge in CHECKED:
        level = values[f"qb{edge}"]
        if abs(level - BITS[edge - 1] * vdd) > 0.1 * vdd:
            wrong.append(edge)
    return wrong


@pytest.fixture(scope="module")
def block_ff():
    """The block's worst hold skew at ff (s), its capturing CLK pin, and that pin's slowest CLK rise at ff (s)."""
    _, skews = hold.measure(routed(), LIBERTIES["ff"], RUN / "6_final.sdc", RUN / "6_final.spef")
    source, source_latency, target, target_latency, _ = skews["clk"]
    slews = clk_slew.measure(routed(), BLOCK / "platform", LIBERTIES["ff"][1], RUN / "6_final.sdc",
                             RUN / "6_final.spef", kit=LIBERTIES["ff"][0])
    return (target_latency - source_latency) * 1e-9, target, slews[target][1] * 1e-9


def test_ff_hold_against_a_direct_link(block_ff, tmp_path):
    """At the block's worst skew and slowest capturing CLK slew at ff, the Liberty's hold is b's overlap in the
    link within 10%, the link shifts every bit, and so it does with the Liberty's whole margin (CLK-to-Q less
    hold) added to the block's skew, where OpenSTA's slack without the uncertainty is minus that skew; with the
    skew at the Liberty's CLK-to-Q, b races."""
    skew, target, clock_slew = block_ff
    assert 0 <= skew < 50e-12, f"the block's worst hold skew at ff is {skew * 1e12:.1f} ps ({target})"
    ports = netlist.ports(EXTRACTED, CELLS[FLOP])
    hold_lib, tcq_lib, _ = flop_figures(clock_slew * 1e9, 0.01)
    margin = tcq_lib - hold_lib
    assert margin > 0, f"the ff Liberty's CLK-to-Q {tcq_lib * 1e12:.1f} ps is below its hold {hold_lib * 1e12:.1f} ps"
    runs = {}
    for name, total in (("block", skew), ("margin", skew + margin), ("race", tcq_lib)):
        text, names = link_deck(ports, clock_slew, total)
        runs[tmp_path / name] = text
    results = simsetup.simulate_all(runs, 3)
    vdd = simsetup.CORNERS["ff"].vdd
    found = {}
    for folder, (code, log) in results.items():
        _, names = link_deck(ports, clock_slew, 0.0)
        found[folder.name] = simsetup.parse(code, log, names, folder)

    at_block = found["block"]
    overlap = max(at_block[f"tov{edge}"] for edge in CHECKED)
    assert abs(overlap - hold_lib) <= 0.1 * hold_lib, \
        f"b's overlap in the link is {overlap * 1e12:.1f} ps, the ff Liberty's hold {hold_lib * 1e12:.1f} ps"
    tcq = min(value for key, value in at_block.items() if key.startswith("tcq"))
    assert abs(tcq - tcq_lib) <= 0.1 * tcq_lib, \
        f"a's CLK-to-Q in the link is {tcq * 1e12:.1f} ps, the ff Liberty's {tcq_lib * 1e12:.1f} ps"
    assert not raced(at_block, vdd), f"at the block's skew {skew * 1e12:.1f} ps b took the wrong bit"
    assert not raced(found["margin"], vdd), \
        f"with the skew at {(skew + margin) * 1e12:.1f} ps, where OpenSTA's slack without uncertainty is " \
        f"{-skew * 1e12:.1f} ps, b raced"
    assert raced(found["race"], vdd), f"with the skew at the Liberty's CLK-to-Q {tcq_lib * 1e12:.1f} ps, b did not race"
    assert math.isfinite(overlap)
