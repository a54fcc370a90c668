"""The bench of at_dfxtp_ov_1's Liberty against ngspice (benches/flop_liberty.py): its reading of the Liberty, its
judgement of a hold trial and of a CLK-to-Q figure, its worst over the trials, and inputs that must fail."""

import math
import re

import pytest

from benches import flop_liberty
from benches.kit_compare.bench import BenchError
from char import libread
from simsetup import CORNERS

from .conftest import ROOT

LIBERTY = ROOT / "lib" / "at_sc_tt.lib"
VDD = 1.8


def hold(at_hold, far=300e-12, level=0.0, edge="rise", history="after the edge", clock=0.1e-9):
    return flop_liberty.Hold(edge, history, clock, 200e-12, far, at_hold, level)


# the Liberty's tables

def test_interpolation_is_exact_at_the_grid_and_bilinear_between():
    index_1, index_2 = (0.0, 1.0), (0.0, 2.0)
    values = ((1.0, 3.0), (5.0, 11.0))
    assert flop_liberty.interpolate(index_1, index_2, values, 1.0, 2.0) == pytest.approx(11.0)
    # by hand: half way along index_2 (y=1.0) the two rows give 2.0 and 8.0, then half way along index_1 (x=0.5)
    assert flop_liberty.interpolate(index_1, index_2, values, 0.5, 1.0) == pytest.approx(5.0)
    assert flop_liberty.interpolate(index_1, index_2, values, 0.25, 0.0) == pytest.approx(2.0)


def test_interpolation_outside_the_grid_fails():
    with pytest.raises(BenchError, match="outside"):
        flop_liberty.interpolate((0.0, 1.0), (0.0, 2.0), ((1, 3), (5, 11)), 1.01, 1.0)


def test_the_holds_read_are_the_tables_entries():
    cell = flop_liberty.liberty_cell(LIBERTY)
    found = flop_liberty.holds(cell)
    timing = next(timing for timing in libread.timings(libread.pins(cell)["D"])
                  if timing.get("timing_type") == "hold_rising")
    table = libread.table(next(group for group in timing.groups if group.kind == "rise_constraint"))
    row = table.index_1.index(flop_liberty.DATA_SLEW * 1e9)
    for clock in flop_liberty.CLOCK_SLEWS:
        column = min(range(len(table.index_2)), key=lambda number: abs(table.index_2[number] - clock * 1e9))
        assert found[("rise", clock)] == pytest.approx(table.values[row][column] * 1e-9, rel=1e-9)


def test_the_lightest_load_is_the_first_index_point():
    assert flop_liberty.lightest(flop_liberty.liberty_cell(LIBERTY)) == pytest.approx(0.0005)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="no Liberty"):
        flop_liberty.liberty_cell(tmp_path / "at_sc_tt.lib")


def test_a_liberty_without_the_flop_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(LIBERTY.read_text().replace('cell ("at_dfxtp_ov_1")', 'cell ("at_dfxtp_ov_2")'))
    with pytest.raises(BenchError, match="no cell"):
        flop_liberty.liberty_cell(path)


def test_a_hold_without_its_rise_constraint_fails(tmp_path):
    text = LIBERTY.read_text()
    start = text.index("timing_type : hold_rising;")
    cut = re.compile(r"rise_constraint \(\"constraint_template\"\) \{[^}]*\}", re.S)
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + cut.sub("", text[start:], count=1))
    with pytest.raises(BenchError, match="lacks a rise or fall constraint"):
        flop_liberty.holds(flop_liberty.liberty_cell(path))


def test_a_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBERTY.read_text()[:5000])
    with pytest.raises(libread.LibertyError):
        flop_liberty.liberty_cell(path)


# judgement

def test_a_hold_just_inside_and_just_past_the_late_limit():
    far = 300e-12
    assert hold(far * flop_liberty.LATE * (1 - 1e-6)).ratio(VDD) <= flop_liberty.LATE
    assert hold(far * flop_liberty.LATE * (1 + 1e-6)).ratio(VDD) > flop_liberty.LATE


def test_a_missed_capture_is_infinite():
    # a capture of 0 that ends just past the band, and one that never crossed
    assert hold(310e-12, level=flop_liberty.BAND * VDD * 1.01).ratio(VDD) == math.inf
    assert hold(310e-12, level=flop_liberty.BAND * VDD * 0.99).ratio(VDD) < math.inf
    assert hold(None).ratio(VDD) == math.inf
    # a capture of 1 is judged against VDD
    assert hold(310e-12, level=VDD, edge="fall").ratio(VDD) < math.inf
    assert hold(310e-12, level=0.0, edge="fall").ratio(VDD) == math.inf


def test_excess_is_over_the_larger_of_five_percent_and_two_ps():
    # 21 ps: the floor of 2 ps binds; 100 ps: 5 ps binds
    assert flop_liberty.excess(23.0e-12, 21.0e-12) == pytest.approx(1.0)
    assert flop_liberty.excess(23.1e-12, 21.0e-12) > 1
    assert flop_liberty.excess(18.9e-12, 21.0e-12) > 1
    assert flop_liberty.excess(104.9e-12, 100e-12) < 1
    assert flop_liberty.excess(94.9e-12, 100e-12) > 1


@pytest.mark.parametrize("order", [1, -1])
def test_the_reported_figures_are_the_worst_in_either_order(order):
    holds = [hold(330e-12), hold(390e-12, history="with CLK's fall")][::order]
    arcs = {"cell_rise": (200e-12, 199e-12), "fall_transition": (23.4e-12, 21.0e-12)}
    arcs = dict(list(arcs.items())[::order])
    text = flop_liberty.lines(CORNERS["tt"], (holds, arcs))
    assert text[-2] == f"hold_history_ratio = {390 / 300:.4f}"
    assert text[-1] == f"clkq_fine_excess = {2.4 / 2:.4f}"


def test_a_deck_that_ran_fewer_trials_fails(monkeypatch, tmp_path):
    cell = flop_liberty.liberty_cell(LIBERTY)
    log = "hold 0 3e-10 0\nhold 1 3e-10 0\n"
    monkeypatch.setattr(flop_liberty, "simulate", lambda folder, deck: (0, log))
    monkeypatch.setattr(flop_liberty, "parse", lambda *args: {})
    trials = 2 * len(flop_liberty.HISTORIES) * len(flop_liberty.CLOCK_SLEWS) * 2
    with pytest.raises(BenchError, match=f"ran 2 of {trials} trials"):
        flop_liberty.run_holds(tmp_path, "header", "netlist", [], CORNERS["tt"], cell, 0.0005)


def test_a_far_edge_that_did_not_capture_fails(monkeypatch, tmp_path):
    cell = flop_liberty.liberty_cell(LIBERTY)
    # every capture of 0 ends at VDD: the far trial did not capture
    trials = 2 * len(flop_liberty.HISTORIES) * len(flop_liberty.CLOCK_SLEWS) * 2
    log = "".join(f"hold {number} 3e-10 {VDD}\n" for number in range(trials))
    monkeypatch.setattr(flop_liberty, "simulate", lambda folder, deck: (0, log))
    monkeypatch.setattr(flop_liberty, "parse", lambda *args: {})
    with pytest.raises(BenchError, match="did not capture"):
        flop_liberty.run_holds(tmp_path, "header", "netlist", [], CORNERS["tt"], cell, 0.0005)


def test_the_command_fails_on_a_missing_liberty(tmp_path, capsys):
    code = flop_liberty.main(["--corner", "tt", "--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path)])
    assert code == 1
    assert "no Liberty" in capsys.readouterr().err
