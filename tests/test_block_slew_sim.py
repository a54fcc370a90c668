"""stage0's CLK rise and fall slews from block/clk_slew.py against ngspice on its leaf net (the extracted clkbuf_16
driving the extracted flops and the estimated wire), because sign-off takes OpenSTA's slew without simulating it."""

import importlib.util
import re
import subprocess
import tempfile

import pytest

from simsetup import CORNERS
from char import deck
from char.session import Session
from simsetup import read_values

from .conftest import ROOT

SCRIPT = ROOT / "block" / "clk_slew.py"
BLOCK = ROOT / "build" / "block"
PLATFORM = BLOCK / "platform"
RUN = BLOCK / "results" / "sky130hd" / "at_block" / "base"
DATABASE = RUN / "4_1_cts.odb"
SDC = RUN / "4_cts.sdc"
LIBERTY = ROOT / "lib" / "at_sc_tt.lib"
EXTRACTED = ROOT / "build" / "extracted"
BUFFER = "sky130_fd_sc_hd__clkbuf_16"
FLOP = "at_dfxtp_ov_1"
SINK = "stage0/CLK"

# The tolerance was set on clkbuf_8 leaves, where STA gave 209.7 / 129.5 ps (rise / fall) and ngspice 157.9 /
# 109.5 ps: on an ideal 120 fF the extracted clkbuf_8 alone rises 15 % faster than the kit's Liberty says, and
# the flops take less charge between 20 % and 80 % than their Liberty capacitance gives. STA rise was 1.62 times
# fall, so 30 % was below half that gap. With clkbuf_16 leaves STA gives 128.8 / 86.7 ps and ngspice 84.9 /
# 64.0 ps, so the rise and the swapped-edge test are listed misses (attest-rows:miss:block_slew_sim).
TOLERANCE = 0.30
EDGES = {"rise": 2e-9, "fall": 4e-9}
STOP = 6e-9

spec = importlib.util.spec_from_file_location("clk_slew", SCRIPT)
clk_slew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clk_slew)

NET_SCRIPT = """\
report_units
set net [get_nets -of_objects [get_pins {sink}]]
report_net -digits 6 [get_full_name $net]
foreach port [get_ports -quiet -of_objects $net] {{
  puts "PORT [get_full_name $port]"
}}
foreach pin [get_pins -of_objects $net] {{
  set cell [get_cells -of_objects $pin]
  puts "PIN [get_full_name $pin] [get_property $pin direction] [get_property $cell ref_name]"
  set input [get_pins -quiet [get_full_name $cell]/A]
  if {{[get_property $pin direction] == "output" && [llength $input] == 1}} {{
    puts "INPUT [get_full_name $input] [get_property $input slew_max_rise] [get_property $input slew_max_fall]"
  }}
}}
puts "DONE"
"""
FIGURE = r"\d+\.\d+(?:e-?\d+)?"


def needed(path, target):
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make {target} first"
    return path


def number(text, where):
    assert re.fullmatch(FIGURE, text), f"{where}: {text!r} is not a number"
    return float(text)


def read_net(text):
    """Input slews of the net's driver in s, the number of flop CLK pins, and the wire capacitance in F."""
    assert text.rstrip().endswith("DONE"), f"OpenSTA stopped early:\n{text[-2000:]}"
    for unit in ("time 1ns", "capacitance 1pF"):
        assert re.search(rf"^ {unit}$", text, re.MULTILINE), f"OpenSTA's units are not {unit}"

    # one figure, or a min-max range when the two differ
    wire = re.findall(rf"^ Wire capacitance: ({FIGURE})(?:-({FIGURE}))?$", text, re.MULTILINE)
    assert len(wire) == 1, f"no single wire capacitance in:\n{text}"
    wire = max(float(value) for value in wire[0] if value) * 1e-12

    # driver and sinks
    ports = re.findall(r"^PORT (\S+)$", text, re.MULTILINE)
    assert not ports, f"the net of {SINK} reaches ports {ports}, which the deck does not model"
    pins = [line.split()[1:] for line in text.splitlines() if line.startswith("PIN ")]
    drivers = [(name, master) for name, direction, master in pins if direction == "output"]
    assert len(drivers) == 1, f"the net of {SINK} has drivers {drivers}"
    assert drivers[0][1] == BUFFER, f"{SINK} is driven by {drivers[0][0]}, a {drivers[0][1]}, not a {BUFFER}"
    sinks = [(name, master) for name, direction, master in pins if direction != "output"]
    others = [(name, master) for name, master in sinks if master != FLOP or not name.endswith("/CLK")]
    assert not others, f"the net of {SINK} also reaches {others}, which the deck does not model"

    inputs = [line.split() for line in text.splitlines() if line.startswith("INPUT ")]
    assert len(inputs) == 1 and len(inputs[0]) == 4, f"no input slew of {drivers[0][0]}"
    rise, fall = (number(value, inputs[0][1]) * 1e-9 for value in inputs[0][2:])
    return {"rise": rise, "fall": fall}, len(sinks), wire


def read_sta():
    """stage0/CLK slews in s from clk_slew.measure(), and its leaf net read after clk_slew's own setup."""
    for path in (DATABASE, SDC, PLATFORM / "setRC.tcl", PLATFORM / clk_slew.TYPICAL_LIB):
        needed(path, "block")
    slews = clk_slew.measure(DATABASE, PLATFORM, LIBERTY, SDC)
    assert SINK in slews, f"clk_slew gave no slew for {SINK}"
    low_rise, high_rise, low_fall, high_fall = (value * 1e-9 for value in slews[SINK])

    setup = clk_slew.sta_setup(DATABASE.resolve(), PLATFORM.resolve(), LIBERTY.resolve(), SDC.resolve(), None)
    with tempfile.TemporaryDirectory() as work:
        script = f"{work}/net.tcl"
        with open(script, "w") as stream:
            stream.write(setup + NET_SCRIPT.format(sink=SINK))
        run = subprocess.run(["openroad", "-no_splash", "-exit", script], capture_output=True, text=True,
                             timeout=600, cwd=work)
    assert run.returncode == 0 and "[ERROR" not in run.stdout, run.stdout[-2000:] + run.stderr[-2000:]
    return {"rise": (low_rise, high_rise), "fall": (low_fall, high_fall)}, *read_net(run.stdout)


def subckt_ports(path, name, expected):
    joined = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    assert match, f"{path}: no '.subckt {name}'"
    ports = match.group(1).split()
    assert sorted(ports) == sorted(expected), f"{path}: ports {ports} are not {sorted(expected)}"
    return ports


def simulate(folder, inputs, sinks, wire):
    """20-80 % CLK rise and fall in s, with the buffer driving sinks flops (D low, Q open) and the wire lumped."""
    buffer = needed(EXTRACTED / f"{BUFFER}.spice", "extract")
    flop = needed(EXTRACTED / f"{FLOP}.spice", "extract")
    corner = CORNERS["tt"]
    buffer_ports = subckt_ports(buffer, BUFFER, ["A", "X", "VGND", "VNB", "VPB", "VPWR"])
    flop_ports = subckt_ports(flop, FLOP, ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"])
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

    # input ramps centred on each edge, 20-80 % in OpenSTA's input slew
    points = [(0, 0)]
    for edge, level in (("rise", 1), ("fall", 0)):
        half = inputs[edge] / 1.2
        points += [(EDGES[edge] - half, 1 - level), (EDGES[edge] + half, level)]

    lines = [deck.header(f"{BUFFER} driving {sinks} {FLOP} CLK pins", corner, flop, {}),
             f".include {buffer.resolve()}",
             ".option noinit",
             deck.instance("buffer", BUFFER, buffer_ports, dict(supplies, A="a", X="clk")),
             "vvpwr vpwr 0 {vdd}",
             "vd d 0 0",
             f"va a 0 pwl({deck.pwl(points)})",
             f"cwire clk 0 {wire:.6g}"]
    lines += [deck.instance(f"flop{index}", FLOP, flop_ports, dict(supplies, CLK="clk", D="d", Q=f"q{index}"))
              for index in range(sinks)]

    measures = []
    for edge, (start, end) in (("rise", (0.2, 0.8)), ("fall", (0.8, 0.2))):
        window = f"td={deck.seconds(EDGES[edge] - 0.5e-9)}"
        measures.append(f"meas tran {edge} trig v(clk) val={start * corner.vdd:g} {window} {edge}=1 "
                        f"targ v(clk) val={end * corner.vdd:g} {window} {edge}=1")
    with Session(folder, "\n".join(lines + [".end", ""])) as session:
        text = session.run("\n".join([deck.transient(STOP), *measures, deck.echo(["rise", "fall"])]))
    return read_values(text, ["rise", "fall"], str(folder))


@pytest.fixture(scope="module")
def slews(tmp_path_factory):
    """OpenSTA's (min, max) and ngspice's slew in s of stage0/CLK, for each edge."""
    sta, inputs, sinks, wire = read_sta()
    return sta, simulate(tmp_path_factory.mktemp("slew"), inputs, sinks, wire)


def within(simulated, reported):
    return abs(simulated - reported) <= TOLERANCE * reported


@pytest.mark.parametrize("edge", [
    pytest.param("rise", marks=pytest.mark.xfail(strict=True, reason=(
        "with clkbuf_16 leaves OpenSTA gives 128.8 ps where ngspice gives 84.9 ps, 52% above it "
        "(attest-rows:miss:block_slew_sim)"))),
    "fall"])
def test_clk_slew_matches_ngspice(slews, edge):
    sta, sim = slews
    for reported in sta[edge]:
        assert within(sim[edge], reported), (f"{SINK} {edge}: ngspice {sim[edge] * 1e12:.1f} ps, "
                                             f"OpenSTA {reported * 1e12:.1f} ps, tolerance {TOLERANCE:.0%}")


@pytest.mark.xfail(strict=True, reason="with clkbuf_16 leaves OpenSTA's rise is 1.49 times its fall, so 30% does "
                                       "not tell a swapped edge (attest-rows:miss:block_slew_sim)")
def test_swapped_edges_would_fail(slews):
    sta, sim = slews
    rise, fall = max(sta["rise"]), max(sta["fall"])
    assert TOLERANCE < (rise / fall - 1) / 2, f"OpenSTA rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps"
    assert not within(sim["rise"], fall) or not within(sim["fall"], rise), sim
