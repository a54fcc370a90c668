"""Netlist edits and output parsing of the flop's sizing study."""

import math

import pytest

from benches.overlap import corners, sizing

from .conftest import ROOT

NETLIST = """* at_dfxtp_ov_1, a cut-down extraction
.subckt at_dfxtp_ov_1 CLK D VGND VNB VPB VPWR Q
X0 n67 v1 qi VNB sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.01 as=0.1 ps=1.36 w=0.42 l=0.35
X1 s2a D s1a VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.92 as=0.08 ps=0.92 w=0.65 l=0.15
X2 s1a clkb v1 VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.92 as=0.08 ps=0.92 w=0.65 l=0.15
X3 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.36 as=0.09 ps=0.845 w=0.42 l=0.15
X4 VGND CLK n67 VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.975 as=0.12 ps=1.01 w=0.42 l=0.35
X5 s2a CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.92 as=0.09 ps=0.975 w=0.65 l=0.15
X6 s2b D s1b VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.92 as=0.08 ps=0.92 w=0.65 l=0.15
X7 s1b clkb v1 VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.92 as=0.08 ps=0.92 w=0.65 l=0.15
X8 VGND CLK s2b VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.975 as=0.08 ps=0.92 w=0.65 l=0.15
X9 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.36 as=0.09 ps=0.975 w=0.42 l=1.2
X10 VPWR CLK v1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.09 pd=0.845 as=0.1 ps=1.36 w=0.42 l=0.15
Cw0 CLK D 2.6e-16
.ends
"""


def lines_of(text, names):
    return {line.split()[0]: line for line in text.splitlines() if line.split() and line.split()[0] in names}


def test_roles_are_found_by_their_nets():
    found = sizing.roles(NETLIST)
    names = {role: [NETLIST.splitlines()[n].split()[0] for n in numbers] for role, numbers in found.items()}
    assert sorted(names["stack"]) == ["X1", "X2", "X5", "X6", "X7", "X8"]
    assert names["inverter"] == ["X9"] and names["m7"] == ["X0"] and names["m6"] == ["X4"]


def test_roles_with_m6_at_qi_and_m7_at_the_rail():
    swapped = (NETLIST.replace("X0 n67 v1 qi VNB", "X0 n67 v1 VGND VNB")
               .replace("X4 VGND CLK n67 VNB", "X4 qi CLK n67 VNB"))
    found = sizing.roles(swapped)
    names = {role: [swapped.splitlines()[n].split()[0] for n in numbers] for role, numbers in found.items()}
    assert names["m7"] == ["X0"] and names["m6"] == ["X4"] and names["inverter"] == ["X9"]
    assert sorted(names["stack"]) == ["X1", "X2", "X5", "X6", "X7", "X8"]


def test_stack_width_scales_the_junctions():
    edited = sizing.variant_netlist(NETLIST, sizing.Variant("narrow", stack_w=0.325))
    line = lines_of(edited, {"X5"})["X5"]
    assert "w=0.325" in line and "ad=0.04 " in line and "as=0.045 " in line
    # devices outside the stack keep their sizes
    assert lines_of(edited, {"X0", "X9"}) == lines_of(NETLIST, {"X0", "X9"})


def test_lengths_change_alone():
    edited = sizing.variant_netlist(NETLIST, sizing.Variant("long", clkb_l=1.5, m6_l=0.25, m7_l=0.6))
    changed = lines_of(edited, {"X0", "X4", "X9"})
    assert changed["X9"].endswith("w=0.42 l=1.5")
    assert changed["X0"].endswith("w=0.42 l=0.6") and changed["X4"].endswith("w=0.42 l=0.25")
    assert sum(a != b for a, b in zip(edited.splitlines(), NETLIST.splitlines())) == 3


def test_drawn_sizes_are_read_from_the_netlist():
    assert sizing.drawn_sizes(NETLIST) == sizing.Variant("drawn", 0.65, 1.2, 0.35, 0.35)


def test_missing_device_is_refused():
    cut = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X9 "))
    with pytest.raises(sizing.SizingError, match="1 inverter NMOS"):
        sizing.roles(cut)


# the binding points and the choice

def figures(tov, race, m67):
    nan = math.nan
    return corners.Figures(20.0, 0.0, nan, nan, nan, nan, nan, tov, race, m67, 1.7, 1.0, ())


def sweep_of(margins):
    points = [corners.Point("tt", 25, 1.80, "ramp", slew) for slew in (20, 160, 300)]
    return corners.Report("0" * 64, 20, 300, dict(zip(points, (figures(*row) for row in margins))), {}, True)


def test_points_within_twenty_ps_of_the_worst_bind():
    # capture: 5 is the worst, 25 lies 20 above it and binds, 25.01 does not
    found = sizing.binding(sweep_of([(5.0, 50.0, 9.0), (25.0, 10.0, 9.0), (25.01, 30.01, 9.0)]))
    assert [point.slew for point in found["tov_margin_ps"]] == [20, 160]
    assert [point.slew for point in found["race_margin_ps"]] == [160]
    assert [point.slew for point in found["m67_margin_ps"]] == [20, 160, 300]


def test_a_failed_point_binds_every_bound():
    nan = math.nan
    found = sizing.binding(sweep_of([(5.0, 50.0, 9.0), (nan, nan, nan), (60.0, 90.0, 70.0)]))
    for bound in corners.BOUNDS:
        assert 160 in [point.slew for point in found[bound]]


@pytest.mark.parametrize("reverse", [False, True])
def test_least_and_best_pick_the_lower_in_either_order(reverse):
    low, high = corners.Point("ss", -40, 1.60, "ramp", 20), corners.Point("ff", 100, 1.95, "clkbuf_8", 300)
    pairs = [(low, 3.0), (high, 7.0)]
    assert sizing.least_of(pairs[::-1] if reverse else pairs, "tov_margin_ps") == (3.0, low)
    with_failure = [(low, 3.0), (high, math.nan)]
    margin, point = sizing.least_of(with_failure[::-1] if reverse else with_failure, "race_margin_ps")
    assert math.isnan(margin) and point == high

    def screened(name, margins):
        return sizing.Screened(sizing.Variant(name), dict(zip(corners.BOUNDS, ((m, low) for m in margins))),
                               1.7, 1.0, (8.0, 8.0), 19)

    one, two = screened("one", (4.0, -1.0, 9.0)), screened("two", (2.0, 3.0, 9.0))
    assert sizing.best([two, one] if reverse else [one, two]).variant.name == "two"
    failed = screened("failed", (math.nan, 30.0, 30.0))
    assert sizing.best([failed, one] if reverse else [one, failed]).variant.name == "one"


def test_narrowed_range_moves_the_ends_and_the_middle():
    sweep = sweep_of([])
    assert (sweep.low, sweep.high) == (20, 300)
    assert sizing.moved(corners.Point("ff", 100, 1.95, "ramp", 300), sweep, 20, 200).slew == 200
    assert sizing.moved(corners.Point("ff", 100, 1.95, "ramp", 160), sweep, 20, 200).slew == 110
    assert sizing.moved(corners.Point("ff", 100, 1.95, "ramp", 20), sweep, 20, 200).slew == 20


def test_a_schematic_without_the_stack_is_refused():
    schematic = "\n".join(["Xmn0 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.6",
                           "Xmn6 n67 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.85",
                           "Xmn7 qi v1 n67 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.85"])
    with pytest.raises(sizing.SizingError, match="Xmn2a"):
        sizing.variant_schematic(schematic, sizing.Variant("x", 0.5, 1.6, 0.85, 0.85))


def test_the_schematic_takes_the_variant_sizes():
    text = (ROOT / "lib" / "at_dfxtp_ov_1.spice").read_text()
    edited = sizing.variant_schematic(text, sizing.Variant("x", 0.5, 1.4, 0.6, 1.1))
    assert "Xmn0 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.4" in edited
    assert "Xmn6 qi CLK n67 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.6" in edited
    assert "Xmn7 n67 v1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.1" in edited
    assert "Xmn4b n1b D n2b VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15" in edited


@pytest.mark.parametrize("floor, chosen", [(0.01, "better"), (0.0, "other"), (-0.01, "other"), (math.nan, "other")])
def test_a_variant_must_hold_signoffs_corners(floor, chosen):
    point = corners.Point("tt", 25, 1.80, "ramp", 20)

    def screened(name, margin, floor_margin, sites=19):
        return sizing.Screened(sizing.Variant(name), {bound: (margin, point) for bound in corners.BOUNDS}, 1.7, 1.0,
                               (8.0, 8.0), sites, 0, {bound: floor_margin for bound in corners.BOUNDS})

    better, other = screened("better", 10.0, floor), screened("other", -5.0, 1.0)
    assert sizing.best([better, other]).variant.name == chosen
    assert sizing.best([other, better]).variant.name == chosen
    with pytest.raises(sizing.SizingError, match="signoff's corners"):
        sizing.best([screened("undrawn", 10.0, 1.0, None), screened("low", 10.0, -1.0)])
