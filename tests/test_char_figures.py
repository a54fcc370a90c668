"""Figures of the tt Liberty that signoff does not re-simulate, against our own decks and hand estimates."""

import dataclasses
import os
import re
import shutil
import subprocess

import pytest

from char import libread
from char.cells import CONSTRAINT_CLOCK_SLEWS
from simsetup import SPICEINIT, SimulationError, fet_models

from .conftest import ROOT

LIBERTY = ROOT / "lib" / "at_sc_tt.lib"
NETLISTS = ROOT / "build" / "extracted"
VDD = 1.8
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# gate oxide (toxe) and overlap per side (cgso, per um of width) of the kit's tt model cards
EPSILON_OXIDE = 3.9 * 8.854e-12
OXIDE = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9}
OVERLAP = {"sky130_fd_pr__nfet_01v8": 0.245e-15, "sky130_fd_pr__pfet_01v8_hvt": 0.0593e-15}

# energy bands
SHARE = 0.2
FLOOR = 0.3e-15

# flop constraint point (ns) and the load on Q (pF)
DATA_SLEW = 0.01
CLOCK_SLEW = 0.1
FLOP_LOAD = 0.0005
CAPTURE_BAND = 0.1
LATE = 1.1


# decks

def ps(seconds):
    return f"{seconds * 1e12:.3f}p"


def ramp(start, centres, slew):
    """PWL of a pin that starts at start (0 or 1) and toggles with its 50% point at each centre."""
    half = slew / 1.2
    points, level = [(0.0, start)], start
    for centre in centres:
        points.append((centre - half, level))
        level = 1 - level
        points.append((centre + half, level))
    return "pwl(" + " ".join(f"{ps(time)} {level * VDD:g}" for time, level in points) + ")"


def echo(names):
    return [f'echo "@v {name} $&{name}"' for name in names]


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    def line(self, name, nets):
        terminals = " ".join(nets[node] for node in (self.drain, self.gate, self.source, self.bulk))
        values = " ".join(f"{key}={value:g}" for key, value in self.params.items())
        return f"{name} {terminals} {self.model} {values}"


class Netlist:
    def __init__(self, cell):
        self.cell = cell
        self.path = NETLISTS / f"{cell}.spice"
        if not self.path.is_file():
            pytest.fail(f"no extracted netlist {self.path}: run 'signoff extract signoff/at_sc.toml {cell}'")
        self.ports, self.devices, self.capacitors = None, [], []
        for line in re.sub(r"\n\+", " ", self.path.read_text()).splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and words[1] == cell:
                self.ports = words[2:]
            elif words[0][0] in "Xx":
                params = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
                self.devices.append(Device(words[0], *words[1:6], params))
            elif words[0][0] in "Cc":
                self.capacitors.append((words[1], words[2], float(words[3])))
        if self.ports is None:
            pytest.fail(f"{self.path}: no '.subckt {cell}' line")

    def include(self):
        return f".include {self.path.resolve()}"

    def instance(self, name, nets):
        return f"{name} {' '.join(nets[port] for port in self.ports)} {self.cell}"


@pytest.fixture(scope="module")
def models():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    try:
        return fet_models("tt")
    except SimulationError as error:
        pytest.fail(str(error))


@pytest.fixture
def spice(tmp_path, models):
    """Runs a deck in batch mode and gives back the values it echoed as '@v NAME VALUE'. A value
    that ngspice could not measure fails the test, or comes back as None where it is optional."""

    def run(name, circuit, control, names, optional=()):
        folder = tmp_path / name
        number = 1
        while folder.exists():
            number += 1
            folder = tmp_path / f"{name}_{number}"
        folder.mkdir()
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = [f"* char figures: {name}", *models, ".temp 25", *circuit, ".control", *control, ".endc", ".end", ""]
        (folder / "deck.sp").write_text("\n".join(deck))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
        (folder / "ngspice.log").write_text(done.stdout + done.stderr)
        found = {}
        for line in done.stdout.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "@v":
                try:
                    found[words[1]] = float(words[2])
                except (IndexError, ValueError):
                    found[words[1]] = None
        missing = [key for key in names if found.get(key) is None and key not in optional]
        if missing:
            pytest.fail(f"{folder}: no value for {' '.join(missing)}\n" + "\n".join(done.stdout.splitlines()[-15:]))
        return {key: found.get(key) for key in names}

    return run


# the Liberty file

@pytest.fixture(scope="module")
def library():
    if not LIBERTY.is_file():
        pytest.fail(f"no Liberty file {LIBERTY}: run 'make liberty'")
    return libread.cells(libread.read(LIBERTY))


def pin_group(library, cell, name):
    return libread.pins(library[cell])[name]


def child(group, kind, **attributes):
    found = [item for item in group.children(kind)
             if all(item.get(key) == value for key, value in attributes.items())]
    assert len(found) == 1, f"{kind} {attributes}: {len(found)} groups"
    return found[0]


def position(index, value):
    number = min(range(len(index)), key=lambda item: abs(index[item] - value))
    assert index[number] == pytest.approx(value, rel=1e-4), f"{value} is not on the index {index}"
    return number


def at(group, kind, first, second=None):
    table = libread.table(child(group, kind))
    row = table.values[position(table.index_1, first)]
    return row[0] if second is None else row[position(table.index_2, second)]


def leakage(library, cell, when):
    return float(child(library[cell], "leakage_power", when=when).get("value")) * 1e-9


# input capacitance

def gate_capacitance(device):
    width, length = device.params["w"] * 1e-6, device.params["l"] * 1e-6
    channel = EPSILON_OXIDE / OXIDE[device.model] * width * length
    return channel + 2 * OVERLAP[device.model] * device.params["w"]


# Every gate on these pins has its source on a rail, so its channel forms in
# every state. On at_einvp_1's A and the flop's D the gates sit in stacks whose
# inner nodes float in half the states, and there the area estimate comes out
# 1.4 to 1.5 times the measured figure.
@pytest.mark.parametrize("cell, name", [("at_einvp_1", "TE"), ("at_dfxtp_ov_1", "CLK")])
def test_input_capacitance_is_near_the_gate_area_and_wiring(library, cell, name):
    netlist = Netlist(cell)
    gates = [device for device in netlist.devices if device.gate == name]
    assert gates, f"{cell}: no gate on {name}"
    wiring = sum(value for first, second, value in netlist.capacitors if name in (first, second))
    estimate = sum(gate_capacitance(device) for device in gates) + wiring

    group = pin_group(library, cell, name)
    for kind in ("rise_capacitance", "fall_capacitance"):
        figure = float(group.get(kind)) * 1e-12
        assert 0.67 <= figure / estimate <= 1.5, \
            f"{cell} {name} {kind}: {figure * 1e15:.3f} fF against {estimate * 1e15:.3f} fF from gate area and wiring"


# leakage

# node levels of at_einvp_1 where it drives Z, from its schematic
DRIVEN = {
    "A&TE": {"A": 1, "TE": 1, "te_b": 0, "pu": 1, "pd": 0, "Z": 0},
    "!A&TE": {"A": 0, "TE": 1, "te_b": 0, "pu": 1, "pd": 0, "Z": 1},
}


def off_devices(netlist, levels):
    found = []
    for device in netlist.devices:
        level = {node: levels[node] for node in (device.drain, device.gate, device.source, device.bulk)}
        off = level[device.gate] == (1 if "pfet" in device.model else 0)
        if off and level[device.drain] != level[device.source]:
            found.append((device, level))
    return found


# Both states leak only through off devices with VDD across them, so the sum of
# their currents should match closely. The band is narrower than the ratio of
# 1.23 between the two states, to tell them apart.
@pytest.mark.parametrize("state", sorted(DRIVEN))
def test_driven_leakage_is_the_off_devices_current(library, spice, state):
    netlist = Netlist("at_einvp_1")
    levels = dict(RAILS, **DRIVEN[state])
    missing = {node for device in netlist.devices for node in (device.drain, device.gate, device.source)} - set(levels)
    assert not missing, f"{netlist.path}: nodes {sorted(missing)} have no level in {state}"
    devices = off_devices(netlist, levels)
    assert devices, f"no device is off in {state}"

    # each off device on its own supply
    circuit = []
    for number, (device, level) in enumerate(devices):
        nets = {node: f"high{number}" if value else "0" for node, value in level.items()}
        circuit += [device.line(f"x{number}", nets), f"vhigh{number} high{number} 0 {VDD}"]
    names = [f"i{number}" for number in range(len(devices))]
    control = ["op", *(f"let i{number} = -i(vhigh{number})" for number in range(len(devices))), *echo(names)]
    values = spice("off_devices", circuit, control, names)
    estimate = VDD * sum(values.values())

    figure = leakage(library, "at_einvp_1", state)
    listed = ", ".join(f"{device.name} {values[f'i{number}'] * 1e12:.3f} pA"
                       for number, (device, _) in enumerate(devices))
    assert 0.9 <= figure / estimate <= 1.1, \
        f"{state}: Liberty {figure * 1e12:.3f} pW against {estimate * 1e12:.3f} pW from {listed}"


# With TE low, Z floats and the off stack settles between the rails, so a
# second DC run of the whole cell stands in for the hand sum.
def test_floating_output_leakage_against_own_dc_run(library, spice):
    netlist = Netlist("at_einvp_1")
    nets = {"A": "a", "TE": "te", "Z": "z", "VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
    circuit = [netlist.include(), netlist.instance("x1", nets), f"vvpwr vpwr 0 {VDD}", f"vvpb vpb 0 {VDD}",
               "va a 0 0", "vte te 0 0"]
    states = {"!A&!TE": 0, "A&!TE": 1}
    control, names = [], []
    for number, (state, level) in enumerate(states.items()):
        control += [f"alter va dc={level * VDD:g}", "op", f"let p{number} = -{VDD} * (i(vvpwr) + i(vvpb))",
                    *echo([f"p{number}"])]
        names.append(f"p{number}")
    values = spice("off_states", circuit, control, names)

    for number, state in enumerate(states):
        figure, own = leakage(library, "at_einvp_1", state), values[f"p{number}"]
        assert 0.9 <= figure / own <= 1.1, f"{state}: Liberty {figure * 1e12:.3f} pW against {own * 1e12:.3f} pW"


# energy

@dataclasses.dataclass
class Window:
    edge: str            # of the toggling pin
    before: float        # output volts at the start and the end
    after: float
    energy: float        # from the supply, less leakage over the window


def periodic(spice, netlist, pin, output, sides, slew, load, half, edges, start=0):
    """Each copy of the cell holds one side state and a load (pF), and the pin toggles every half
    period from start with a slew in ns. Gives each copy's windows of the last two periods, one window
    from each edge to the next."""
    centres = [0.5e-9 + number * half for number in range(edges)]
    circuit = [netlist.include(), f"vpin pin 0 {ramp(start, centres, slew * 1e-9)}"]
    for copy, side in enumerate(sides):
        nets = {port: f"c{copy}_{port.lower()}" for port in netlist.ports}
        nets.update(VPWR=f"c{copy}_vpwr", VPB=f"c{copy}_vpwr", VGND="0", VNB="0", **{pin: "pin"})
        circuit += [netlist.instance(f"x{copy}", nets), f"vc{copy}_vpwr c{copy}_vpwr 0 {VDD}",
                    f"cc{copy}_load {nets[output]} 0 {load}p"]
        circuit += [f"vc{copy}_{name.lower()} {nets[name]} 0 {level * VDD:g}" for name, level in side.items()]

    control, names = [f"tran 1p {ps(centres[-1] + half)} 0 5p"], []
    counted = range(edges - 4, edges)
    for copy in range(len(sides)):
        for number in counted:
            begin = centres[number] - slew * 1e-9 / 1.2
            end = begin + half
            tag = f"{copy}_{number}"
            out = f"v(c{copy}_{output.lower()})"
            control += [
                f"meas tran e{tag} integ i(vc{copy}_vpwr) from={ps(begin)} to={ps(end)}",
                f"meas tran l{tag} avg i(vc{copy}_vpwr) from={ps(end - 0.1e-9)} to={ps(end)}",
                f"meas tran b{tag} find {out} at={ps(begin)}",
                f"meas tran a{tag} find {out} at={ps(end)}",
            ]
            names += [f"{kind}{tag}" for kind in "elba"]
    values = spice(f"periodic_{netlist.cell}", circuit, control + echo(names), names)

    windows = []
    for copy in range(len(sides)):
        found = []
        for number in counted:
            tag = f"{copy}_{number}"
            energy = -VDD * values[f"e{tag}"] + VDD * values[f"l{tag}"] * half
            edge = "rise" if (number % 2 == 0) == (start == 0) else "fall"
            found.append(Window(edge, values[f"b{tag}"], values[f"a{tag}"], energy))
        windows.append(found)
    return windows


def mean(samples):
    assert samples, "no sample"
    return sum(samples) / len(samples)


def assert_energy(figure, own, where):
    band = max(SHARE * abs(own), FLOOR)
    assert abs(figure - own) <= band, f"{where}: Liberty {figure * 1e15:.3f} fJ against {own * 1e15:.3f} fJ"


@pytest.mark.parametrize("cell, pin, output, sides, load", [
    ("at_einvp_1", "A", "Z", [{"TE": 1}], 0.0061237),
    ("at_mux2i_1", "A0", "Y", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}], 0.0059161),
])
def test_arc_energy_against_a_periodic_run(library, spice, cell, pin, output, sides, load):
    slew = 0.1
    netlist = Netlist(cell)
    windows = periodic(spice, netlist, pin, output, sides, slew, load, 2e-9, 6)
    samples = {"rise": [], "fall": []}
    for window in (window for found in windows for window in found):
        assert abs(window.after - window.before) > 0.9 * VDD, f"{cell}: {output} did not switch in {window}"
        out = "rise" if window.after > window.before else "fall"
        # the load's own charge is not the cell's
        charged = load * 1e-12 * VDD * (window.after - window.before) if out == "rise" else 0
        samples[out].append(window.energy - charged)

    group = child(pin_group(library, cell, output), "internal_power", related_pin=pin)
    for out in ("rise", "fall"):
        figure = at(group, f"{out}_power", slew, load) * 1e-12
        assert_energy(figure, mean(samples[out]), f"{cell} {pin} to {output} {out}_power at {slew} ns, {load} pF")


# The Liberty takes the second CLK pulse after the DC point. The flop's inner
# nodes take a few cycles to settle, and with D low the rise energy of the
# steady clock is about 0.6 fJ more negative than at that second pulse.
@pytest.mark.xfail(strict=True, reason="with D high, CLK's rise energy grows with the clock's phases, 1.24, 1.80 "
                                       "and 2.08 fJ at 0.625, 1 and 2 ns against the Liberty's 1.34 fJ from the "
                                       "characteriser's 0.625 ns: the supply current decays over nanoseconds after "
                                       "each edge (attest-rows:miss:clk_energy_period)")
def test_clock_pin_energy_against_a_periodic_run(library, spice):
    slew = 0.075
    netlist = Netlist("at_dfxtp_ov_1")
    sides = [{"D": 0}, {"D": 1}]
    windows = periodic(spice, netlist, "CLK", "Q", sides, slew, FLOP_LOAD, 1e-9, 12)

    group = pin_group(library, "at_dfxtp_ov_1", "CLK")
    for side, found in zip(sides, windows):
        when = "D" if side["D"] else "!D"
        for window in found:
            assert abs(window.after - side["D"] * VDD) < 0.1 * VDD, f"Q moved with D at {side['D']}: {window}"
        power = child(group, "internal_power", when=when)
        for edge in ("rise", "fall"):
            own = mean([window.energy for window in found if window.edge == edge])
            figure = at(power, f"{edge}_power", slew) * 1e-12
            assert_energy(figure, own, f"CLK {edge}_power when {when} at {slew} ns")


# flop constraints

@dataclasses.dataclass
class Trial:
    level: float             # Q just before CLK falls
    delay: float             # CLK to Q at 50%, or None
    overlap: float           # CLK rise to clkb fall at 50%, or None


class Flop:
    """CLK rises at 0.5 ns to load the old value and at 2.5 ns for the trial, 1 ns high each time.
    A setup trial moves D from the old value to the new one at the edge less the offset. A hold
    trial brings D to the new value in the low phase and takes it back at the edge plus the offset."""

    FIRST = 0.5e-9
    HIGH = 1e-9
    EDGE = FIRST + 2 * HIGH

    def __init__(self, spice, kind, edge, clock_slew=CLOCK_SLEW, early=False):
        self.spice, self.kind, self.edge, self.clock_slew = spice, kind, edge, clock_slew
        # a hold trial's D leaves in the low phase, or early, 0.3 ns after the first edge's CLK ramp
        self.early = early
        moved = 1 if edge == "rise" else 0
        # D starts at the value the first edge loads
        self.start = 1 - moved if kind == "setup" else moved
        self.target = moved if kind == "setup" else 1 - moved
        self.netlist = Netlist("at_dfxtp_ov_1")

    def circuit(self):
        clock = ["0 0"]
        half = self.clock_slew * 1e-9 / 1.2
        for rise in (self.FIRST, self.EDGE):
            clock += [f"{ps(rise - half)} 0", f"{ps(rise + half)} {VDD}",
                      f"{ps(rise + self.HIGH - half)} {VDD}", f"{ps(rise + self.HIGH + half)} 0"]
        low, high = (0, VDD) if self.start == 0 else (VDD, 0)
        data = f"pwl(0 {low} {{away-dhalf}} {low} {{away+dhalf}} {high} {{back-dhalf}} {high} {{back+dhalf}} {low})"
        nets = {"CLK": "clk", "D": "d", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        return [f".param dhalf={ps(DATA_SLEW * 1e-9 / 1.2)} away=1n back=20n", self.netlist.include(),
                self.netlist.instance("x1", nets), f"vvpwr vpwr 0 {VDD}", f"vclk clk 0 pwl({' '.join(clock)})",
                f"vd d 0 {data}", f"cq q 0 {FLOP_LOAD}p"]

    def run(self, offsets):
        """One trial for each offset (s, larger is safer); the first should be far from the edge."""
        out = "rise" if self.target else "fall"
        after = f"td={ps(self.EDGE - self.clock_slew * 1e-9)}"
        sample = self.EDGE + self.HIGH - self.clock_slew * 1e-9 / 1.2 - 10e-12
        control, names = [], []
        for number, offset in enumerate(offsets):
            if self.kind == "setup":
                away, back = self.EDGE - offset, 20e-9
            else:
                away = (self.FIRST + self.clock_slew * 1e-9 / 1.2 + 0.3e-9 + DATA_SLEW * 1e-9 / 1.2 if self.early
                        else self.FIRST + self.HIGH + 0.4e-9)
                back = self.EDGE + offset
            tag = f"t{number}"
            control += [
                f"alterparam away={ps(away)}", f"alterparam back={ps(back)}", "reset",
                f"tran 1p {ps(self.EDGE + self.HIGH)} 0 5p",
                f"meas tran q{tag} find v(q) at={ps(sample)}",
                f"meas tran d{tag} trig v(clk) val={VDD / 2} {after} rise=1 targ v(q) val={VDD / 2} {after} {out}=1",
                f"meas tran o{tag} trig v(clk) val={VDD / 2} {after} rise=1 "
                f"targ v(x1.clkb) val={VDD / 2} {after} fall=1",
                # the measurements live in each run's own plot
                *echo([f"q{tag}", f"d{tag}", f"o{tag}"]),
            ]
            names += [f"q{tag}", f"d{tag}", f"o{tag}"]
        values = self.spice(f"{self.kind}_{self.edge}_{self.clock_slew:g}{'_early' if self.early else ''}",
                            self.circuit(), control, names,
                            optional=names)
        trials = [Trial(values[f"qt{number}"], values[f"dt{number}"], values[f"ot{number}"])
                  for number in range(len(offsets))]
        far = trials[0]
        assert far.level is not None and abs(far.level - self.target * VDD) <= CAPTURE_BAND * VDD, \
            f"{self.kind} {self.edge}: with D far from the edge Q ended at {far.level} V"
        assert far.delay is not None and far.overlap is not None, f"{self.kind} {self.edge}: no CLK to Q or clkb"
        return trials

    def captured(self, trial, reference):
        if trial.level is None or abs(trial.level - self.target * VDD) > CAPTURE_BAND * VDD:
            return False
        return trial.delay is not None and trial.delay <= LATE * reference.delay


def constraint(library, kind, edge):
    group = child(pin_group(library, "at_dfxtp_ov_1", "D"), "timing", timing_type=f"{kind}_rising")
    return at(group, f"{edge}_constraint", DATA_SLEW, CLOCK_SLEW) * 1e-9


def describe(trial, reference):
    delay = "none" if trial.delay is None else f"{trial.delay * 1e12:.1f} ps"
    return f"Q {trial.level:.3f} V, CLK to Q {delay} against {reference.delay * 1e12:.1f} ps far from the edge"


def least_passing(flop, low, high, step):
    """The least offset (s) of a scan from low to high at which the flop captures and keeps capturing."""
    offsets = [low + number * step for number in range(int(round((high - low) / step)) + 1)]
    far, *trials = flop.run([0.5e-9] + offsets)
    passed = [flop.captured(trial, far) for trial in trials]
    assert not passed[0] and passed[-1], \
        f"{flop.kind} {flop.edge} at CLK {flop.clock_slew} ns: the edge is not inside {low * 1e12:.0f} to " \
        f"{high * 1e12:.0f} ps ({passed[0]}, {passed[-1]})"
    first = max(number for number, found in enumerate(passed) if not found) + 1
    return offsets[first]


def setup_row(library, edge):
    group = child(pin_group(library, "at_dfxtp_ov_1", "D"), "timing", timing_type="setup_rising")
    found = libread.table(child(group, f"{edge}_constraint"))
    row = found.values[position(found.index_1, DATA_SLEW)]
    return {round(slew, 6): value * 1e-9 for slew, value in zip(found.index_2, row)}


# The entry is the edge found at CLK 100 ps, or, where it is the lower end of the
# interval toward the top of the CLK index, raised until interpolation reaches the
# edge found at the interval's middle (char.flop.envelope). The scans here find both
# edges again; decks of their own put an edge up to about 4 ps from char's near the
# 10% line.
TOP = CONSTRAINT_CLOCK_SLEWS[-1]
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_is_the_edge_of_capture(library, spice, edge):
    setup = constraint(library, "setup", edge)
    flop = Flop(spice, "setup", edge)
    far, early = flop.run([0.5e-9, setup + 5e-12])
    assert flop.captured(early, far), f"D {edge} at setup {setup * 1e12:.0f} ps + 5 ps: {describe(early, far)}"

    own = least_passing(flop, setup - 20e-12, setup + 5e-12, 1e-12)
    assert setup >= own - 3e-12, f"D {edge}: setup {setup * 1e12:.1f} ps is below the edge {own * 1e12:.1f} ps"
    if setup - own <= 3e-12:
        return
    row = setup_row(library, edge)
    assert row[CLOCK_SLEW] <= row[TOP], f"D {edge}: setup {setup * 1e12:.1f} ps is above the edge " \
                                        f"{own * 1e12:.1f} ps, but is not the lower end toward {TOP * 1e3:g} ps"
    middle = (row[CLOCK_SLEW] + row[TOP]) / 2
    between = (CLOCK_SLEW + TOP) / 2
    found = least_passing(Flop(spice, "setup", edge, clock_slew=between), middle - 20e-12, middle + 20e-12, 1e-12)
    assert abs(middle - found) <= 5e-12, \
        f"D {edge}: the table interpolates {middle * 1e12:.1f} ps at CLK {between * 1e3:g} ps, the edge there is " \
        f"{found * 1e12:.1f} ps (at 100 ps the table gives {setup * 1e12:.1f} ps, the edge {own * 1e12:.1f} ps)"


# At this point each hold is TOV, which is above the least hold that the flop
# needs, so D may still leave 20 ps sooner.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_is_the_overlap_of_its_own_run(library, spice, edge):
    hold = constraint(library, "hold", edge)
    flop = Flop(spice, "hold", edge)
    far, at_hold, sooner = flop.run([0.5e-9, hold, hold - 20e-12])

    overlap = far.overlap
    assert overlap <= hold + 1e-12, f"D {edge}: TOV {overlap * 1e12:.1f} ps is above the hold {hold * 1e12:.1f} ps"
    assert hold <= overlap + 1e-12, f"D {edge}: the hold {hold * 1e12:.1f} ps is not TOV {overlap * 1e12:.1f} ps"
    assert flop.captured(at_hold, far), f"D {edge} leaving at the hold {hold * 1e12:.1f} ps: {describe(at_hold, far)}"
    assert flop.captured(sooner, far), f"D {edge} leaving 20 ps before the hold: {describe(sooner, far)}"

    # the same with D having left the first edge's level right after that edge, as a flop's Q does
    early = Flop(spice, "hold", edge, early=True)
    far, at_hold = early.run([0.5e-9, hold])
    assert early.captured(at_hold, far), \
        f"D {edge} leaving at the hold {hold * 1e12:.1f} ps after an early move: {describe(at_hold, far)}"


# three-state disable

def test_disable_against_own_run(library, spice):
    slew = 0.1
    netlist = Netlist("at_einvp_1")
    length = slew * 1e-9 / 0.6
    start = 0.2e-9
    circuit = [netlist.include(), f"vvpwr vpwr 0 {VDD}",
               f"vte te 0 pwl(0 {VDD} {ps(start)} {VDD} {ps(start + length)} 0)"]
    # Z is held at VDD/2, so the arc ends when the cell stops driving it
    for level in (0, 1):
        nets = {"A": f"a{level}", "TE": "te", "Z": f"z{level}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0",
                "VNB": "0"}
        circuit += [netlist.instance(f"x{level}", nets), f"va{level} a{level} 0 {level * VDD:g}",
                    f"vz{level} z{level} 0 {VDD / 2}"]
    driven = spice("disable_dc", circuit, ["op", "let i0 = i(vz0)", "let i1 = i(vz1)", *echo(["i0", "i1"])],
                   ["i0", "i1"])
    for name, current in driven.items():
        assert current is not None and abs(current) > 1e-6, f"{name}: {current} A into VDD/2 while enabled"

    control = [f"tran 0.1p {ps(start + length + 1.5e-9)} 0 1p",
               f"meas tran middle when v(te)={VDD / 2} fall=1"]
    for level in (0, 1):
        control += [f"meas tran off{level} when i(vz{level})={0.1 * driven[f'i{level}']:.6g} cross=1 td={ps(start)}",
                    f"let t{level} = off{level} - middle"]
    times = spice("disable", circuit, control + echo(["t0", "t1"]), ["t0", "t1"])

    group = child(pin_group(library, "at_einvp_1", "Z"), "timing", related_pin="TE",
                  timing_type="three_state_disable")
    load = libread.table(child(group, "cell_rise")).index_2[0]
    # A high drives Z low, and its release is the cell_rise of the disable arc
    for kind, level in (("cell_rise", 1), ("cell_fall", 0)):
        figure, own = at(group, kind, slew, load) * 1e-9, times[f"t{level}"]
        assert own is not None, f"A at {level}: the current never fell to 10%"
        assert abs(figure - own) <= 0.1 * own, \
            f"disable {kind} (A at {level}) at {slew} ns: Liberty {figure * 1e12:.2f} ps against {own * 1e12:.2f} ps"
