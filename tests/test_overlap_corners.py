"""The committed corner sweep of at_dfxtp_ov_1 (reports/overlap_corners.txt) against the extracted netlist: the
bench again at the worst point of each of the three bounds, and the sweep's new kinds of figure (TOV and TCL behind
clkbuf_8, V1's least level) against a second simulation."""

import pytest

from simsetup import parse, simulate
from benches.overlap import bench, corners

from .conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "at_dfxtp_ov_1.spice"
BUFFER = ROOT / "build" / "extracted" / f"{bench.BUFFER}.spice"
REPORT = ROOT / "reports" / "overlap_corners.txt"
# ngspice runs the same decks, so a figure comes back within the report's rounding
SAME = 0.01  # ps


@pytest.fixture(scope="module")
def report():
    return corners.read_report(REPORT)


def test_the_report_is_of_this_netlist(report):
    assert corners.digest(NETLIST) == report.sha, (
        f"{NETLIST} is not the netlist that {REPORT} swept: a changed flop needs 'make overlap-corners' again")


@pytest.mark.xfail(strict=True, reason="every bit of the chain is captured at every point, but the capture margin "
                                       "is at or below zero at 5 points and the race margin at 3 "
                                       "(attest-rows:miss:overlap_corners)")
def test_every_point_holds(report):
    failing = [point.name for point, figures in report.points.items() if not corners.holds(figures)]
    assert not failing and report.holds, failing


@pytest.fixture(scope="module")
def worst_points(report, tmp_path_factory):
    """The bench and the chain again at each bound's worst point, all on one thread each."""
    if corners.digest(NETLIST) != report.sha:
        pytest.fail(f"{NETLIST} is not the netlist that {REPORT} swept")
    points = list(dict.fromkeys(point for point, _ in report.worst.values()))
    found, _ = corners.sweep(points, NETLIST, BUFFER, tmp_path_factory.mktemp("corners"), len(points))
    return found


@pytest.mark.parametrize("bound", corners.BOUNDS)
def test_worst_point_of_each_bound_is_the_reports(report, worst_points, bound):
    point, margin = report.worst[bound]
    figures = worst_points[point]
    assert figures.margin(bound) == pytest.approx(margin, abs=SAME), point.name
    assert not figures.failures, f"{point.name}: {corners.chain_text(figures.failures)}"
    assert all(abs(getattr(figures, name) - getattr(report.points[point], name))
               <= 0.5 * 10 ** -corners.PLACES.get(name, 2) + 1e-9 for name in corners.FIELDS), point.name


MISSED = pytest.mark.xfail(strict=True, reason="the least capture and race margins of the sweep are below zero "
                                               "(attest-rows:miss:overlap_corners)")


@pytest.mark.parametrize("bound", [pytest.param("tov_margin_ps", marks=MISSED),
                                   pytest.param("race_margin_ps", marks=MISSED), "m67_margin_ps"])
def test_worst_point_of_each_bound_holds(report, worst_points, bound):
    point, _ = report.worst[bound]
    margin = worst_points[point].margin(bound)
    assert corners.positive(margin), f"{point.name}: {bound} {margin:.2f}"


# the second simulation: one flop, D from a source, CLK from the kit's clkbuf_8 with the load that the sweep
# chose, and the two other flops' CLK pins on the same net; its own measurements

SECOND = corners.Point("tt", 25, 1.80, "clkbuf_8", 160)
RAMP = corners.Point("tt", 25, 1.80, "ramp", 160)
PERIOD = 4e-9


def second_deck(work, ports, load, kind):
    vdd = work.corner.vdd
    half = vdd / 2
    clock = bench.Clock(kind, SECOND.slew, load)
    nets = {"CLK": "clk", "D": "d", "VGND": "0", "VNB": "0", "VPB": "vdut", "VPWR": "vdut", "Q": "q"}
    # x2 loads Q with one D pin, the bench's lightest load, and x3 holds 0; both load CLK as the bench's
    # other two flops do
    spare = {"CLK": "clk", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    # CLK rises at 2, 6, 10 and 14 ns; D is 1 for the edge at 6 ns and 0 for the edges at 10 and 14 ns
    lines = ["* second simulation of the corner sweep's figures", f".include {work.header}",
             f".include {work.netlist}", ".option noinit",
             "vpwr vpwr 0 {vdd}", "vdut vdut 0 {vdd}", *bench.clock_source(work, clock, vdd, PERIOD, PERIOD / 2, 4),
             f"vd d 0 pwl(0 0 4.975n 0 5.025n {vdd} 8.975n {vdd} 9.025n 0)",
             f"x1 {' '.join(nets[port.upper()] for port in ports)} {bench.CELL}",
             *(f"x{tag} {' '.join(dict(spare, D=data).get(port.upper(), f'q{tag}') for port in ports)} {bench.CELL}"
               for tag, data in ((2, "q"), (3, "0"))),
             ".control", "set num_threads=1", "save v(clk) v(q) v(x1.clkb) v(x1.v1) vdut#branch",
             "tran 0.1p 17n 0 5p",
             f"meas tran tov trig v(clk) val={half} rise=1 td=5.5n targ v(x1.clkb) val={half} fall=1 td=5.5n",
             f"meas tran rise trig v(clk) val={half} rise=1 td=5.5n targ v(q) val={half} rise=1 td=5.5n",
             f"meas tran fall trig v(clk) val={half} rise=1 td=9.5n targ v(q) val={half} fall=1 td=9.5n",
             # CLK falls at 12 ns, its straight ramp beginning 133 ps before: V1 and the supply current are read
             # in the high phase of the capture of 0, before that
             "meas tran v1 min v(x1.v1) from=10n to=11.76n",
             "meas tran current avg i(vdut) from=11.36n to=11.76n",
             ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def second(report, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    work, ports = bench.prepare(SECOND.corner, NETLIST, folder, buffer=BUFFER)
    found = {}
    for kind, point in (("clkbuf_8", SECOND), ("ramp", RAMP)):
        code, log = simulate(folder / kind, second_deck(work, ports, report.points[point].load, kind))
        found[kind] = parse(code, log, ["tov", "rise", "fall", "v1", "current"], f"{folder / kind}")
    return found


def near(figure, second, ratio, what):
    assert abs(figure - second) <= ratio * second, f"{what}: sweep {figure:.3f}, second simulation {second:.3f}"
    for wrong in (2 * figure, figure / 2):
        assert abs(wrong - second) > ratio * second


def test_tov_behind_clkbuf_8(report, second):
    # the capture edge's overlap; a TOV timed from CLK's fall, or from the ramp, would be far off
    near(report.points[SECOND].tov, second["clkbuf_8"]["tov"] * 1e12, 0.05, "TOV behind clkbuf_8")


def test_tcl_behind_clkbuf_8(report, second):
    # the shorter CLK-to-Q; D comes from a source here and from a flop in the sweep
    tcl = min(second["clkbuf_8"]["rise"], second["clkbuf_8"]["fall"]) * 1e12
    near(report.points[SECOND].tcl, tcl, 0.10, "TCL behind clkbuf_8")


def test_v1_least_in_a_capture_of_zero_after_one(report, second):
    # the dip below VDD, so that a factor of 2 in the dip shows
    vdd = SECOND.vdd
    near(vdd - report.points[RAMP].v1_least, vdd - second["ramp"]["v1"], 0.15, "V1's dip")


def test_supply_current_in_a_capture_of_zero_after_one(report, second):
    # M5 against M6 and M7 with V1 dipped; the source's current is negative as it supplies, the report's positive
    near(report.points[RAMP].current, -second["ramp"]["current"] * 1e9, 0.25, "supply current")
