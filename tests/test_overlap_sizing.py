"""Netlist edits and output parsing of the flop's sizing study."""

import pytest

from benches.overlap import sizing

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
    stack, inverter, hold = sizing.roles(NETLIST)
    names = [NETLIST.splitlines()[n].split()[0] for n in stack + inverter + hold]
    assert sorted(names[:6]) == ["X1", "X2", "X5", "X6", "X7", "X8"]
    assert names[6:] == ["X9", "X0", "X4"]


def test_stack_width_scales_the_junctions():
    edited = sizing.variant_netlist(NETLIST, sizing.Variant("narrow", stack_w=0.325))
    line = lines_of(edited, {"X5"})["X5"]
    assert "w=0.325" in line and "ad=0.04 " in line and "as=0.045 " in line
    # devices outside the stack keep their sizes
    assert lines_of(edited, {"X0", "X9"}) == lines_of(NETLIST, {"X0", "X9"})


def test_lengths_change_alone():
    edited = sizing.variant_netlist(NETLIST, sizing.Variant("long", clkb_l=1.5, hold_l=0.25))
    changed = lines_of(edited, {"X0", "X4", "X9"})
    assert changed["X9"].endswith("w=0.42 l=1.5")
    assert changed["X0"].endswith("w=0.42 l=0.25") and changed["X4"].endswith("w=0.42 l=0.25")
    assert sum(a != b for a, b in zip(edited.splitlines(), NETLIST.splitlines())) == 3


def test_missing_device_is_refused():
    cut = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X9 "))
    with pytest.raises(sizing.SizingError, match="1 inverter NMOS"):
        sizing.roles(cut)


def test_bench_output_is_read_in_full():
    output = "".join(f"{name} = {number}.5\n" for number, name in enumerate(sizing.FIGURES))
    assert sizing.parse_figures(output, "run")["tm67_ps"] == 3.5


@pytest.mark.parametrize("output, message", [
    ("", "0 lines 'tc1_ps"),
    ("tc1_ps = 1\ntc1_ps = 2\n", "2 lines 'tc1_ps"),
    ("".join(f"{name} = 1\n" for name in sizing.FIGURES).replace("tov_ps = 1", "tov_ps = failed"), "not a number"),
])
def test_short_or_garbled_output_is_refused(output, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse_figures(output, "run")
