"""Limits, parsing and figures of the kit comparison bench, and the committed report."""

import shutil

import pytest

from benches.kit_compare import bench

from .conftest import ROOT

NETLISTS = ROOT / "build" / "extracted"
REPORT = ROOT / "reports" / "kit_compare.txt"
PENDING = ROOT / "signoff" / "pending"
EINVP, MUX2I = bench.PAIRS

# conditions of the hand calculation
VDD = 1.8
LOAD = 10e-15
RAMP = 125e-12


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One run of the bench on the extracted netlists, shared by the tests below."""
    work = tmp_path_factory.mktemp("kit_compare")
    comparison = bench.measure(NETLISTS, work)
    return comparison, work


def figure(comparison, kind, cell, arc, side):
    row = next(row for row in comparison.rows if (row.kind, row.ours, row.arc) == (kind, cell, arc))
    return float(row.kit_figure if side == "kit" else row.ours_figure)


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


def test_cases_follow_the_logic():
    assert [(case.label(), case.start, case.levels) for case in bench.cases(EINVP)] == [
        ("A TE=1", 0, (1, 0, 1)),
        ("TE A=0", 0, (0, 1, None)),
        ("TE A=1", 0, (1, 0, None)),
    ]
    assert [case.label() for case in bench.cases(MUX2I)] == [
        "A0 A1=0 S=0", "A0 A1=1 S=0", "A1 A0=0 S=1", "A1 A0=1 S=1", "S A0=0 A1=1", "S A0=1 A1=0",
    ]


def settled_values(probes):
    values = {}
    for probe in probes:
        if probe.kind == "level":
            values[probe.name] = probe.case.levels[probe.index] * bench.VDD
        elif probe.kind == "charge":
            values[probe.name] = -20e-15
        else:
            values[probe.name] = 100e-12
    return values


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_side_state_in_either_order(larger_first):
    _, probes = bench.deck("cell", MUX2I.inputs + ("VGND", "VNB", "VPB", "VPWR", "Y"), MUX2I,
                           bench.cases(MUX2I), "models", "cell.spice")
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


def test_output_that_does_not_settle_fails():
    _, probes = bench.deck("cell", EINVP.inputs + ("VGND", "VNB", "VPB", "VPWR", "Z"), EINVP,
                           bench.cases(EINVP), "models", "cell.spice")
    values = settled_values(probes)
    values["c1_v1"] = 0.9
    with pytest.raises(bench.BenchError, match="output at 0.900 V before the second edge"):
        bench.cell_figures("cell", EINVP, probes, values, "test")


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
    with pytest.raises(bench.BenchError, match=message):
        bench.parse(code, log, ["c1_d0"], "run")
    assert bench.parse(0, GOOD, ["c1_d0"], "run") == {"c1_d0": 9.699574e-11}


def test_ngspice_failures_are_caught(tmp_path):
    failed = ("* failed measurement\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 1n\n"
              ".meas tran x find v(a) at=0.5n\n.meas tran y find v(b) at=0.5n\n.end\n")
    code, log = bench.simulate(tmp_path / "failed", failed)
    assert bench.parse(code, log, ["x"], "run") == {"x": 1.0}
    with pytest.raises(bench.BenchError, match=r"no result for measurement y \(.*failed!\)"):
        bench.parse(code, log, ["x", "y"], "run")

    missing = "* missing include\n.include nothere.spice\nv1 a 0 1\n.end\n"
    code, log = bench.simulate(tmp_path / "missing", missing)
    with pytest.raises(bench.BenchError, match="ngspice exited with code 1\nError: Could not find include file"):
        bench.parse(code, log, ["y"], "run")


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
    with pytest.raises(bench.BenchError, match="no combined models at .*/nokit/libs.tech"):
        bench.measure(NETLISTS, tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(bench.BenchError, match="PDK_ROOT is not set"):
        bench.measure(NETLISTS, tmp_path)


def test_garbled_report_fails(fresh, tmp_path):
    comparison, _ = fresh
    path = tmp_path / "kit_compare.txt"
    bench.write_report(comparison, path)
    assert bench.read_report(path) == comparison.rows

    text = path.read_text()
    row = next(line for line in text.splitlines() if line.startswith("at_einvp_1 / "))
    other = "above" if row.endswith("at or below") else "at or below"
    path.write_text(text.replace(row, row.rsplit("  ", 1)[0] + "  " + other))
    with pytest.raises(bench.BenchError, match="verdict does not follow"):
        bench.read_report(path)
    path.write_text(text.replace(row, row.replace(".", ",", 1)))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_report(path)
    with pytest.raises(bench.BenchError, match="no report"):
        bench.read_report(tmp_path / "missing.txt")


# one figure against a hand calculation

def hand_deck(ports, models, netlist):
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
        f"x1 {' '.join(nets[port] for port in ports)} {EINVP.kit}",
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
    _, models = bench.model_library()
    _, ports = bench.read_netlist(work / EINVP.kit, EINVP.kit, EINVP)
    code, log = bench.simulate(tmp_path, hand_deck(ports, models, work / EINVP.kit / f"{EINVP.kit}.spice"))
    values = bench.parse(code, log, ["sink_half", "sink_full", "c_fall", "c_rise"], tmp_path / "ngspice.log")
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


# the committed report

def test_committed_report_matches_a_fresh_run(fresh):
    """Delays within 0.5 ps and charges within 1% of the committed reports/kit_compare.txt."""
    comparison, _ = fresh
    committed = {(row.kind, row.ours, row.kit, row.arc): row for row in bench.read_report(REPORT)}
    current = {(row.kind, row.ours, row.kit, row.arc): row for row in comparison.rows}
    assert list(committed) == list(current), "the report's rows differ from a fresh run: run make compare"

    for key, row in current.items():
        old = committed[key]
        for side in ("kit_figure", "ours_figure"):
            new_value, old_value = float(getattr(row, side)), float(getattr(old, side))
            if row.kind == "delay":
                close = abs(new_value - old_value) <= 0.5
            else:
                close = abs(new_value - old_value) <= 0.01 * abs(old_value)
            assert close, f"{' '.join(key)}: {side} is {new_value} now, {old_value} in the report: run make compare"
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
