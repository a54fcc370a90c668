"""The register bench of at_dfxtp_ov_1 against OpenSTA (benches/overlap/race.py): its judgement, its reading of
OpenSTA, OpenSTA's slack against the Liberty's tables by hand, and a planted race in a short register."""

import bisect
import dataclasses

import pytest

from benches.kit_compare.bench import BenchError
from benches.overlap import bench, race
from char import libread
from simsetup import CORNERS

from .conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / f"{race.CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.8


# judgement

def levels_of(rows, vdd=VDD):
    """Measurement names of the chain deck from rows[node][edge] in bits (None: VDD/2)."""
    return {f"q{node}_{edge}": (vdd / 2 if bit is None else bit * vdd)
            for node, row in enumerate(rows) for edge, bit in enumerate(row)}


def shifted(monkeypatch, stages, bits, taken=None):
    """Rows of a register that shifts bits: node 0 is D of the first flop, and node k + 1 is what stage k took at
    each edge, its D before the edge unless taken[(stage, edge)] says otherwise."""
    monkeypatch.setattr(race, "STAGES", stages)
    monkeypatch.setattr(race, "BITS", tuple(bits))
    taken = taken or {}
    data = race.data_bits()
    rows = [list(data)] + [[0] * len(data) for _ in range(stages)]
    for edge in range(1, len(data)):
        for stage in range(stages):
            rows[stage + 1][edge] = taken.get((stage, edge), rows[stage][edge - 1])
    return rows


def test_a_register_that_shifts_has_no_wrong_capture(monkeypatch):
    rows = shifted(monkeypatch, 3, (1, 0, 1, 1, 0))
    assert race.wrong_captures(levels_of(rows), VDD) == []


def test_a_stage_that_takes_its_neighbours_new_bit_is_wrong_once(monkeypatch):
    edge = race.LEAD + 1
    clean = shifted(monkeypatch, 3, (1, 0, 1, 1, 0))
    assert clean[1][edge] != clean[1][edge - 1]
    # stage 1 takes stage 0's new level, and the stages after it shift the wrong bit on as they should
    rows = shifted(monkeypatch, 3, (1, 0, 1, 1, 0), {(1, edge): clean[1][edge]})
    assert race.wrong_captures(levels_of(rows), VDD) == [(1, edge)]


def test_a_level_between_the_rails_is_one_wrong_capture(monkeypatch):
    edge = race.LEAD + 2
    rows = shifted(monkeypatch, 3, (1, 0, 1, 1, 0), {(1, edge): None})
    # stage 1's capture, and not again as stage 2's D at the next edge
    assert race.wrong_captures(levels_of(rows), VDD) == [(1, edge)]


def test_a_d_between_the_rails_counts_where_no_capture_made_it(monkeypatch):
    rows = shifted(monkeypatch, 3, (1, 0, 1, 1, 0))
    edge = race.LEAD + 2
    rows[0][edge - 1] = None  # the first flop's D from buf_1
    assert race.wrong_captures(levels_of(rows), VDD) == [(0, edge)]


def test_bit_of_takes_ten_percent_of_vdd_and_no_more():
    band = race.SETTLED * VDD
    assert race.bit_of(band, VDD) == 0
    assert race.bit_of(band + 1e-6, VDD) is None
    assert race.bit_of(VDD - band, VDD) == 1
    assert race.bit_of(VDD - band - 1e-6, VDD) is None
    assert race.bit_of(-band, VDD) == 0


def result(wrong, slacks, rises=None, allowed=(20.0, 160.0)):
    return race.Result(race.Point("ff", race.RAMP, 160), 0.0, rises or (160.0,) * race.edges(), tuple(wrong), slacks,
                       allowed)


def test_a_wrong_capture_counts_where_the_slack_is_zero_and_not_just_below():
    slacks = {(1, 5): 0.0, (2, 5): -0.01, (3, 5): 0.01}
    found = result([(1, 5), (2, 5), (3, 5)], slacks)
    assert found.passed_wrong() == [(1, 5), (3, 5)]


def test_a_wrong_capture_at_a_slew_the_liberty_does_not_allow_does_not_count():
    rises = [150.0] * race.edges()
    rises[6], rises[7] = 160.04, 160.06
    found = result([(1, 6), (1, 7)], {(1, 6): 1.0, (1, 7): 1.0}, tuple(rises))
    # 160.06 ps is given to OpenSTA as 160.1 ps, above the max_transition of 160 ps
    assert found.passed_wrong() == [(1, 6)]
    assert found.outside() == [7]


def test_each_capture_takes_the_slack_at_its_own_edges_slew(monkeypatch):
    monkeypatch.setattr(race, "STAGES", 2)
    monkeypatch.setattr(race, "BITS", (1, 0, 1, 1))
    rows = shifted(monkeypatch, 2, (1, 0, 1, 1))
    values = levels_of(rows)
    slews = [130.0 + edge for edge in range(race.edges())]
    values.update({f"clk{edge}": slew * 1e-12 for edge, slew in enumerate(slews)})
    by_slew = {(slew, 1): slew - 200.0 for slew in slews}
    found = race.judge(race.Point("ff", race.RAMP, 130), 0.0, values, VDD, by_slew, (20.0, 160.0))
    assert found.slacks == {(1, edge): slews[edge] - 200.0 for edge in range(race.LEAD, race.edges())}


def test_the_first_stage_always_counts():
    assert result([(0, 4)], {(1, 4): -50.0}).passed_wrong() == [(0, 4)]


def test_the_least_slack_in_either_order():
    for order in ([(1, 4), (2, 4)], [(2, 4), (1, 4)]):
        slacks = dict(zip(order, (3.0, -2.0)))
        assert result([], slacks).least_slack() == -2.0
    one, two = result([(1, 4)], {(1, 4): 1.0}), result([], {(1, 4): -4.0})
    for results in ([one, two], [two, one]):
        found = race.figures(results)
        assert found == {"sta_passed_wrong": 1, "wrong_captures": 1, "least_slack_ps": -4.0}


def test_a_clock_kind_that_is_no_kit_buffer_is_refused():
    assert race.kind_of("clkbuf_8") == f"{race.KIT}__clkbuf_8"
    with pytest.raises(BenchError, match="nokit"):
        race.kind_of("nokit")


# reading OpenSTA

def sta_text(stages=race.STAGES, slews=("0.140000",), extra=(), done=True):
    lines = []
    for slew in slews:
        lines.append(f"PATHS {slew} {stages}")
        lines.append(f"HOLD {slew} f0/D D 0.5")
        lines += [f"HOLD {slew} f{stage}/D f{stage - 1}/{'Q' if stage % 2 else 'CLK'} 0.00{stage}"
                  for stage in range(1, stages)]
    return "\n".join(lines + list(extra) + (["DONE"] if done else [])) + "\n"


def test_read_sta_gives_each_flop_to_flop_path():
    slacks = race.read_sta("Startpoint noise\n" + sta_text(), {"0.140000": 140.0}, "here")
    assert slacks == {(140.0, stage): pytest.approx(stage) for stage in range(1, race.STAGES)}


@pytest.mark.parametrize("text, message", [
    (sta_text(done=False), "ends before DONE"),
    (sta_text() + "HOLD 0.140000 f1/D f0/CLK 0.1\n", "after DONE"),
    (sta_text(extra=["HOLD 0.140000 f3/D f0/CLK 0.1"]), "from f0/CLK"),
    (sta_text(extra=["HOLD 0.140000 f3/D f2/Q 0.1"]), "given twice"),
    (sta_text(extra=["HOLD 0.140000 f7/D f5/CLK 0.1"]), "from f5/CLK"),
    (sta_text().replace("0.002", "nan"), "not a number"),
    (sta_text().replace("0.002", "0.0x2"), "not a number"),
    (sta_text().replace("HOLD 0.140000 f4/D f3/CLK 0.004\n", ""), "no hold path into f4/D"),
    (sta_text(extra=["HOLD 0.150000 f1/D f0/CLK 0.1"]), "not understood"),
    (sta_text(extra=["PATHS 0.140000"]), "not understood"),
    ("", "ends before DONE"),
])
def test_read_sta_refuses_what_it_cannot_trust(text, message):
    with pytest.raises(BenchError, match=message):
        race.read_sta(text, {"0.140000": 140.0}, "here")


def test_read_sta_needs_every_slew_asked_for():
    with pytest.raises(BenchError, match="150.0 ps"):
        race.read_sta(sta_text(), {"0.140000": 140.0, "0.150000": 150.0}, "here")


# OpenSTA's slack against the Liberty's tables, by hand

def interpolate(index_1, index_2, values, x, y):
    """Bilinear within the table, and along the end segments beyond it, as OpenSTA does."""
    def segment(index, value):
        upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
        return upper - 1, upper

    i0, i1 = segment(index_1, x)
    j0, j1 = segment(index_2, y)
    tx = (x - index_1[i0]) / (index_1[i1] - index_1[i0])
    ty = (y - index_2[j0]) / (index_2[j1] - index_2[j0])
    low = values[i0][j0] + (values[i0][j1] - values[i0][j0]) * ty
    high = values[i1][j0] + (values[i1][j1] - values[i1][j0]) * ty
    return low + (high - low) * tx


def hand_slack(liberty, slew):
    """The hold slack in ps of one flop into the next at a CLK slew in ps: for D rising and falling, CLK-to-Q
    at the next D pin's capacitance of that edge less the hold at Q's transition, the lesser of the two."""
    cell = libread.cells(libread.read(liberty))[race.CELL]
    pins = libread.pins(cell)
    data, out = pins["D"], pins["Q"]
    clock = slew / 1000
    found = []
    for edge, capacitance in (("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
        load = float(data.get(capacitance))
        arc = next(timing for timing in libread.timings(out) if timing.get("timing_type") == "rising_edge")
        tables = {group.kind: libread.table(group) for group in arc.groups}
        delay = tables[f"cell_{edge}"]
        transition = tables[f"{edge}_transition"]
        arrival = interpolate(delay.index_1, delay.index_2, delay.values, clock, load)
        data_slew = interpolate(transition.index_1, transition.index_2, transition.values, clock, load)
        hold = next(timing for timing in libread.timings(data) if timing.get("timing_type") == "hold_rising")
        constraint = libread.table(next(group for group in hold.groups if group.kind == f"{edge}_constraint"))
        required = interpolate(constraint.index_1, constraint.index_2, constraint.values, data_slew, clock)
        found.append((arrival - required) * 1e3)
    return min(found)


@pytest.mark.parametrize("corner, slew", [("ff", 141.3), ("tt", 60.0)])
def test_openstas_slack_is_the_liberty_tables_by_hand(tmp_path, corner, slew):
    liberty = ROOT / "lib" / f"at_sc_{corner}.lib"
    slacks = race.sta(liberty, race.kit_liberty(corner), [slew], tmp_path)
    expected = hand_slack(liberty, slew)
    # a swapped edge or a hold taken at the CLK slew for D's moves the slack by far more than this
    for stage in range(1, race.STAGES):
        assert slacks[(slew, stage)] == pytest.approx(expected, abs=0.05)


def test_sta_without_the_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="no Liberty"):
        race.sta(tmp_path / "none.lib", race.kit_liberty("ff"), [140.0], tmp_path)


def test_sta_of_a_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((ROOT / "lib" / "at_sc_ff.lib").read_text()[:5000])
    with pytest.raises(BenchError, match="OpenSTA ended with status|Error"):
        race.sta(garbled, race.kit_liberty("ff"), [140.0], tmp_path / "sta")


def test_no_kit_liberty_for_a_corner_it_lacks():
    with pytest.raises(BenchError, match="sf"):
        race.kit_liberty("sf")


def test_a_header_of_another_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(BenchError, match="1.95"):
        race.prepare(CORNERS["ff"], NETLIST, EXTRACTED, tmp_path / "work", header)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        race.prepare(CORNERS["ff"], tmp_path / "none.spice", EXTRACTED, tmp_path / "work")


# a planted race: clkb held high, so every flop is open for all of CLK's high phase

def without_clock_inverter_nmos(text):
    """The cell with its clock inverter's NMOS taken out, so that the PMOS holds clkb at VDD."""
    ports, body = bench.subcircuit(text)
    numbers = bench.clock_inverter(body)
    body = [line for number, line in enumerate(body)
            if not (number in numbers and "nfet" in bench.device(line)[2])]
    return "\n".join([f".subckt {race.CELL} {' '.join(ports)}", *body, f".ends {race.CELL}", ""])


def open_register(stages, edges):
    """(stage, edge) of every wrong capture of a register of flops that are open while CLK is high, by hand: an
    open flop's V1 falls once its D is 1 in the high phase and is only precharged while CLK is low, so it ends
    the phase with the OR of its D over the phase. Stage k after edge e then holds the OR of data bits e - k to
    e, and its capture is wrong where that differs from what stage k - 1 held before the edge. Edges at which a
    stage's bits reach back before the first data bit are left out, since power-up sets them."""
    data = race.data_bits()
    wrong = []
    for stage in range(1, stages):
        for edge in range(race.LEAD, edges):
            if edge - stage < 1:
                continue
            took = int(any(data[edge - stage:edge + 1]))
            held = int(any(data[edge - stage:edge]))
            if took != held:
                wrong.append((stage, edge))
    return wrong


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted")
    netlist = folder / f"{race.CELL}.spice"
    netlist.write_text(without_clock_inverter_nmos(NETLIST.read_text()))
    patch = pytest.MonkeyPatch()
    patch.setattr(race, "STAGES", 4)
    patch.setattr(race, "BITS", (1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1))
    try:
        [found], _ = race.measure([race.Point("ff", race.RAMP, 100)], netlist, EXTRACTED,
                                  {"ff": ROOT / "lib" / "at_sc_ff.lib"}, folder / "work", 1)
        yield found, race.STAGES, race.edges()
    finally:
        patch.undo()


def test_a_planted_race_is_caught_where_openstas_check_passes(planted):
    found, stages, edges = planted
    expected = open_register(stages, edges)
    assert expected, "the planted pattern has no capture that an open flop takes wrongly"
    judged = [(stage, edge) for stage, edge in found.wrong if stage >= 1 and edge - stage >= 1]
    assert judged == expected
    # the first flop's D holds still while CLK is high, so it captures right
    assert not [edge for stage, edge in found.wrong if stage == 0]
    # the shipped Liberty knows nothing of the planted fault, so OpenSTA passes every one of them
    assert len(found.passed_wrong()) >= len(expected)


def test_the_clock_slew_as_run_is_the_ramps(planted):
    found, _, _ = planted
    # a straight ramp's 20-80% time; one measured 10-90% or 0-100% would be a third longer or more
    assert all(rise == pytest.approx(100.0, abs=0.5) for rise in found.rises)


# the committed report of make race

REPORT = ROOT / "reports" / "race_chain.txt"


@pytest.fixture(scope="module")
def report():
    return race.read_report(REPORT)


def test_the_report_is_of_this_netlist_and_liberty(report):
    assert race.digest(NETLIST) == report.netlist, f"{NETLIST} changed: run make race again"
    for corner in ("tt", "ss", "ff"):
        liberty = ROOT / "lib" / f"at_sc_{corner}.lib"
        assert race.digest(liberty) == report.liberties.get(corner), f"{liberty} changed: run make race again"


def test_no_wrong_capture_on_a_path_that_openSTA_passes(report):
    assert report.points > 0
    assert report.passed_wrong == 0


def sample_report(points=1):
    rows = "\n".join(f"ff ramp 160 0.0 160.0 160.0 0 -4.69 none 0" for _ in range(points))
    return "\n".join([race.HEADER, f"netlist x sha256 {'a' * 64}", f"liberty ff y sha256 {'b' * 64}", "", "[points]",
                      "corner clock slew load_ff clk_min_ps clk_max_ps outside slack_ps wrong passed", rows, "",
                      "[verdict]",
                      "points 1", "wrong captures 0", "wrong captures on a path that OpenSTA passes 0", ""])


def test_read_report_reads_a_whole_report(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text(sample_report())
    found = race.read_report(path)
    assert (found.netlist, found.liberties, found.points, found.passed_wrong) == ("a" * 64, {"ff": "b" * 64}, 1, 0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(race.HEADER, "race"), "first line"),
    (lambda text: text.replace("sha256 " + "a" * 64, "sha256 xyz"), "no 'netlist"),
    (lambda text: text.replace("liberty ff", "lib ff"), "no 'liberty"),
    (lambda text: text.replace("[verdict]", "[verdicts]"), "verdict"),
    (lambda text: text.replace("passes 0", "passes none"), "OpenSTA passes"),
    (lambda text: text.replace("points 1", "points 2"), r"\[points\]"),
])
def test_read_report_refuses_a_garbled_report(tmp_path, edit, message):
    path = tmp_path / "report.txt"
    path.write_text(edit(sample_report()))
    with pytest.raises(BenchError, match=message):
        race.read_report(path)


def test_read_report_without_a_report_fails(tmp_path):
    with pytest.raises(BenchError, match="make race"):
        race.read_report(tmp_path / "none.txt")
