"""The characteriser's own rules: side states, capture band, bisection, worst cases, screening, reading ngspice."""

import os
import stat
import subprocess
import sys

import pytest

import simsetup
from char import arcs, cells, flop, liberty, logic, netlist, pins, run, session
from char import libread as reader

from .conftest import ROOT

VDD = 1.8
MUX2I = cells.CELLS["at_mux2i_1"]
EINVP = cells.CELLS["at_einvp_1"]
FLOP = cells.CELLS["at_dfxtp_ov_1"]


# functions and side states

@pytest.mark.parametrize("text, state, value", [
    ("!((A0&!S)|(A1&S))", dict(A0=1, A1=0, S=0), 0),
    ("!((A0&!S)|(A1&S))", dict(A0=1, A1=0, S=1), 1),
    ("A' B + C", dict(A=0, B=1, C=0), 1),
    ("A ^ B", dict(A=1, B=1), 0),
])
def test_function_values(text, state, value):
    assert logic.Function(text).value(state) == value


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A | | B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.Function(text)


def test_side_states_and_senses():
    function = MUX2I.logic()
    select = logic.side_states(function, "S", MUX2I.inputs)
    assert [(side, sense) for side, sense in select] == [
        ({"A0": 0, "A1": 1}, "negative"), ({"A0": 1, "A1": 0}, "positive")]
    assert logic.timing_sense(sense for _, sense in select) == "non_unate"
    data = logic.side_states(function, "A0", MUX2I.inputs)
    assert [side for side, _ in data] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert logic.timing_sense(sense for _, sense in data) == "negative_unate"


def test_disabled_states_are_no_side_states():
    found = logic.side_states(EINVP.logic(), "A", EINVP.inputs, EINVP.disabled())
    assert found == [({"TE": 1}, "negative")]


def test_enable_and_disable_copies():
    enable, timing_type, sense = arcs.copies(EINVP, "TE")
    assert timing_type == "three_state_enable" and sense == "positive_unate"
    assert [(copy.side, copy.levels[:2]) for copy in enable] == [({"A": 0}, (0, 1)), ({"A": 1}, (1, 0))]
    disable = arcs.disable_copies(EINVP, "TE")
    assert [(copy.side, copy.start, copy.levels[0]) for copy in disable] == [({"A": 0}, 1, 1), ({"A": 1}, 1, 0)]


# the capture band and the CLK-to-Q rule of setup and hold

@pytest.mark.parametrize("level, target, inside", [
    (1.621, 1, True), (1.619, 1, False), (0.179, 0, True), (0.181, 0, False)])
def test_capture_band_is_ten_percent_of_vdd(level, target, inside):
    assert flop.captured(level, 200e-12, 200e-12, target, VDD) == inside


@pytest.mark.parametrize("delay, inside", [(219.9e-12, True), (220.1e-12, False)])
def test_late_capture_fails_past_ten_percent(delay, inside):
    assert flop.captured(VDD, delay, 200e-12, 1, VDD) == inside


def test_capture_without_a_crossing_is_undecided():
    with pytest.raises(flop.FlopError, match="never crossed"):
        flop.captured(VDD, None, 200e-12, 1, VDD)


def threshold(at):
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= at
    return passes, calls


@pytest.mark.parametrize("at", [-57, 0, 1, 37, 299])
def test_bisection_gives_the_least_passing_picosecond(at):
    passes, _ = threshold(at)
    value, trials = flop.bisect(passes, -300, 300)
    assert value == at
    assert not passes(value - 1) and passes(value)
    assert trials <= 12


def test_bisection_needs_its_ends_to_fail_and_pass():
    with pytest.raises(flop.FlopError, match="safe end"):
        flop.bisect(threshold(301)[0], -300, 300)
    with pytest.raises(flop.FlopError, match="unsafe end"):
        flop.bisect(threshold(-300)[0], -300, 300)


# hold histories

class FakeSession:
    """Answers each run with Q's level before the capturing edge, after it, and CLK-to-Q."""

    folder = "fake"

    def __init__(self, before, after=0.0, delay=300e-12):
        self.before, self.after, self.delay = before, after, delay

    def run(self, text):
        tag = next(line.split()[2][1:] for line in text.splitlines() if line.startswith("meas tran b"))
        return (f"@v b{tag} {self.before}\n@v q{tag} {self.after}\n@v d{tag} {self.delay}\n"
                f"@v o{tag} 150e-12\n")


def trials(kind="hold", edge="rise", session=None):
    return flop.Trials(session or FakeSession(VDD), FLOP, simsetup.CORNERS["tt"], kind, edge)


@pytest.mark.parametrize("clock_slew, data_slew", [(0.02e-9, 1.5e-9), (0.16e-9, 0.25e-9), (0.1e-9, 0.01e-9)])
def test_an_early_d_moves_in_the_high_phase_after_the_edge(clock_slew, data_slew):
    hold = trials()
    high = hold.high(clock_slew, data_slew, "early")
    times = hold.timing(clock_slew, data_slew, 100, high, "early")
    ramp_start, ramp_end = times["ta"] - data_slew / 1.2, times["ta"] + data_slew / 1.2
    assert ramp_start == pytest.approx(times["tc0"] + clock_slew / 1.2 + flop.GUARD)
    # the whole ramp lies before CLK starts to fall, and CLK's period is twice its high time
    assert ramp_end <= times["tc0"] + high - clock_slew / 1.2 + 1e-15
    assert times["tc1"] == pytest.approx(times["tc0"] + 2 * high)
    assert times["tb"] == pytest.approx(times["tc1"] + 100e-12)


def test_a_d_across_the_fall_is_at_its_share_of_the_ramp_when_clk_falls():
    hold = trials()
    clock_slew, data_slew = 0.1e-9, 1.5e-9
    high = hold.high(clock_slew, data_slew, "across")
    times = hold.timing(clock_slew, data_slew, 100, high, "across")
    ramp_start = times["ta"] - data_slew / 1.2
    assert (times["tc0"] + high - ramp_start) / (data_slew / 0.6) == pytest.approx(flop.ACROSS)


def test_a_late_d_moves_in_the_low_phase_before_the_edge():
    hold = trials()
    high = hold.high(0.1e-9, 1.5e-9, "late")
    times = hold.timing(0.1e-9, 1.5e-9, 100, high, "late")
    assert times["tc0"] + high < times["ta"] - 1.5e-9 / 1.2
    assert times["ta"] + 1.5e-9 / 1.2 < times["tc1"] - 0.1e-9 / 1.2


def test_only_the_hold_has_histories():
    assert trials().histories() == flop.HISTORIES
    assert trials(kind="setup").histories() == ("late",)


@pytest.mark.parametrize("order", [1, -1])
def test_the_hold_is_the_longest_over_the_histories(monkeypatch, order):
    found = dict(zip(flop.HISTORIES, [120e-12, 180e-12, 150e-12][::order]))
    hold = trials()
    monkeypatch.setattr(hold, "bisected", lambda clock, data, history: (found[history], 100e-12 + found[history] / 10))
    value, overlap = hold.point(0.1e-9, 1.5e-9)
    assert value == max(found.values())
    assert overlap == pytest.approx(100e-12 + max(found.values()) / 10)


def test_a_history_with_the_same_deck_runs_once(monkeypatch):
    # a short D ramp fits the high phase either way, so the early and across histories are one deck
    ran = []
    hold = trials()
    monkeypatch.setattr(hold, "bisected", lambda clock, data, history: ran.append(history) or (1e-10, 1e-10))
    hold.point(0.1e-9, 0.01e-9)
    assert ran == ["late", "early"]


@pytest.mark.parametrize("before, fails", [(VDD * (1 - flop.BAND) + 0.001, False),
                                           (VDD * (1 - flop.BAND) - 0.001, True)])
def test_a_first_capture_that_missed_fails(before, fails):
    # a hold of D's rise captures 0 at the second edge, so the first edge must have left Q at VDD
    hold = trials(session=FakeSession(before))
    if fails:
        with pytest.raises(flop.FlopError, match="before the capturing edge"):
            hold.run(0.1e-9, 1.5e-9, 100, 1e-9, "early")
    else:
        assert hold.run(0.1e-9, 1.5e-9, 100, 1e-9, "early")[0] == 0.0


# worst side state, screening

def figures_of(delays):
    """Two copies of an inverting arc with given delays for (copy, edge), and their values."""
    copy_list = [arcs.Copy("c0", {"A1": 0}, 0, (1, 0, 1)), arcs.Copy("c1", {"A1": 1}, 0, (1, 0, 1))]
    times = [(0.0, 1e-9, 0.1e-9)] * 2
    values = {}
    for copy in copy_list:
        for edge in range(2):
            name = f"{copy.tag}_{edge}_r"
            values.update({f"d{name}": delays[copy.tag][edge], f"s{name}": 50e-12, f"e{name}": -1e-15,
                           f"l{name}": 0.0, f"b{name}": 0.0, f"v{name}": VDD if edge else 0.0})
    return copy_list, values, times


@pytest.mark.parametrize("first, second", [(100e-12, 120e-12), (120e-12, 100e-12)])
def test_delay_is_the_slowest_side_state(first, second):
    copy_list, values, times = figures_of({"c0": (first, 80e-12), "c1": (second, 90e-12)})
    found = arcs.point_figures(MUX2I, copy_list, values, times, "r", VDD, 0.001, 1e-9)
    assert found[("delay", "fall")] == max(first, second)
    assert found[("delay", "rise")] == 90e-12


def test_rise_energy_takes_off_what_the_load_took():
    copy_list, values, times = figures_of({"c0": (1e-10, 1e-10), "c1": (1e-10, 1e-10)})
    found = arcs.point_figures(MUX2I, copy_list, values, times, "r", VDD, 0.001, 1e-9)
    assert found[("energy", "fall")] == pytest.approx(VDD * 1e-15)
    assert found[("energy", "rise")] == pytest.approx(VDD * 1e-15 - 1e-15 * VDD * VDD)


def test_leakage_is_taken_off_over_the_window_and_its_tail():
    # 1 nA of leakage over a 1 ns window and a 1 ns tail is 2e-18 C; a subtraction over the window alone
    # would leave 1e-18 C in the energy
    copy_list, values, times = figures_of({"c0": (1e-10, 1e-10), "c1": (1e-10, 1e-10)})
    for name in list(values):
        if name.startswith("l"):
            values[name] = -1e-9
    found = arcs.point_figures(MUX2I, copy_list, values, times, "r", VDD, 0.001, 1e-9)
    assert found[("energy", "fall")] == pytest.approx(VDD * (1e-15 - 2e-18))


@pytest.mark.parametrize("charge", [-5e-15, -2e-17])
def test_tail_current_just_inside_and_just_past_quiet(charge):
    # what the current above the leakage moves over the tail's second half, against QUIET of the edge's
    # charge, or QUIET_FLOOR where that charge is small
    after, last = 1e-9, -1e-10
    allowed = max(arcs.QUIET * abs(charge), arcs.QUIET_FLOOR) / (after / 2)
    for sign in (1, -1):
        assert arcs.quiet(last + sign * allowed * 0.999, last, charge, after)
        assert not arcs.quiet(last + sign * allowed * 1.001, last, charge, after)


def screened(points):
    copy_list = [arcs.Copy(f"c{number}", {}, 0, (1, 0, 1)) for number in range(3)]
    found = []
    for number, delays in enumerate(points):
        values = {}
        for copy, delay in zip(copy_list, delays):
            for edge in range(2):
                values[f"d{copy.tag}_{edge}_p{number}"] = delay
                values[f"s{copy.tag}_{edge}_p{number}"] = 50e-12
        found.append((values, [(0, 1, 0)] * 2, f"p{number}"))
    return copy_list, found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_screening_keeps_each_point_s_slowest(order):
    rows = [(100e-12, 90e-12, 80e-12), (90e-12, 100e-12, 80e-12)]
    copy_list, found = screened([rows[index] for index in order])
    kept, shortfall = arcs.slowest(copy_list, found)
    assert [copy.tag for copy in kept] == ["c0", "c1"]
    assert shortfall == 0


def test_screening_takes_near_ties_as_one():
    copy_list, found = screened([(100e-12, 99.6e-12, 80e-12), (99.6e-12, 100e-12, 80e-12)])
    kept, shortfall = arcs.slowest(copy_list, found)
    assert len(kept) == 1
    assert 0 < shortfall <= arcs.NEAR_SHARE


def test_screening_just_past_the_share_keeps_both():
    copy_list, found = screened([(100e-12, 99.4e-12, 80e-12), (99.4e-12, 100e-12, 80e-12)])
    kept, _ = arcs.slowest(copy_list, found)
    assert len(kept) == 2


def test_pin_states_are_sampled_evenly():
    found = pins.pin_states(cells.CELLS["at_mux4_2"], "A0")
    assert len(found) == pins.SAMPLED
    assert sum(holds for _, holds in found) == pins.SAMPLED // 2


# reading ngspice

def test_values_are_read_by_name():
    text = "noise\n@v d1 1.5E-10\n@v e1 -3.2e-16\n"
    assert simsetup.read_values(text, ["d1", "e1"], "here") == {"d1": 1.5e-10, "e1": -3.2e-16}


@pytest.mark.parametrize("text, message", [
    ("@v d1 1e-10\n", "no value for e1"),
    ("@v d1 1e-10\n@v e1 \n", "not a number"),
    ("@v d1 1e-10\n@v e1 1.2.3\n", "not a number"),
    ("@v d1 1e-10\n@v e1 nan\n", "not a number"),
    ("@v d1 1e-10\n@v d1 2e-10\n@v e1 1\n", "given twice"),
])
def test_missing_or_garbled_values_fail(text, message):
    with pytest.raises(simsetup.SimulationError, match=message):
        simsetup.read_values(text, ["d1", "e1"], "here")


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_a_process_that_stops_early_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo garbage\nexit 3\n")
    # which of the three messages comes depends on when the process ends against the first write
    with pytest.raises(session.SimulationError, match="has stopped|stopped before|closed its input"):
        session.Session(tmp_path / "run", "* deck\n.end\n")


def test_a_deck_that_does_not_load_fails(tmp_path):
    with pytest.raises(session.SimulationError, match="did not load"):
        session.Session(tmp_path / "run", "* deck\nx1 a b nosuchcell\n.end\n")


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(session.SimulationError, match="not on PATH"):
        session.Session(tmp_path / "run", "* deck\n.end\n")


# models, netlists, areas

def test_fet_models_keep_only_the_mosfet_files(tmp_path, monkeypatch):
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.param corner_factor=1\n.include continuous/parameters_fet_tt.spice\n"
        ".include continuous/models_fet.spice\n.include continuous/models_bjt.spice\n"
        ".include corners/tt.spice\n.endl tt\n.lib ss\n.include continuous/models_fet.spice\n.endl ss\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    lines = simsetup.fet_models("tt")
    assert lines[0] == ".param corner_factor=1"
    assert [line.rsplit("/", 1)[1] for line in lines[1:]] == ["parameters_fet_tt.spice", "models_fet.spice"]
    with pytest.raises(simsetup.SimulationError, match="no section"):
        simsetup.fet_models("ff")


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(simsetup.SimulationError, match="no combined models"):
        simsetup.fet_models("tt")


def test_netlist_ports_are_checked(tmp_path):
    path = tmp_path / "at_einvp_1.spice"
    with pytest.raises(netlist.NetlistError, match="signoff extract"):
        netlist.ports(path, EINVP)
    path.write_text(".subckt at_einvp_1 A TE VGND VPB VPWR Z\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="are not"):
        netlist.ports(path, EINVP)
    path.write_text(".subckt at_einvp_1 A TE VGND VNB\n+ VPB VPWR Z\n.ends\n")
    assert netlist.ports(path, EINVP) == ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]


def test_area_comes_from_the_lef(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO at_einvp_1\n  CLASS CORE ;\n  SIZE 2.76 BY 2.72 ;\nEND at_einvp_1\n")
    assert liberty.area_from_lef(path, "at_einvp_1") == pytest.approx(7.5072)
    with pytest.raises(ValueError, match="no SIZE"):
        liberty.area_from_lef(path, "at_mux2i_1")


def test_an_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit):
        run.main(["--corner", "tt", "--out", "/nonexistent/x.lib", "nosuchcell"])
    assert "no such cell" in capsys.readouterr().err


# the committed Liberty

@pytest.fixture(scope="module")
def typical():
    return reader.read(ROOT / "lib" / "at_sc_tt.lib")


def test_the_liberty_lists_the_four_cells(typical):
    assert list(reader.cells(typical)) == list(cells.CELLS)


def test_clock_index_spans_the_overlap_study(typical):
    from benches.overlap.bench import SLEW_MAX, SLEW_MIN
    clock = reader.pins(reader.cells(typical)["at_dfxtp_ov_1"])["CLK"]
    assert float(clock.get("max_transition")) == SLEW_MAX / 1000
    output = reader.pins(reader.cells(typical)["at_dfxtp_ov_1"])["Q"]
    arc = next(timing for timing in reader.timings(output) if timing.get("timing_type") == "rising_edge")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        found = reader.table(arc.children(kind)[0])
        assert (found.index_1[0], found.index_1[-1]) == (SLEW_MIN / 1000, SLEW_MAX / 1000)


# constraint envelope and output load limit

@pytest.mark.parametrize("row, middles, expected", [
    ([-13, 164, 178], [141, 170], [118, 164, 178]),
    ([178, 164, -13], [170, 141], [178, 164, 118]),
    ([100, 50, 20], [60, 40], [100, 50, 30]),
    ([100, 50, 20], [75, 35], [100, 50, 20]),
    ([100, 50, 20], [75.5, 35], [100, 51, 20]),
])
def test_constraint_rows_cover_the_middle_of_each_interval(row, middles, expected):
    raised = flop.envelope([value * 1e-12 for value in row], [value * 1e-12 for value in middles])
    assert [round(value * 1e12, 6) for value in raised] == expected


@pytest.mark.parametrize("rows, expected", [
    ([[0.1e-9, 0.5e-9, 2.0e-9], [0.2e-9, 1.0e-9, 3.0e-9]], 0.0325),
    ([[0.2e-9, 1.0e-9, 3.0e-9], [0.1e-9, 0.5e-9, 2.0e-9]], 0.0325),
    ([[0.1e-9, 0.5e-9, 1.5e-9]], 0.1),
    ([[0.1e-9, 0.5e-9, 1.5001e-9]], pytest.approx(0.1, abs=1e-4)),
])
def test_max_capacitance_is_where_the_worst_transition_reaches_the_limit(rows, expected):
    found = liberty.max_capacitance([0.001, 0.01, 0.1], [rows])
    assert found == expected
    if rows[0][-1] > 1.5e-9:
        assert found < 0.1


def test_max_capacitance_fails_when_even_the_lightest_load_is_too_slow():
    with pytest.raises(ValueError, match="lightest"):
        liberty.max_capacitance([0.001, 0.01, 0.1], [[[1.6e-9, 1.8e-9, 2.0e-9]]])


def test_char_imports_no_bench():
    # the simulation set-up that char and the benches share lives in simsetup.py
    code = ("import sys, char.run, char.libread\n"
            "print(' '.join(name for name in sys.modules if name.split('.')[0] == 'benches'))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "", f"char imports {done.stdout.strip()}"
