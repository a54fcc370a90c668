"""at_dfxtp_ov_1's dynamic nodes through a capture of 0 that follows a capture of 1, at tt and ff."""

import os
import subprocess

import pytest

from char.cells import CELLS
from char.netlist import ports
from simsetup import CORNERS, fet_models

from .conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "at_dfxtp_ov_1.spice"
# the supply current late in that high phase, at most: the cell's leakage there is about 1.5 nA at ff and 100 C,
# and M5 conducting against M6 and M7 draws tens of nA at tt and some uA at ff
LEAKAGE = {"tt": 1e-9, "ff": 10e-9}


@pytest.fixture(scope="module", params=["tt", "ff"])
def levels(request, tmp_path_factory):
    """V1, QI and the supply current late in the high phase of a capture of 0 (D fell while CLK was low,
    after a capture of 1), and QI at the end of the low phase after it, read by a deck of its own."""
    corner = CORNERS[request.param]
    vdd = corner.vdd
    order = ports(NETLIST, CELLS["at_dfxtp_ov_1"])
    nets = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    folder = tmp_path_factory.mktemp("nodes")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join([
        "* at_dfxtp_ov_1: capture of 1, then of 0",
        *fet_models(corner.process), f".temp {corner.temp:g}", f".include {NETLIST}",
        f"x1 {' '.join(nets[port] for port in order)} at_dfxtp_ov_1",
        f"vvpwr vpwr 0 {vdd}",
        f"vclk clk 0 pwl(0 0 0.95n 0 1.05n {vdd} 8.95n {vdd} 9.05n 0 16.95n 0 17.05n {vdd} 24.95n {vdd} 25.05n 0 "
        f"32.95n 0 33.05n {vdd})",
        f"vd d 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)",
        "cl q 0 2f",
        ".control", "tran 1p 33n 0 10p",
        "meas tran v1 find v(x1.v1) at=19.9n", "meas tran qi find v(x1.qi) at=19.9n",
        "meas tran supply find i(vvpwr) at=19.9n", "meas tran qi_low find v(x1.qi) at=32.9n",
        'echo "@v v1 $&v1"', 'echo "@v qi $&qi"', 'echo "@v supply $&supply"', 'echo "@v qi_low $&qi_low"',
        ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "@v":
            found[words[1]] = float(words[2])
    assert sorted(found) == ["qi", "qi_low", "supply", "v1"], run.stdout[-2000:]
    return found, vdd, request.param


def test_qi_is_low_after_a_capture_of_zero(levels):
    found, vdd, _ = levels
    assert found["qi"] < 0.1 * vdd


def test_qi_is_still_low_when_the_next_capture_starts(levels):
    # a QI left above 0 V makes the next capture of 1 reach Q early enough to race through the next flop
    found, vdd, _ = levels
    assert found["qi_low"] < 0.1 * vdd


def test_v1_stays_high_when_capturing_zero(levels):
    found, vdd, _ = levels
    assert found["v1"] > 0.9 * vdd


def test_no_static_current_while_capturing_zero(levels):
    found, _, corner = levels
    assert abs(found["supply"]) < LEAKAGE[corner]
