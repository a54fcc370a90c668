"""at_dfxtp_ov_1's dynamic nodes through a capture of 0 that follows a capture of 1, at tt."""

import os
import subprocess

import pytest

from char.cells import CELLS
from char.netlist import ports
from simsetup import fet_models

from .conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "at_dfxtp_ov_1.spice"
VDD = 1.8


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    """V1, QI and the supply current late in the high phase of a capture of 0 (D fell while CLK was low,
    after a capture of 1), read by a deck of its own."""
    order = ports(NETLIST, CELLS["at_dfxtp_ov_1"])
    nets = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    folder = tmp_path_factory.mktemp("nodes")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join([
        "* at_dfxtp_ov_1: capture of 1, then of 0",
        *fet_models("tt"), ".temp 25", f".include {NETLIST}",
        f"x1 {' '.join(nets[port] for port in order)} at_dfxtp_ov_1",
        f"vvpwr vpwr 0 {VDD}",
        f"vclk clk 0 pwl(0 0 0.95n 0 1.05n {VDD} 8.95n {VDD} 9.05n 0 16.95n 0 17.05n {VDD})",
        f"vd d 0 pwl(0 {VDD} 12n {VDD} 12.1n 0)",
        "cl q 0 2f",
        ".control", "tran 1p 20n 0 10p",
        "meas tran v1 find v(x1.v1) at=19.9n", "meas tran qi find v(x1.qi) at=19.9n",
        "meas tran supply find i(vvpwr) at=19.9n",
        'echo "@v v1 $&v1"', 'echo "@v qi $&qi"', 'echo "@v supply $&supply"', ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "@v":
            found[words[1]] = float(words[2])
    assert sorted(found) == ["qi", "supply", "v1"], run.stdout[-2000:]
    return found


def test_qi_is_low_after_a_capture_of_zero(levels):
    assert levels["qi"] < 0.1 * VDD


@pytest.mark.xfail(strict=True, reason="V1 floats once CLKB falls, and QI's fall from 1 pulls it down through "
                                       "the gates of M7 (0.42/0.85 um) and M5, so V1 ends the high phase near "
                                       "1.1 V (attest-rows:miss:v1_coupling)")
def test_v1_stays_high_when_capturing_zero(levels):
    assert levels["v1"] > 0.9 * VDD


@pytest.mark.xfail(strict=True, reason="with V1 near 1.1 V, M5 conducts against M6 and M7 for the rest of the "
                                       "high phase (attest-rows:miss:v1_coupling)")
def test_no_static_current_while_capturing_zero(levels):
    assert abs(levels["supply"]) < 1e-9
