"""Limits, parsing and figures of the kit comparison bench, and the committed report."""

import collections
import re
import shutil

import pytest

from benches.kit_compare import bench
import simsetup

from .conftest import ROOT

NETLISTS = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "lib" / "at_mux4_2.spice"
REPORT = ROOT / "reports" / "kit_compare.txt"
PENDING = ROOT / "signoff" / "pending"
EINVP, MUX2I, MUX4 = bench.PAIRS

# conditions of the hand calculations
VDD = 1.8
LOAD = 10e-15
RAMP = 125e-12


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One run of the bench on the extracted netlists, shared by the tests below."""
    work = tmp_path_factory.mktemp("kit_compare")
    comparison = bench.measure(NETLISTS, work)
    return comparison, work


def figure(comparison, kind, cell, arc, side, mode=bench.IDEAL):
    row = next(row for row in comparison.rows if (row.kind, row.ours, row.arc) == (kind, cell, arc))
    kit_figure, ours_figure = row.figures[bench.MODES.index(mode)]
    return float(kit_figure if side == "kit" else ours_figure)


def ports(pair):
    return pair.inputs + bench.SUPPLIES + (pair.output,)


# limits

@pytest.mark.parametrize("kind, kit, ours, expected", [
    ("delay", 97.0, 97.0, "at or below"),
    ("delay", 97.0, 97.1, "above"),
    ("delay", 97.0, 97.04, "at or below"),
    ("delay", 97.0, 97.06, "above"),
    ("delay", 97.0, 96.9, "at or below"),
    ("charge", 22.32, 22.32, "at or below"),
    ("charge", 22.32, 22.33, "above"),
    ("charge", 22.32, 22.324, "at or below"),
    ("charge", 22.32, 22.31, "at or below"),
])
def test_verdict_at_the_limit(kind, kit, ours, expected):
    assert bench.verdict(bench.rounded(kit, kind), bench.rounded(ours, kind)) == expected


@pytest.mark.parametrize("ideal, driven, ideal_verdict, driven_verdict", [
    (97.06, 97.04, "above", "at or below"),
    (97.04, 97.06, "at or below", "above"),
    (80.0, 97.1, "at or below", "above"),
    (120.0, 97.0, "above", "at or below"),
])
def test_verdict_follows_the_driven_figure(ideal, driven, ideal_verdict, driven_verdict):
    row = bench.Row("delay", "ours", "kit", "A->Z fall",
                    (("97.0", bench.rounded(ideal, "delay")), ("97.0", bench.rounded(driven, "delay"))))
    assert (row.verdict_in(bench.IDEAL), row.verdict) == (ideal_verdict, driven_verdict)
    assert row.verdict_in(bench.DRIVEN) == row.verdict


def test_cases_follow_the_logic():
    assert [(case.label(), case.start, case.levels) for case in bench.cases(EINVP)] == [
        ("A TE=1", 0, (1, 0, 1)),
        ("TE A=0", 0, (0, 1, None)),
        ("TE A=1", 0, (1, 0, None)),
        ("TE A=0 pulled", 1, (1, None, 1)),
        ("TE A=1 pulled", 1, (0, None, 0)),
    ]
    assert [case.label() for case in bench.cases(MUX2I)] == [
        "A0 A1=0 S=0", "A0 A1=1 S=0", "A1 A0=0 S=1", "A1 A0=1 S=1", "S A0=0 A1=1", "S A0=1 A1=0",
    ]

    found = collections.Counter(case.pin for case in bench.cases(MUX4))
    assert found == {"A0": 8, "A1": 8, "A2": 8, "A3": 8, "S0": 16, "S1": 16}
    for case in bench.cases(MUX4):
        sides = dict(case.sides)
        assert case.levels == tuple(MUX4.logic(**sides, **{case.pin: level})
                                    for level in (case.start, 1 - case.start, case.start))
        if case.pin in ("A0", "A1", "A2", "A3"):
            assert 2 * sides["S1"] + sides["S0"] == int(case.pin[1])


def test_disable_arcs_are_named_by_the_level_left():
    names = [bench.arc_name(EINVP, case.pin, case.output_edge(index))
             for case in bench.cases(EINVP) for index in (0, 1) if case.output_edge(index)]
    assert names == ["A->Z fall", "A->Z rise", "TE->Z rise", "TE->Z fall", "TE->Z 1z", "TE->Z 0z"]


def test_runs_hold_whole_inputs():
    for pair, sizes in ((EINVP, [5]), (MUX2I, [6]), (MUX4, [16, 16, 16, 16])):
        groups = bench.batches(pair)
        assert [len(group) for group in groups] == sizes
        assert sum(groups, []) == bench.cases(pair)
        pins = [{case.pin for case in group} for group in groups]
        assert all(not set.intersection(first, second) for first, second in zip(pins, pins[1:]))


def test_cells_option_picks_pairs():
    assert bench.select(None) == bench.PAIRS
    assert bench.select(["at_mux4_2"]) == (MUX4,)
    assert bench.select(["at_mux4_2", "at_einvp_1"]) == (EINVP, MUX4)
    with pytest.raises(bench.BenchError, match="no pair for at_mux2_1: the pairs are at_einvp_1 at_mux2i_1 at_mux4_2"):
        bench.select(["at_mux2_1"])


def settled_values(probes, charge=-20e-15):
    values = {}
    for probe in probes:
        if probe.kind == "level":
            values[probe.name] = probe.case.expected(probe.index)[0]
        elif probe.kind == "charge":
            values[probe.name] = charge
        else:
            values[probe.name] = 100e-12
    return values


DRIVER = ("driver.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "X"))


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_side_state_in_either_order(larger_first):
    _, probes = bench.deck("cell", ports(MUX2I), MUX2I, bench.cases(MUX2I), "models", "cell.spice")
    values = settled_values(probes)

    # A0->Y rise comes from two side states with the same input edge, S->Y rise
    # from two with opposite input edges (c5 S falling, c6 S rising)
    first, second = (300e-12, 200e-12) if larger_first else (200e-12, 300e-12)
    values.update(c1_d1=first, c2_d1=second, c5_d1=first, c6_d0=second)
    figures = bench.cell_figures("cell", MUX2I, probes, values, "test")
    assert figures["delay"]["A0->Y rise"] == pytest.approx(300)
    assert figures["delay"]["S->Y rise"] == pytest.approx(300)
    assert figures["charge"]["S"] == pytest.approx(40)

    assert bench.worst([("x", 1.0), ("x", 2.0)]) == bench.worst([("x", 2.0), ("x", 1.0)]) == {"x": 2.0}


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_side_state_of_mux4_driven(larger_first):
    _, probes = bench.deck("cell", ports(MUX4), MUX4, bench.cases(MUX4), "models", "cell.spice", DRIVER)
    values = settled_values(probes, charge=-15e-15)
    for probe in probes:
        if probe.kind == "charge" and probe.name.endswith("_qd"):
            values[probe.name] = -5e-15

    # A2->X rise from the first and last of its eight side states, and S0->X
    # rise from one case with S0 rising and one with S0 falling
    delays = [probe for probe in probes if probe.kind == "delay"]
    a2 = [probe for probe in delays if probe.case.pin == "A2" and probe.case.output_edge(probe.index) == "rise"]
    s0 = [probe for probe in delays if probe.case.pin == "S0" and probe.case.output_edge(probe.index) == "rise"]
    s0 = [next(probe for probe in s0 if probe.case.input_edge(probe.index) == edge) for edge in ("rise", "fall")]
    assert len(a2) == 8 and a2[0].case.sides != a2[-1].case.sides
    first, second = (300e-12, 200e-12) if larger_first else (200e-12, 300e-12)
    values.update({a2[0].name: first, a2[-1].name: second, s0[0].name: first, s0[1].name: second})

    figures = bench.cell_figures("cell", MUX4, probes, values, "test")
    assert figures["delay"]["A2->X rise"] == pytest.approx(300)
    assert figures["delay"]["S0->X rise"] == pytest.approx(300)
    assert figures["delay"]["A2->X fall"] == pytest.approx(100)

    # every case gives the cell's charge and its driver's
    assert figures["charge"]["A2"] == pytest.approx(8 * 20)
    assert figures["charge"]["S0"] == pytest.approx(16 * 20)


def test_driven_deck_puts_one_buffer_on_the_switching_pin():
    text, probes = bench.deck("cell", ports(EINVP), EINVP, bench.cases(EINVP), "models", "cell.spice", DRIVER)
    assert ".include driver.spice" in text.splitlines()
    assert "xc1_driver c1_ramp 0 0 c1_drive c1_drive c1_a sky130_fd_sc_hd__buf_1" in text.splitlines()
    assert "vc1_a c1_ramp 0 pwl(" in text
    assert "vc1_te c1_te 0 1.8" in text.splitlines()
    assert text.count("_driver ") == len(bench.cases(EINVP))
    assert [probe.name for probe in probes if probe.kind == "charge"] == [
        "c1_q", "c1_qd", "c2_q", "c2_qd", "c3_q", "c3_qd"]

    # a disable case has its pull resistor and no charge
    assert "rc4_pull c4_z 0 100000" in text.splitlines()
    assert "rc5_pull c5_z c5_vpwr 100000" in text.splitlines()

    ideal, _ = bench.deck("cell", ports(EINVP), EINVP, bench.cases(EINVP), "models", "cell.spice")
    assert "_driver" not in ideal and "vc1_a c1_a 0 pwl(" in ideal


@pytest.mark.parametrize("probe, value, message", [
    ("c1_v1", 0.9, "A TE=1: output at 0.900 V before the second edge"),
    ("c4_v0", 1.619, "TE A=0 pulled: output at 1.619 V before the first edge"),
    ("c4_v1", 0.901, "TE A=0 pulled: output at 0.901 V before the second edge"),
    ("c5_v1", 0.899, "TE A=1 pulled: output at 0.899 V before the second edge, expected 1.8 V"),
    ("c5_v2", 0.181, "TE A=1 pulled: output at 0.181 V at the end"),
])
def test_output_that_does_not_settle_fails(probe, value, message):
    _, probes = bench.deck("cell", ports(EINVP), EINVP, bench.cases(EINVP), "models", "cell.spice")
    values = settled_values(probes)
    near = {"c1_v1": 0.179, "c4_v0": 1.621, "c4_v1": 0.899, "c5_v1": 0.901, "c5_v2": 0.179}
    bench.cell_figures("cell", EINVP, probes, dict(values, **{probe: near[probe]}), "test")

    values[probe] = value
    with pytest.raises(bench.BenchError, match=message):
        bench.cell_figures("cell", EINVP, probes, values, "test")


def disable_deck(level, move):
    """TE falls at 1 ns, and Z, held 0.15 V off its rail, moves by move (V) away from it from 1.2 to 2.2 ns."""
    held = 1.65 if level == 1 else 0.15
    lines, statement = bench.disable_probe("c1_d0", "c1", "v(te)", "fall", "v(z)", level, 0.9e-9)
    return "\n".join([
        "* kit_compare: disable threshold",
        "vte te 0 pwl(0 1.8 1n 1.8 1.125n 0)",
        f"vz z 0 pwl(0 {held} 1.2n {held} 2.2n {held + (move if level == 0 else -move):g})",
        *lines,
        ".tran 1p 3n 0 5p",
        statement,
        ".end",
        "",
    ])


@pytest.mark.parametrize("level", [0, 1])
def test_disable_threshold_just_past_and_just_short(level, tmp_path):
    move = bench.MOVED * VDD
    code, log = simsetup.simulate(tmp_path / "past", disable_deck(level, move + 0.001))
    delay = simsetup.parse(code, log, ["c1_d0"], "past")["c1_d0"]
    crossing = 1.2e-9 + 1e-9 * move / (move + 0.001)
    assert delay == pytest.approx(crossing - 1.0625e-9, abs=1e-12)

    # the threshold is taken from the held level, 0.15 V off the rail, so a
    # rail-based one would already have been crossed here
    code, log = simsetup.simulate(tmp_path / "short", disable_deck(level, move - 0.001))
    with pytest.raises(simsetup.SimulationError, match="no result for measurement c1_d0"):
        simsetup.parse(code, log, ["c1_d0"], "short")


# parsing

GOOD = "c1_d0               =  9.699574e-11 targ=  1.159436e-09 trig=  1.062500e-09\n"


@pytest.mark.parametrize("code, log, message", [
    (0, "", "no result for measurement c1_d0"),
    (0, "Error: measure  c1_d0  trig(TARG) : out of interval\n"
        " .meas tran c1_d0 trig v(c1_a) val=0.9 rise=1 targ v(c1_z) val=0.9 fall=1 failed!\n",
     r"no result for measurement c1_d0 \(Error: measure"),
    (0, "c1_d0 = failed\n", "measurement c1_d0 failed"),
    (0, "c1_d0 = 9.69e-11.2\n", "not a number: '9.69e-11.2'"),
    (0, "c1_d0 = nan\n", "not a number: 'nan'"),
    (0, "c1_d0 =\n", "not a number: ''"),
    (0, GOOD + GOOD, "2 results for measurement c1_d0"),
    (1, GOOD + "ERROR: fatal error in ngspice, exit(1)\n", "ngspice exited with code 1"),
])
def test_bad_ngspice_output_fails(code, log, message):
    with pytest.raises(simsetup.SimulationError, match=message):
        simsetup.parse(code, log, ["c1_d0"], "run")
    assert simsetup.parse(0, GOOD, ["c1_d0"], "run") == {"c1_d0": 9.699574e-11}


def test_ngspice_failures_are_caught(tmp_path):
    failed = ("* failed measurement\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 1n\n"
              ".meas tran x find v(a) at=0.5n\n.meas tran y find v(b) at=0.5n\n.end\n")
    code, log = simsetup.simulate(tmp_path / "failed", failed)
    assert simsetup.parse(code, log, ["x"], "run") == {"x": 1.0}
    with pytest.raises(simsetup.SimulationError, match=r"no result for measurement y \(.*failed!\)"):
        simsetup.parse(code, log, ["x", "y"], "run")

    missing = "* missing include\n.include nothere.spice\nv1 a 0 1\n.end\n"
    code, log = simsetup.simulate(tmp_path / "missing", missing)
    with pytest.raises(simsetup.SimulationError, match="ngspice exited with code 1\nError: Could not find include file"):
        simsetup.parse(code, log, ["y"], "run")


@pytest.mark.parametrize("damage, message", [
    ("remove", "no netlist .*at_mux2i_1.spice: run 'signoff extract"),
    ("rename", r"no '.subckt at_mux2i_1' line"),
    ("port", "ports .*SEL.* are not A0 A1 S VGND VNB VPB VPWR Y"),
])
def test_bad_netlist_fails_and_keeps_the_report(damage, message, tmp_path, capsys):
    netlists = tmp_path / "extracted"
    shutil.copytree(NETLISTS, netlists)
    path = netlists / "at_mux2i_1.spice"
    if damage == "remove":
        path.unlink()
    elif damage == "rename":
        path.write_text(path.read_text().replace(".subckt at_mux2i_1", ".subckt other"))
    else:
        lines = path.read_text().splitlines(keepends=True)
        number = next(n for n, line in enumerate(lines) if line.startswith(".subckt"))
        lines[number] = lines[number].replace(" S ", " SEL ")
        path.write_text("".join(lines))
    out = tmp_path / "kit_compare.txt"
    out.write_text("earlier report\n")

    code = bench.main(["--netlists", str(netlists), "--work", str(tmp_path / "work"), "--out", str(out)])
    assert code == 1
    assert capsys.readouterr().err.startswith("kit_compare: ")
    with pytest.raises(bench.BenchError, match=message):
        bench.measure(netlists, tmp_path / "work")
    assert out.read_text() == "earlier report\n"
    assert not (tmp_path / "work").exists()


def test_wrong_kit_name_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(simsetup.SimulationError, match="no combined models at .*/nokit/libs.tech"):
        bench.measure(NETLISTS, tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(simsetup.SimulationError, match="PDK_ROOT is not set"):
        bench.measure(NETLISTS, tmp_path)


@pytest.mark.parametrize("name, value, message", [
    ("DRIVER_LIBRARY", "nolibrary", "no kit netlist .*/nolibrary/spice/nolibrary.spice"),
    ("DRIVER", "sky130_fd_sc_hd__nocell_1", "no '.subckt sky130_fd_sc_hd__nocell_1'"),
])
def test_missing_driver_fails(name, value, message, monkeypatch, tmp_path):
    monkeypatch.setattr(bench, name, value)
    with pytest.raises(bench.BenchError, match=message):
        bench.measure(NETLISTS, tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_driver_is_the_kit_buf_1():
    text, order = bench.read_driver()
    assert order == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    lines = text.splitlines()
    assert lines[1] == ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X" and lines[-1] == ".ends"
    assert sum(line.startswith("X") for line in lines) == 4


def replay(work, folder):
    """The runs of a bench run planned again in folder, each given the log of its twin in work."""
    _, models = simsetup.model_library()
    sources = {cell: (pair, *bench.read_netlist(work / cell / f"{bench.IDEAL}1", cell, pair))
               for pair in bench.PAIRS for cell in (pair.kit, pair.ours)}
    runs = bench.plan(sources, bench.read_driver(), folder, models)
    logs = {run.folder: (work / run.folder.relative_to(folder) / "ngspice.log").read_text() for run in runs}
    return runs, logs


@pytest.mark.parametrize("run, damage, message", [
    ("at_mux4_2/driven1", "drop c1_qd", "driven1/ngspice.log: no result for measurement c1_qd"),
    ("sky130_fd_sc_hd__mux4_2/driven4", "drop c16_d1", "no result for measurement c16_d1"),
    ("at_einvp_1/driven1", "garble c4_d0", "measurement c4_d0 is not a number: '2.6e-10.5'"),
    ("at_einvp_1/ideal1", "fail c5_d0", "measurement c5_d0 failed"),
    ("at_mux2i_1/ideal1", "empty", "ideal1/ngspice.log: no result for measurement c1_d0"),
    ("at_mux2i_1/ideal1", "truncate", "no result for measurement"),
    ("sky130_fd_sc_hd__einvp_1/ideal1", "exit", "ngspice exited with code 1"),
])
def test_missing_or_garbled_ngspice_output_fails(fresh, run, damage, message, tmp_path):
    comparison, work = fresh
    runs, logs = replay(work, tmp_path)
    results = {folder: (0, log) for folder, log in logs.items()}
    assert bench.compare(bench.PAIRS, bench.collect(runs, results)) == comparison.rows

    folder, log = tmp_path / run, logs[tmp_path / run]
    action, _, name = damage.partition(" ")
    if action == "drop":
        log = re.sub(rf"^{name} .*\n", "", log, flags=re.MULTILINE)
    elif action == "garble":
        log = re.sub(rf"^({name} += +)\S+", r"\g<1>2.6e-10.5", log, flags=re.MULTILINE)
    elif action == "fail":
        log = re.sub(rf"^({name} += +)\S+.*$", r"\g<1>failed", log, flags=re.MULTILINE)
    elif action == "empty":
        log = ""
    elif action == "truncate":
        log = log[:log.index("Measurements for Transient Analysis")]
    results[folder] = (1 if action == "exit" else 0, log)
    with pytest.raises(simsetup.SimulationError, match=message):
        bench.collect(runs, results)


def test_schematic_netlist_works_as_ours(tmp_path):
    """A plain .subckt with the same ports and no parasitics, as the sweeps of at_mux4_2 use."""
    text, order = bench.read_netlist(SCHEMATIC.parent, MUX4.ours, MUX4)
    assert not re.search(r"^C", text, re.MULTILINE)
    driver, driver_ports = bench.read_driver()
    (tmp_path / f"{MUX4.ours}.spice").write_text(text)
    (tmp_path / f"{bench.DRIVER}.spice").write_text(driver)
    _, models = simsetup.model_library()

    case = next(case for case in bench.cases(MUX4) if case.pin == "S1")
    deck_text, probes = bench.deck(MUX4.ours, order, MUX4, [case], models, f"{MUX4.ours}.spice",
                                   (f"{bench.DRIVER}.spice", driver_ports))
    code, log = simsetup.simulate(tmp_path, deck_text)
    values = simsetup.parse(code, log, [probe.name for probe in probes], tmp_path)
    figures = bench.cell_figures(MUX4.ours, MUX4, probes, values, tmp_path)
    assert list(figures["delay"]) == ["S1->X rise", "S1->X fall"]
    assert all(50 < delay < 1000 for delay in figures["delay"].values())
    assert 10 < figures["charge"]["S1"] < 200


def test_garbled_report_fails(fresh, tmp_path):
    comparison, _ = fresh
    path = tmp_path / "kit_compare.txt"
    bench.write_report(comparison, path)
    assert bench.read_report(path) == comparison.rows

    text = path.read_text()
    assert "The ideal ramp is applied to the input pin itself." in text
    assert "Driven by buf_1, the same ramp goes into A of a sky130_fd_sc_hd__buf_1 whose X drives" in text
    assert "100 kOhm" in text and "0.18 V (10% of VDD)" in text

    row = next(line for line in text.splitlines() if line.startswith("at_einvp_1 / "))
    other = "above" if row.endswith("at or below") else "at or below"
    start, end = bench.ROW.fullmatch(row).span("ideal_ratio")
    for damaged, message in [
        (row.rsplit("  ", 1)[0] + "  " + other, "verdict does not follow"),
        (row[:start] + f"{float(row[start:end]) + 0.001:.3f}" + row[end:], "ratio .* does not follow"),
        (row.replace(".", ",", 1), "cannot read"),
    ]:
        path.write_text(text.replace(row, damaged))
        with pytest.raises(bench.BenchError, match=message):
            bench.read_report(path)

    path.write_text(text.replace(bench.GROUPS + "\n", "", 1))
    with pytest.raises(bench.BenchError, match="no line of modes"):
        bench.read_report(path)
    path.write_text(text.replace("Driven by buf_1, ", "Driven by buf_1,  "))
    with pytest.raises(bench.BenchError, match="the last line is not"):
        bench.read_report(path)
    with pytest.raises(bench.BenchError, match="no report"):
        bench.read_report(tmp_path / "missing.txt")


# figures against hand calculations

def hand_deck(order, models, netlist):
    nets = {"A": "a", "TE": "te", "Z": "z", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    return "\n".join([
        "* kit einvp_1: pull-down current and output capacitance",
        f".lib {models} tt",
        f".include {netlist}",
        ".temp 25",
        "vpwr vpwr 0 1.8",
        "va a 0 1.8",
        "vte te 0 1.8",
        "vz z 0 dc 0.9 ac 1",
        f"x1 {' '.join(nets[port] for port in order)} {EINVP.kit}",
        ".control",
        "dc vz 0.9 1.8 0.9",
        "let sink_half = -i(vz)[0]",
        "let sink_full = -i(vz)[1]",
        "print sink_half",
        "print sink_full",
        "ac lin 1 1meg 1meg",
        "let c_fall = -imag(i(vz)) / (2 * pi * 1e6)",
        "print c_fall",
        "alter va dc 0",
        "ac lin 1 1meg 1meg",
        "let c_rise = -imag(i(vz)) / (2 * pi * 1e6)",
        "print c_rise",
        ".endc",
        ".end",
        "",
    ])


def test_kit_einvp_against_hand_calculation(fresh, tmp_path):
    """The kit einvp_1's A->Z fall delay and A supply charge against first-order estimates.

    A small ngspice run of the kit's extracted cell, held with A = 1 and TE = 1,
    gives the current it sinks from Z at VDD and at VDD/2 (a DC sweep of a
    source on Z), and C_out, the small-signal capacitance at Z at VDD/2 from the
    imaginary part of that source's current at 1 MHz (with A = 1 for the fall
    and A = 0 for the rise).

    Delay: a step input would give t_step = (C_load + C_out) * (VDD/2) / I_avg,
    with I_avg the mean of the two currents. The 125 ps ramp lies between a
    step at the input's 50% point and one at its 100% point, so the bench's
    figure must lie from t_step to t_step + 62.5 ps. The figure sits near the
    middle of that window, so twice or half of it falls outside, and so does
    the kit's A->Z rise in place of the fall. The test checks all three.

    Charge: the A row is one cycle of A with TE = 1, in which Z rises once and
    only short-circuit current flows from VPWR while it falls, so it must be
    close to (C_load + C_out) * VDD. Short-circuit charge and the gate-drain
    charge of A add to it, and the part of C_out to VPWR and VPB draws no net
    charge, each a few percent, so we allow 0.8 to 1.25 times the estimate,
    outside of which twice or half the figure falls.
    """
    comparison, work = fresh
    _, models = simsetup.model_library()
    folder = work / EINVP.kit / f"{bench.IDEAL}1"
    _, order = bench.read_netlist(folder, EINVP.kit, EINVP)
    code, log = simsetup.simulate(tmp_path, hand_deck(order, models, folder / f"{EINVP.kit}.spice"))
    values = simsetup.parse(code, log, ["sink_half", "sink_full", "c_fall", "c_rise"], tmp_path / "ngspice.log")
    assert values["sink_half"] > 0 and values["sink_full"] > 0
    assert 0.5e-15 < values["c_fall"] < 5e-15 and 0.5e-15 < values["c_rise"] < 5e-15

    current = (values["sink_half"] + values["sink_full"]) / 2
    step = (LOAD + values["c_fall"]) * (VDD / 2) / current * 1e12
    low, high = step, step + RAMP / 2 * 1e12
    fall = figure(comparison, "delay", EINVP.ours, "A->Z fall", "kit")
    rise = figure(comparison, "delay", EINVP.ours, "A->Z rise", "kit")
    assert low <= fall <= high, f"A->Z fall {fall} ps, estimate {low:.1f} to {high:.1f} ps"
    for wrong in (2 * fall, fall / 2, rise):
        assert not low <= wrong <= high

    estimate = (LOAD + values["c_rise"]) * VDD * 1e15
    charge = figure(comparison, "charge", EINVP.ours, "A", "kit")
    assert 0.8 <= charge / estimate <= 1.25, f"A charge {charge} fC, estimate {estimate:.2f} fC"
    for wrong in (2 * charge, charge / 2):
        assert not 0.8 <= wrong / estimate <= 1.25


RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
SIDES = {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}


def subcircuit(text, cell):
    """Body lines of the cell's .subckt and its MOSFETs as (drain, gate, source, kind)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.lower().startswith(".subckt ") and line.split()[1] == cell)
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    devices = []
    for words in (line.split() for line in body):
        kind = re.search(r"([np])fet", words[5]) if len(words) > 5 and words[0][0] in "XxMm" else None
        if kind:
            devices.append((words[1], words[2], words[3], kind.group(1)))
    return body, devices


def levels(devices, inputs):
    """Static level of every net that the inputs set, passed on through the devices that conduct."""
    found = dict(RAILS, **inputs)
    changed = True
    while changed:
        changed = False
        for drain, gate, source, kind in devices:
            if found.get(gate) != (1 if kind == "n" else 0):
                continue
            for near, far in ((drain, source), (source, drain)):
                if near in found and far not in found:
                    found[far] = found[near]
                    changed = True
    return found


def stages(devices, pin, output):
    """The stages from pin to output as (nets, parent of each net), nets in order from the stage's start.

    A stage starts at the pin or at a driver's output and holds every net joined
    to it through pass devices whose gates stay on. The next stage starts where
    the devices gated by this one connect a rail to a moving net.
    """
    low, high = (levels(devices, dict(SIDES, **{pin: level})) for level in (0, 1))
    moving = {net for net in low if net in high and low[net] != high[net]}
    links = collections.defaultdict(list)
    for drain, gate, source, kind in devices:
        if drain in moving and source in moving and gate not in moving and low.get(gate) == (1 if kind == "n" else 0):
            links[drain].append(source)
            links[source].append(drain)

    path, start, done = [], pin, set()
    while True:
        order, parent = [start], {start: None}
        for net in order:
            for other in links[net]:
                if other not in parent:
                    parent[other] = net
                    order.append(other)
        path.append((order, parent))
        if output in order:
            return path
        done.update(order)
        starts = {far for drain, gate, source, kind in devices if gate in order
                  for near, far in ((drain, source), (source, drain))
                  if near in RAILS and far in moving and far not in done}
        assert len(starts) == 1, f"no single stage after {order}: {sorted(starts)}"
        start = starts.pop()


def behind(order, parent, net):
    """net and every net that it feeds through pass devices."""
    found = [net]
    for other in order:
        if parent[other] in found:
            found.append(other)
    return found


def estimate_deck(body, path, models, edge):
    """Capacitances (.ac) and currents (.op) of every stage for one edge of the pin, with its nets forced."""
    nets = [net for order, _ in path for net in order]
    stage = {net: number for number, (order, _) in enumerate(path) for net in order}
    rising = edge == "rise"
    final = {net: VDD if (stage[net] % 2 == 0) == rising else 0.0 for net in nets}
    lines = ["* kit_compare: hand estimate of a path's stages", f".lib {models} tt", ".temp 25", *body,
             "vrail_vgnd VGND 0 0", "vrail_vnb VNB 0 0", f"vrail_vpwr VPWR 0 {VDD}", f"vrail_vpb VPB 0 {VDD}"]
    lines += [f"vside_{name} {name} 0 {level * VDD:g}" for name, level in SIDES.items()]
    lines += [f"vforce_{net} {net} 0 dc 0 ac 0" for net in nets]
    control, vectors = [], {}

    def force(number, moved, level):
        # earlier stages have switched and later ones not yet
        for net in nets:
            volts = level if net in moved else final[net] if stage[net] <= number else VDD - final[net]
            control.append(f"alter vforce_{net} dc = {volts:g}")

    def keep(expression, key):
        name = f"v{len(vectors) + 1}"
        control.extend([f"let {name} = {expression}", f"print {name}"])
        vectors[name] = key

    for number, (order, parent) in enumerate(path):
        for net in order:
            force(number, order, VDD / 2)
            control += [f"alter @vforce_{other}[acmag] = {int(other == net)}" for other in nets]
            control.append("ac lin 1 1meg 1meg")
            for other in nets:
                keep(f"imag(i(vforce_{other})) / (2 * pi * 1e6)", ("c", net, other))
        for net in order[1:] if number == 0 else order:
            fed = behind(order, parent, net)
            for point, level in (("start", VDD - final[net]), ("half", VDD / 2)):
                force(number, fed, level)
                control.append("op")
                keep("abs(" + " + ".join(f"i(vforce_{other})" for other in fed) + ")", ("i", net, point))
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), vectors


def elmore(path, values, vectors, output, load):
    """Delay estimate of path in s, and the capacitance of each of its nets in F."""
    got = {key: values[name] for name, key in vectors.items()}
    stage = {net: number for number, (order, _) in enumerate(path) for net in order}

    # coupling to a net of the same stage moves with it, to a neighbouring stage against it
    capacitance = {}
    for net in stage:
        capacitance[net] = -got["c", net, net] + sum(
            ({0: -1, 1: 1}.get(abs(stage[other] - stage[net]), 0)) * got["c", net, other]
            for other in stage if other != net)
    capacitance[output] += load

    delay = 0.0
    for number, (order, parent) in enumerate(path):
        for net in order[1:] if number == 0 else order:
            resistance = (VDD / got["i", net, "start"] + VDD / 2 / got["i", net, "half"]) / 2
            delay += resistance * sum(capacitance[other] for other in behind(order, parent, net))
    return delay, capacitance


def test_mux4_driven_a0_against_hand_calculation(fresh, tmp_path):
    """at_mux4_2's A0->X rise, driven by buf_1, against an Elmore sum over the stages of its netlist.

    The stages are found from the netlist with S0 = S1 = 0 (see stages). Every
    driver and every pass device charges the capacitance behind it through its
    equivalent resistance, the mean of V/I at the start of the swing (VDD
    across it) and at mid swing (VDD/2), from .op points with the stage's nets
    forced. Each net's capacitance comes from a 1 MHz .ac with its stage at
    VDD/2. The delay runs from the pin, so the pin's own stage counts only its
    pass devices. We leave out the 0.69 of a step response, because every
    stage's input is itself a ramp of about twice its time constant, which adds
    about as much again. The figure was 1.27 times the estimate on the first
    at_mux4_2, whose transmission gates sat on A0, and 0.94 on the redrawn one
    with inverted inputs (0.89 on a schematic with 0.42 um input inverters), so
    twice or half the figure falls outside 0.67 to 1.5.
    """
    comparison, work = fresh
    body, devices = subcircuit((work / MUX4.ours / "driven1" / f"{MUX4.ours}.spice").read_text(), MUX4.ours)
    path = stages(devices, "A0", MUX4.output)
    assert len(path) >= 2 and path[0][0][0] == "A0" and MUX4.output in path[-1][0]

    _, models = simsetup.model_library()
    text, vectors = estimate_deck(body, path, models, "rise")
    code, log = simsetup.simulate(tmp_path, text)
    values = simsetup.parse(code, log, list(vectors), tmp_path / "ngspice.log")
    delay, capacitance = elmore(path, values, vectors, MUX4.output, LOAD)
    assert all(0.5e-15 < value < 30e-15 for value in capacitance.values()), capacitance

    estimate = delay * 1e12
    rise = figure(comparison, "delay", MUX4.ours, "A0->X rise", "ours", bench.DRIVEN)
    assert 0.67 <= rise / estimate <= 1.5, f"A0->X rise {rise} ps, estimate {estimate:.1f} ps"
    for wrong in (2 * rise, rise / 2):
        assert not 0.67 <= wrong / estimate <= 1.5


# the committed report

def test_committed_report_matches_a_fresh_run(fresh):
    """Delays within 0.5 ps and charges within 1% of the committed reports/kit_compare.txt."""
    comparison, _ = fresh
    committed = {(row.kind, row.ours, row.kit, row.arc): row for row in bench.read_report(REPORT)}
    current = {(row.kind, row.ours, row.kit, row.arc): row for row in comparison.rows}
    assert list(committed) == list(current), "the report's rows differ from a fresh run: run make compare"

    for key, row in current.items():
        old = committed[key]
        for mode, new_pair, old_pair in zip(bench.MODES, row.figures, old.figures):
            for side, new_text, old_text in zip(("kit", "ours"), new_pair, old_pair):
                new_value, old_value = float(new_text), float(old_text)
                if row.kind == "delay":
                    close = abs(new_value - old_value) <= 0.5
                else:
                    close = abs(new_value - old_value) <= 0.01 * abs(old_value)
                assert close, (f"{' '.join(key)}: {mode} {side} is {new_value} now, {old_value} in the report: "
                               "run make compare")
        assert row.verdict == old.verdict, f"{' '.join(key)}: the verdict is {row.verdict} now: run make compare"


def pending_keys():
    keys = []
    for line in PENDING.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(bench.PENDING_PREFIX):
            keys.append(words[0])
    return keys


def test_pending_rows_follow_the_report():
    rows = bench.read_report(REPORT)
    needed = {bench.pending_key(row) for row in rows if row.verdict == "above"}
    pending = pending_keys()
    missing = sorted(needed - set(pending))
    stale = sorted(set(pending) - needed)
    assert not missing, f"above the kit but not in signoff/pending: {missing}"
    assert not stale, f"in signoff/pending but not above the kit: {stale}"
    assert len(pending) == len(set(pending)), "a compare row stands twice in signoff/pending"
