"""Measuring code of the overlap bench, one whole run at tt, and its figures against hand estimates."""

import dataclasses
import math
import random
import re
import types

import pytest

from simsetup import SimulationError, parse, simulate, simulate_all
from benches.overlap import bench

from .conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "at_dfxtp_ov_1.spice"
TT = bench.CORNERS["tt"]
VDD = TT.vdd
SLEW = 100  # ps, the slew of the hand estimates


def work(corner=TT):
    return bench.Work(corner, "/work", "header.spice", "cell.spice", "cut.spice")


# capture band, CLK-to-Q factor and Q checks

@pytest.mark.parametrize("bit, volts, inside", [
    (1, 1.621, True), (1, 1.619, False), (1, 1.979, True), (1, 1.981, False),
    (0, 0.179, True), (0, 0.181, False), (0, -0.179, True), (0, -0.181, False),
])
def test_capture_band_is_ten_percent_of_vdd(bit, volts, inside):
    assert bench.settled(volts, bit, VDD) == inside


@pytest.mark.parametrize("level, delay, expected", [
    (1.8, 219.9e-12, True),
    (1.8, 220.1e-12, False),
    (1.8, None, False),
    (1.619, 200e-12, False),
    (1.621, 200e-12, True),
])
def test_capture_needs_the_level_and_a_clk_to_q_within_the_factor(level, delay, expected):
    assert bench.captured(level, delay, 200e-12, VDD) == expected


@pytest.mark.parametrize("edge", sorted(bench.CAPTURED))
def test_q_check_names_corner_slew_and_edge(edge):
    good = {number: bit * VDD for number, bit in bench.CAPTURED.items()}
    bench.check_levels(good, VDD, "tt, CLK slew 20 ps")

    wrong = {number: (VDD / 2 if number == edge else volts) for number, volts in good.items()}
    with pytest.raises(bench.BenchError, match=rf"^tt, CLK slew 20 ps: .* before e{edge + 1}, so it did not "
                                               rf"capture {bench.CAPTURED[edge]} at e{edge}$"):
        bench.check_levels(wrong, VDD, "tt, CLK slew 20 ps")


def crossing_deck(peak):
    """A ramp on a that tops out at peak, timed from a full step on c."""
    return "\n".join([
        "* overlap: crossing at VDD/2",
        "vc c 0 pwl(0 0 1n 0 1.1n 1.8)",
        f"va a 0 pwl(0 0 1n 0 2n {peak})",
        "r1 a 0 1k",
        ".control",
        "tran 1p 3n",
        bench.crossing("delay", "v(c)", VDD / 2, "rise", "v(a)", VDD / 2, "rise", 0.5e-9),
        ".endc",
        ".end",
        "",
    ])


def test_crossing_at_half_vdd_just_past_and_just_short(tmp_path):
    code, log = simulate(tmp_path / "past", crossing_deck(VDD / 2 + 0.001))
    delay = parse(code, log, ["delay"], "past")["delay"]
    assert delay == pytest.approx(1e-9 + 1e-9 * (VDD / 2) / (VDD / 2 + 0.001) - 1.05e-9, abs=1e-12)

    code, log = simulate(tmp_path / "short", crossing_deck(VDD / 2 - 0.001))
    with pytest.raises(SimulationError, match="delay"):
        parse(code, log, ["delay"], "short")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_timing_point_is_at_half_vdd(corner):
    half = bench.CORNERS[corner].vdd / 2
    text, names = bench.real_deck(work(bench.CORNERS[corner]), 20, bench.PORTS)
    for name in ["clkq_rise", "clkq_fall", "tm67"] + [f"overlap{edge}" for edge in range(bench.CAPTURE_EDGE + 1)]:
        line = next(line for line in text.splitlines() if line.startswith(f"meas tran {name} "))
        assert re.findall(r"val=(\S+)", line) == [f"{half:g}"] * 2, line


# least over the slews

def result(slew, tc1, tov, rise, fall, tm67, tov_race=None):
    return bench.Result(slew, tc1, tov, rise, fall, tm67, {}, tov if tov_race is None else tov_race)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_over_slews_and_greatest_tc1_in_either_order(reverse):
    # tov margins 20 and 9, race margins 160 and 175 (TCL from the fall), m67 margins 30 and 45
    fast = result(20, 80.0, 100.0, 300.0, 260.0, 110.0)
    slow = result(300, 95.0, 104.0, 279.0, 290.0, 140.0)
    results = [slow, fast] if reverse else [fast, slow]
    figures = bench.figures(results)
    assert figures == {
        "tov_margin_ps": pytest.approx(9.0), "race_margin_ps": pytest.approx(160.0),
        "m67_margin_ps": pytest.approx(30.0), "tc1_ps": pytest.approx(95.0), "tov_ps": pytest.approx(100.0),
        "tcl_ps": pytest.approx(260.0), "tm67_ps": pytest.approx(110.0), "tov_race_ps": pytest.approx(104.0),
    }
    assert bench.least([3.0, 2.0]) == bench.least([2.0, 3.0]) == 2.0
    assert bench.greatest([3.0, 2.0]) == bench.greatest([2.0, 3.0]) == 3.0


@pytest.mark.parametrize("capture, race, margin", [(100.0, 130.0, 130.0), (130.0, 100.0, 160.0)])
def test_race_margin_takes_the_overlap_of_a_capture_of_zero(capture, race, margin):
    # TCL 260 from the fall; the capture margin keeps the capture edge's overlap
    found = result(20, 80.0, capture, 300.0, 260.0, 110.0, race)
    assert found.margins["race_margin_ps"] == pytest.approx(margin)
    assert found.margins["tov_margin_ps"] == pytest.approx(capture - 80.0)


def test_only_figures_are_name_equals_number():
    results = [result(20, 80.0, 100.0, 300.0, 260.0, 110.0), result(300, 95.0, 104.0, 279.0, 290.0, 140.0)]
    lines = bench.report(results, TT, types.SimpleNamespace(runs=10, analyses=75), 41.0)
    value = re.compile(r"\s*([A-Za-z_]\w*)\s*=")
    figures = {match[1]: float(match[2]) for line in lines if (match := re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line))}
    assert figures == pytest.approx(bench.figures(results), abs=0.005)
    assert [line for line in lines if value.match(line)] == [f"{name} = {figure:.2f}" for name, figure in
                                                             bench.figures(results).items()]
    assert sum(line.startswith("slew ") for line in lines) == 2


# bisection

@pytest.mark.parametrize("threshold", [0.3, 37.25, 91.1, 1500.0, 1977.0])
def test_bisection_lands_within_the_resolution(threshold):
    asked = []

    def captures(overlap):
        asked.append(overlap)
        return overlap >= threshold

    high = 1978.0
    found = bench.bisect(captures, 0.0, high)
    assert len(asked) == 2 + bench.steps(0.0, high)
    assert threshold <= found <= threshold + bench.RESOLUTION


def test_bisection_needs_a_failing_low_end_and_a_capturing_high_end():
    with pytest.raises(bench.BenchError, match="captures at an overlap of 0 ps"):
        bench.bisect(lambda overlap: True, 0.0, 1978.0)
    with pytest.raises(bench.BenchError, match="does not capture at an overlap of 1978.00 ps"):
        bench.bisect(lambda overlap: False, 0.0, 1978.0)


def planned_trials(threshold, high=1978.0, reference=200e-12):
    """The trials that the search in ngspice runs for a DUT that captures from the threshold on, with a slow
    capture (twice the reference) just below it."""
    trials = []

    def captures(overlap):
        if overlap >= threshold:
            trials.append(bench.Trial(overlap, 0.0, VDD, reference))
        elif overlap >= threshold - 20:
            trials.append(bench.Trial(overlap, 0.0, VDD, 2 * reference))
        else:
            trials.append(bench.Trial(overlap, 0.0, 0.0, None))
        return overlap >= threshold

    bench.bisect(captures, 0.0, high)
    return trials


def test_replay_follows_the_search():
    trials = planned_trials(91.1)
    assert 91.1 <= bench.replay(trials, 1978.0, VDD, "tt") <= 91.6

    # ngspice prints the overlaps that it tried with six digits
    printed = [dataclasses.replace(trial, overlap=float(f"{trial.overlap:.6g}")) for trial in trials]
    assert bench.replay(printed, 1978.0, VDD, "tt") == bench.replay(trials, 1978.0, VDD, "tt")


@pytest.mark.parametrize("damage, message", [
    (lambda trials: [], "no trials"),
    (lambda trials: trials[:-1], "stopped before"),
    (lambda trials: trials + trials[-1:], "1 more trials"),
    (lambda trials: [trials[0], trials[2], trials[1]] + trials[3:], "tried .* where the bisection asks"),
    (lambda trials: [dataclasses.replace(trials[0], overlap=1900.0)] + trials[1:], "tried 1900.000 ps"),
    (lambda trials: trials[:3] + [bench.Trial(trials[3].overlap, VDD, VDD, 200e-12)] + trials[4:], "before e3"),
    (lambda trials: trials[:3] + [bench.Trial(trials[3].overlap, 0.0, VDD, None)] + trials[4:],
     "CLK-to-Q was not found"),
    (lambda trials: [bench.Trial(trials[0].overlap, 0.0, 0.0, None)] + trials[1:], "does not capture"),
    (lambda trials: trials[:1] + [bench.Trial(0.0, 0.0, VDD, 200e-12)] + trials[2:], "captures at an overlap"),
])
def test_replay_rejects_a_search_that_went_another_way(damage, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.replay(damage(planned_trials(91.1)), 1978.0, VDD, "tt, CLK slew 20 ps")


# ngspice output

def good_log(names):
    return "".join(f"{name:<20}=  1.234567e-10 targ=  1.4e-08 trig=  1.4e-08\n" for name in names)


@pytest.mark.parametrize("damage, message", [
    (lambda log, name: "", "no result for measurement"),
    (lambda log, name: re.sub(rf"(?m)^{name} .*\n", "", log), "no result for measurement {}"),
    (lambda log, name: re.sub(rf"(?m)^{name} .*$", f"{name} = failed", log), "measurement {} failed"),
    (lambda log, name: re.sub(rf"(?m)^{name} .*$", f" .meas tran {name} trig v(clk) failed!", log),
     "no result for measurement {}"),
    (lambda log, name: re.sub(rf"(?m)^{name} .*$", f"{name} = 1.2e-10.5", log), "not a number"),
    (lambda log, name: re.sub(rf"(?m)^{name} .*$", f"{name} = nan", log), "not a number"),
    (lambda log, name: re.sub(rf"(?m)^{name} .*$", f"{name} =", log), "not a number"),
])
def test_missing_empty_or_garbled_measurement_raises(damage, message):
    _, names = bench.real_deck(work(), 20, bench.PORTS)
    log = good_log(names)
    assert set(parse(0, log, names, "real")) == set(names)
    for name in ("overlap3", "clkq_fall", "tm67", "q4"):
        with pytest.raises(SimulationError, match=message.format(name)):
            parse(0, damage(log, name), names, "real")
    with pytest.raises(SimulationError, match="exited with code 1"):
        parse(1, log, names, "real")


@pytest.mark.parametrize("log, message", [
    ("trial 91.1 0 1.8 failed\n", "cannot read 'trial 91.1 0 1.8 failed'"),
    ("trial 91.1 0 1.8\n", "cannot read"),
    ("trial 91.1 0 1.8 2.1E-10 3\n", "cannot read"),
    ("trial 91.1 0 1,8 2.1E-10\n", "cannot read"),
    ("trial 91.1 0 1.8 2.1E-10\ndoAnalyses: TRAN:  Timestep too small; time = 1.4e-08\n", "Timestep too small"),
    ("Error: &qafter: no such variable.\n", "no such variable"),
])
def test_garbled_search_log_raises(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_trials(log, "search")


def test_search_log_reads_failed_clk_to_q_as_none():
    trials = bench.read_trials("Error: measure  clkq  trig(TARG) : out of interval\n"
                               "trial 0 -4.06E-09 -3.9E-09 -1\ntrial 989.438 -4.06E-09 1.80012 2.38514E-10\n", "s")
    assert trials == [bench.Trial(0.0, -4.06e-9, -3.9e-9, None), bench.Trial(989.438, -4.06e-9, 1.80012, 2.38514e-10)]
    with pytest.raises(bench.BenchError, match="no trials"):
        bench.replay(bench.read_trials("", "s"), 1978.0, VDD, "s")


# netlists

SMALL = """* a cell with only its clock inverter and one stack device
.subckt at_dfxtp_ov_1 CLK D VGND VNB VPB VPWR Q
X0 VPWR CLK v1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=1.2
X2 VPWR CLK clkb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 v1 clkb n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 qi v1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 CLK clkb 4.8e-16
.ends at_dfxtp_ov_1
"""


def shuffled(text, seed):
    lines = text.splitlines()
    body = re.sub(r"\n\+", " ", "\n".join(lines[2:-1])).splitlines()
    random.Random(seed).shuffle(body)
    return "\n".join(lines[:2] + body + lines[-1:]) + "\n"


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_cut_finds_the_clock_inverter_by_its_nets(seed):
    cut = bench.copy_subcircuit(shuffled(SMALL, seed), bench.CUT, ["clkb"], cut=True)
    lines = cut.splitlines()
    assert lines[0] == ".subckt at_dfxtp_ov_1_cut CLK D VGND VNB VPB VPWR Q clkb"
    assert lines[-1] == ".ends at_dfxtp_ov_1_cut"
    devices = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("X")}
    assert devices["X1"] == ["clkb_cut", "CLK", "VGND", "VNB"]
    assert devices["X2"] == ["VPWR", "CLK", "clkb_cut", "VPB"]
    assert devices["X3"] == ["v1", "clkb", "n1", "VNB"]
    assert "Cw0 CLK clkb 4.8e-16" in lines


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("X2 VPWR CLK clkb", "X2 VPWR CLK other"), "pfet to VPWR"),
    (lambda text: text.replace("X4 qi v1 VPWR", "X4 clkb CLK VPWR"), "X2 X4"),
    (lambda text: text.replace("X1 clkb CLK VGND", "X1 clkb CLK VPWR"), "nfet to vpwr"),
])
def test_cut_needs_one_pull_up_and_one_pull_down(damage, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.copy_subcircuit(damage(SMALL), bench.CUT, ["clkb"], cut=True)


def test_netlist_is_found_among_other_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench overlap\n.subckt other A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8\n.ends\n"
                    + SMALL)
    text, ports = bench.read_netlist(path)
    assert ports == list(bench.PORTS)
    assert text.startswith(".subckt at_dfxtp_ov_1 ") and "other" not in text

    path.write_text(SMALL.replace(" Q\n", " QN\n", 1))
    with pytest.raises(bench.BenchError, match="ports .* are not"):
        bench.read_netlist(path)
    path.write_text(SMALL.replace(".ends at_dfxtp_ov_1", ""))
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.read_netlist(path)
    with pytest.raises(bench.BenchError, match="no netlist .*: run 'signoff extract"):
        bench.read_netlist(tmp_path / "missing.spice")


def times(pwl, overlap):
    """Times of a PWL text in s, with the parameter ov in ps put in."""
    words = pwl.split()[0::2]
    found = []
    for word in words:
        expression = re.fullmatch(r"\{(\S+)\+ov\*1e-12\}", word)
        found.append(float(expression[1]) + overlap * 1e-12 if expression else float(word.removesuffix("p")) * 1e-12)
    return found


def test_planted_clkb_follows_the_real_edges():
    real = [bench.ClkbEdge(120e-12 + edge * 1e-12, 117e-12, 116e-12, 76e-12) for edge in range(4)]
    pwl = bench.clkb_pwl(real, VDD)
    high = bench.widest(real[bench.CAPTURE_EDGE])
    for overlap in (0.0, 61.0, high):
        found = times(pwl, overlap)
        assert all(later > earlier for earlier, later in zip(found, found[1:]))
        falls = found[1::4]
        assert (falls[3] + found[2::4][3]) / 2 == pytest.approx(bench.midpoint(3) + overlap * 1e-12, abs=1e-15)
        assert (falls[1] + found[2::4][1]) / 2 == pytest.approx(bench.midpoint(1) + 121e-12, abs=1e-15)
        assert found[2::4][3] - falls[3] == pytest.approx(117e-12 / 0.6, abs=1e-15)
    assert times(pwl, high)[2::4][3] < times(pwl, high)[3::4][3]


def test_main_fails_in_one_line(tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert bench.main(["--corner", "tt"]) == 1
    assert bench.main(["--corner", "sf", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 3 and all(line.startswith("overlap: ") for line in lines)
    assert "SIGNOFF_DIR" in lines[0] and "go together" in lines[1] and "no netlist" in lines[2]


# one whole run at tt

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.skip(f"no extracted netlist {NETLIST}: run 'signoff extract signoff/at_sc.toml at_dfxtp_ov_1'")
    folder = tmp_path_factory.mktemp("overlap")
    results, done = bench.measure(TT, NETLIST, folder)
    return {result.slew: result for result in results}, done


def test_whole_bench_at_tt(fresh):
    results, done = fresh
    assert sorted(results) == list(bench.SLEWS)
    assert done.runs == 2 * len(bench.SLEWS)
    for result in results.values():
        for edge, bit in bench.CAPTURED.items():
            assert bench.settled(result.levels[edge], bit, VDD), (result.slew, edge)
        for name, margin in result.margins.items():
            assert math.isfinite(margin), (result.slew, name)
    assert all(math.isfinite(figure) for figure in bench.figures(list(results.values())).values())


# the 100 ps figures against hand estimates

PROBED = ("clkb", "v1", "qi", "qb")
ALL_PINS = bench.PORTS + PROBED

# node under test: the levels (as fractions of VDD) held on every other pin and inner net
BIASES = {
    "v1": dict(CLK=1, D=1, clkb=1, qi=0, qb=1, Q=0),  # the stack evaluating a 1
    "clkb": dict(CLK=1, D=1, v1=1, qi=0, qb=1, Q=0),  # the clock inverter's nfet pulling clkb down
    "qi": dict(CLK=1, D=0, clkb=0, v1=1, qb=0, Q=1),  # M6 and M7 pulling qi down with V1 high
}


def probe_deck(header, probe):
    """One copy of the cell for each node, held at VDD/2 with its other nets forced: the DC current that the node
    sinks, and its small-signal capacitance from the imaginary part of its source's current at 1 MHz."""
    lines = ["* overlap hand check: currents and capacitances", f".include {header}", f".include {probe}",
             f"vpwr vpwr 0 {VDD:g}"]
    for node, bias in BIASES.items():
        nets = {pin: f"{node}_{pin.lower()}" for pin in ALL_PINS}
        nets.update(VGND="0", VNB="0", VPWR="vpwr", VPB="vpwr")
        lines += [f"v{node}_{pin.lower()} {nets[pin]} 0 {level * VDD:g}" for pin, level in bias.items()]
        lines += [f"vt_{node} {nets[node]} 0 dc {VDD / 2:g} ac 1",
                  f"x{node} {' '.join(nets[pin] for pin in ALL_PINS)} ov_probe"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let sink_{node} = -i(vt_{node})" for node in BIASES]
    lines += [f"print sink_{node}" for node in BIASES]
    lines += ["ac lin 1 1meg 1meg"]
    lines += [f"let c_{node} = -imag(i(vt_{node})) / (2 * pi * 1e6)" for node in BIASES]
    lines += [f"print c_{node}" for node in BIASES]
    return "\n".join(lines + [".endc", ".end", ""])


def second_deck(header, netlist, ports):
    """One cell with an ideal D that rises before e3 and falls before e5, into one cell's D, with a 1 ps step."""
    nets = dict(VGND="0", VNB="0", VPB="vpwr", VPWR="vpwr", CLK="clk")
    dut = [dict(nets, D="d", Q="q")[port] for port in ports]
    load = [dict(nets, D="q", Q="spare")[port] for port in ports]
    return "\n".join([
        "* overlap hand check: CLK-to-Q with an ideal D",
        f".include {header}",
        f".include {netlist}",
        f"vpwr vpwr 0 {VDD:g}",
        f"vclk clk 0 pwl({bench.clock_pwl(SLEW, VDD)})",
        f"vd d 0 pwl(0 0 12.975n 0 13.025n {VDD:g} 20.975n {VDD:g} 21.025n 0)",
        f"x1 {' '.join(dut)} {bench.CELL}",
        f"x2 {' '.join(load)} {bench.CELL}",
        ".control",
        "set num_threads=1",
        "tran 0.1p 23.6n 0 1p",
        f"meas tran rise trig v(clk) val={VDD / 2:g} td=13n rise=1 targ v(q) val={VDD / 2:g} td=13n rise=1",
        f"meas tran fall trig v(clk) val={VDD / 2:g} td=21n rise=1 targ v(q) val={VDD / 2:g} td=21n fall=1",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def hand(fresh, tmp_path_factory):
    _, done = fresh
    folder = tmp_path_factory.mktemp("overlap_hand")
    text, ports = bench.read_netlist(done.netlist)
    probe = folder / "probe.spice"
    probe.write_text(bench.copy_subcircuit(text, "ov_probe", PROBED))
    decks = {folder / "probe": probe_deck(done.header, probe),
             folder / "second": second_deck(done.header, done.netlist, ports)}
    runs = simulate_all(decks, 2)
    names = [f"{kind}_{node}" for kind in ("sink", "c") for node in BIASES]
    values = parse(*runs[folder / "probe"], names, folder / "probe")
    values.update(parse(*runs[folder / "second"], ["rise", "fall"], folder / "second"))
    for name, value in values.items():
        assert value > 0, f"{name} = {value}"
    return values


def step_estimate(values, node):
    """C x (VDD/2) / I for the node, plus a quarter of CLK's 0-100% ramp, in ps. Every figure is timed from CLK's
    midpoint, and the real ramp lies between a step there and a step at its top, so we take the middle of the two."""
    ramp = SLEW * 1e-12 * bench.FULL_RAMP
    return (values[f"c_{node}"] * VDD / 2 / values[f"sink_{node}"] + ramp / 4) * 1e12


def assert_near(figure, estimate, what):
    assert 0.67 <= figure / estimate <= 1.5, f"{what} {figure:.1f} ps, estimate {estimate:.1f} ps"
    for wrong in (2 * figure, figure / 2):
        assert not 0.67 <= wrong / estimate <= 1.5


def test_tov_against_the_clock_inverter(fresh, hand):
    # C on clkb and the long nfet's current at clkb = VDD/2 (saturated, with CLK high)
    results, _ = fresh
    assert_near(results[SLEW].tov, step_estimate(hand, "clkb"), "TOV")


def test_tm67_against_m6_and_m7(fresh, hand):
    # C on qi and the current of M6 and M7 in series with V1 high and qi at VDD/2
    results, _ = fresh
    assert_near(results[SLEW].tm67, step_estimate(hand, "qi"), "TM67")


@pytest.mark.xfail(strict=True, reason="C_V1 x (VDD/2) / I_stack leaves out most of TC1: the 1.1 CLK-to-Q rule "
                                       "needs V1 near 0 V, not VDD/2, and CLK lifts V1 above VDD, so the stack "
                                       "discharges it only once CLK is well past its midpoint")
def test_tc1_against_the_stack(fresh, hand):
    # C on v1 and the current of the M2 to M4 stack with v1 at VDD/2
    results, _ = fresh
    assert_near(results[SLEW].tc1, step_estimate(hand, "v1"), "TC1")


def test_tcl_against_a_second_simulation(fresh, hand):
    # one cell with an ideal D and its own measurements, so the driving flop and the bench's windows are not in it
    results, _ = fresh
    assert_near(results[SLEW].tcl, min(hand["rise"], hand["fall"]) * 1e12, "TCL")


def planted_deck(done, ports, overlaps):
    """The bench's planted circuit at fixed overlaps of clkb at e3, apart from its bisection loop."""
    names = bench.real_deck(done, SLEW, ports)[1]
    log = (done.folder / f"slew{SLEW:03d}" / "real" / "ngspice.log").read_text()
    values = parse(0, log, names, "real run")
    real = [bench.ClkbEdge(*(values[f"{kind}{edge}"] for kind in ("overlap", "fall", "back", "rise")))
            for edge in range(bench.CAPTURE_EDGE + 1)]
    source = f"vclkb clkb 0 pwl({bench.clkb_pwl(real, VDD)})"
    lines = bench.circuit("planted overlaps", done, SLEW, ports, cut=True, sources=[".param ov=0", source])
    lines += [".control", *bench.CONTROL]
    for tag, overlap in overlaps.items():
        lines += [f"alterparam ov = {overlap:.4f}", "reset", "save v(clk) v(q1)",
                  bench.tran(bench.check_time(bench.CAPTURE_EDGE)),
                  bench.level(f"level_{tag}", "v(q1)", bench.check_time(bench.CAPTURE_EDGE)),
                  bench.crossing(f"clkq_{tag}", "v(clk)", VDD / 2, "rise", "v(q1)", VDD / 2, "rise",
                                 bench.before(bench.CAPTURE_EDGE)),
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""]), bench.widest(real[bench.CAPTURE_EDGE])


def test_tc1_against_planted_overlaps(fresh, tmp_path):
    # a second simulation, apart from the bisection: clkb planted 5 ps short of TC1 must not capture,
    # and 5 ps past it must
    results, done = fresh
    tc1 = results[SLEW].tc1
    _, ports = bench.read_netlist(done.netlist)
    _, widest = planted_deck(done, ports, {})
    text, _ = planted_deck(done, ports, {"wide": widest, "short": tc1 - 5, "long": tc1 + 5})
    code, log = simulate(tmp_path / "planted", text)
    levels = parse(code, log, ["level_wide", "level_short", "level_long"], "planted run")
    delays = {}
    for tag in ("wide", "short", "long"):
        found = re.findall(rf"(?im)^\s*clkq_{tag}\s*=\s*(\S+)", log)
        delays[tag] = float(found[0]) if found and bench.NUMBER.fullmatch(found[0]) else None
    assert delays["wide"] is not None and bench.settled(levels["level_wide"], 1, VDD)
    assert bench.captured(levels["level_long"], delays["long"], delays["wide"], VDD), (levels, delays)
    assert not bench.captured(levels["level_short"], delays["short"], delays["wide"], VDD), (levels, delays)
