"""Input capacitance, input-pin energy and leakage of a cell."""

import dataclasses
import pathlib

from char import deck
from char.logic import condition, states
from char.session import Session
from simsetup import read_values

SETTLED = 0.01
# input-pin energies of all states within this ratio share one table; otherwise each state gets its own
SHARED_RATIO = 1.25
# a pin with more states than this is measured in an evenly spaced sample of them, as many of each kind
SAMPLED = 8


class PinError(Exception):
    pass


@dataclasses.dataclass
class PinFigures:
    pin: str
    rise_capacitance: float = None      # F
    fall_capacitance: float = None
    slews: tuple = ()
    energy: list = None                 # [(when or None, {"rise": [J per slew], "fall": [...]})]


def pin_states(cell, pin, sampled=True):
    """Every state of the other inputs, and whether the output holds while pin toggles, as an even sample
    where sampled. For the three-state output itself, the states in which it is off."""
    if pin == cell.output:
        disabled = cell.disabled()
        return [(side, True) for side in states(list(cell.inputs)) if disabled.value(side)]
    others = [name for name in cell.inputs if name != pin]
    found = []
    for side in states(others):
        if cell.flop:
            holds = True       # after the first pulse, Q already holds D
        else:
            disabled = cell.disabled()
            low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
            off = disabled is not None and disabled.value(low) and disabled.value(high)
            holds = off or cell.logic().value(low) == cell.logic().value(high)
        found.append((side, holds))
    return sample(found) if sampled else found


def sample(found, count=SAMPLED):
    """At most count states, evenly spaced and half of each kind (output holding or moving) where both exist."""
    if len(found) <= count:
        return found
    holding = [item for item in found if item[1]]
    moving = [item for item in found if not item[1]]
    share = count // 2 if holding and moving else count
    picked = spaced(holding, min(len(holding), max(share, count - len(moving))))
    picked += spaced(moving, count - len(picked))
    return sorted(picked, key=found.index)


def spaced(items, count):
    if count <= 0 or not items:
        return []
    step = len(items) / count
    return [items[int(number * step)] for number in range(count)]


def pulse_times(slew, vdd, load):
    length = slew / 0.6 + 0.5e-9 + 15e-9 * load * (1.8 / vdd) ** 2
    first = 0.1e-9 + slew / 1.2
    return [first + number * length for number in range(4)], length


def circuit(cell, ports, pin, side_list, corner, netlist, movable=False):
    """One copy for each state of side_list; where movable, the other inputs' levels are parameters
    side_NAME (0 or 1), which alterparam can change before each reset."""
    params = {"slew": "100p", "load": "1f", "before": "0", "after": "1"}
    params |= {f"t{number}": f"{number + 1}n" for number in range(4)}
    if movable:
        params |= {f"side_{name.lower()}": str(level) for name, level in side_list[0][0].items()}
    lines = [deck.header(f"{cell.name} pin {pin}", corner, netlist, params)]
    for number, (side, _) in enumerate(side_list):
        tag = f"c{number}"
        nets = {port: f"{tag}_{port.lower()}" for port in cell.inputs + (cell.output,)}
        nets.update(VPWR=f"{tag}_vpwr", VPB=f"{tag}_vpwr", VGND="0", VNB="0")
        lines.append(deck.instance(tag, cell.name, ports, nets))
        lines.append(f"v{tag}_vpwr {tag}_vpwr 0 {{vdd}}")
        for name, level in side.items():
            if name != pin:
                value = f"side_{name.lower()}" if movable else level
                lines.append(f"v{tag}_{name.lower()} {nets[name]} 0 {{{value}*vdd}}")
        if cell.flop:
            # the flop's state is not a DC point, so its pin pulses twice and the second pulse counts
            points = ["0 0"]
            for number_, level in enumerate((1, 0, 1, 0)):
                points += [f"{{t{number_}-slew/1.2}} {{{1 - level}*vdd}}", f"{{t{number_}+slew/1.2}} {{{level}*vdd}}"]
        else:
            points = ["0 {before*vdd}", "{t0-slew/1.2} {before*vdd}", "{t0+slew/1.2} {after*vdd}"]
        lines.append(f"v{tag}_{pin.lower()} {nets[pin]} 0 pwl({' '.join(points)})")
        if pin != cell.output:
            lines.append(f"c{tag}_load {nets[cell.output]} 0 {{load}}")
    lines += [".end", ""]
    return "\n".join(lines)


def measure_slew(session, cell, pin, side_list, corner, slew, load, run):
    """Charge from the pin's source and energy from the supply, for a rise and a fall of the pin. A
    combinational cell takes each edge in its own run from its DC point."""
    vdd = corner.vdd
    centres, length = pulse_times(slew, vdd, load)
    if cell.flop:
        # one run: the pin's second pulse, rising then falling
        runs = [(None, [(2, "rise"), (3, "fall")])]
    else:
        runs = [((0, 1), [(0, "rise")]), ((1, 0), [(0, "fall")])]
    text, names = "", []
    for levels, edges in runs:
        lines, run_names = [], []
        for edge, out in edges:
            start = centres[edge] - slew / 1.2
            end = start + length
            for number, _ in enumerate(side_list):
                tag = f"c{number}"
                name = f"{tag}_{out}_{run}"
                lines += [
                    f"meas tran q{name} integ i(v{tag}_{pin.lower()}) from={deck.seconds(start)} to={deck.seconds(end)}",
                    f"meas tran e{name} integ i(v{tag}_vpwr) from={deck.seconds(start)} to={deck.seconds(end)}",
                    f"meas tran l{name} avg i(v{tag}_vpwr) from={deck.seconds(end - 0.1e-9)} to={deck.seconds(end)}",
                    f"meas tran p{name} find v({tag}_{pin.lower()}) at={deck.seconds(end - 1e-12)}",
                ]
                run_names += [f"q{name}", f"e{name}", f"l{name}", f"p{name}"]
        alters = [f"alterparam slew={deck.seconds(slew)}", f"alterparam load={load:g}p"]
        alters += [f"alterparam t{index}={deck.seconds(centre)}" for index, centre in enumerate(centres)]
        if levels is not None:
            alters += [f"alterparam before={levels[0]}", f"alterparam after={levels[1]}"]
        text += session.run("\n".join([*alters, "reset", deck.transient(end), *lines, deck.echo(run_names),
                                       "destroy all"]))
        names += run_names
    values = read_values(text, names, f"{session.folder} slew {slew}")
    figures = []
    for number, _ in enumerate(side_list):
        tag = f"c{number}"
        figure = {}
        for out, level in (("rise", 1), ("fall", 0)):
            name = f"{tag}_{out}_{run}"
            if abs(values[f"p{name}"] - level * vdd) > SETTLED * vdd:
                raise PinError(f"{session.folder}: {pin} did not reach {level * vdd:g} V")
            charge = -values[f"q{name}"] if out == "rise" else values[f"q{name}"]
            energy = -vdd * values[f"e{name}"] - (-vdd * values[f"l{name}"] * length)
            figure[out] = (charge / vdd, energy)
        figures.append(figure)
    return figures


def characterise(cell, pin, ports, corner, netlist, folder):
    """Capacitance at the middle slew, averaged over the sampled states, and the pin's own energy at three
    slews in the states where the output holds."""
    side_list = pin_states(cell, pin)
    slews = cell.slews(pin)
    chosen = (slews[0], slews[len(slews) // 2], slews[-1])
    load = cell.loads[0]
    by_slew = []
    with Session(pathlib.Path(folder), circuit(cell, ports, pin, side_list, corner, netlist)) as session:
        for number, slew in enumerate(chosen):
            by_slew.append(measure_slew(session, cell, pin, side_list, corner, slew * 1e-9, load, f"s{number}"))
    middle = by_slew[1]
    result = PinFigures(pin, slews=chosen)
    result.rise_capacitance = sum(figure["rise"][0] for figure in middle) / len(middle)
    result.fall_capacitance = sum(figure["fall"][0] for figure in middle) / len(middle)
    if pin == cell.output:
        return result
    holding = [number for number, (_, holds) in enumerate(side_list) if holds]
    if not holding:
        raise PinError(f"{cell.name}: the output moves with {pin} in every state")
    tables = {number: {out: [by_slew[index][number][out][1] for index in range(len(chosen))]
                       for out in ("rise", "fall")} for number in holding}
    states_used = {number: side_list[number][0] for number in holding}
    if not cell.flop:
        tables, states_used = every_state(cell, pin, ports, corner, netlist, folder, chosen, load, tables)
    sums = [table["rise"][1] + table["fall"][1] for table in tables.values()]
    spread = max(sums) / min(sums) if min(sums) > 0 else float("inf")
    if spread <= SHARED_RATIO:
        shared = {out: [sum(table[out][index] for table in tables.values()) / len(tables)
                        for index in range(len(chosen))] for out in ("rise", "fall")}
        result.energy = [(None, shared)]
    else:
        result.energy = [(condition({name: level for name, level in states_used[key].items() if name != pin}),
                          tables[key]) for key in tables]
    return result


def every_state(cell, pin, ports, corner, netlist, folder, chosen, load, sampled):
    """The pin's own energy in every state where the output holds, at the middle slew, in one copy whose
    other inputs are moved between runs. The other two slews add the sampled states' mean change from
    the middle slew."""
    holding = [side for side, holds in pin_states(cell, pin, sampled=False) if holds]
    offsets = {out: [sum(table[out][index] - table[out][1] for table in sampled.values()) / len(sampled)
                     for index in range(len(chosen))] for out in ("rise", "fall")}
    tables = {}
    first = [(holding[0], True)]
    deck_text = circuit(cell, ports, pin, first, corner, netlist, movable=True)
    with Session(pathlib.Path(folder) / "states", deck_text) as session:
        for number, side in enumerate(holding):
            session.run("\n".join(f"alterparam side_{name.lower()}={level}" for name, level in side.items()))
            figure = measure_slew(session, cell, pin, first, corner, chosen[1] * 1e-9, load, f"h{number}")[0]
            tables[number] = {out: [figure[out][1] + offsets[out][index] for index in range(len(chosen))]
                              for out in ("rise", "fall")}
    return tables, dict(enumerate(holding))


# leakage

def leakage_states(cell):
    if cell.flop:
        return [{cell.clock: clock, cell.next_state: data, cell.output: stored}
                for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
    return list(states(list(cell.inputs)))


# a flop's state is held this long in the transient that gives its floating nodes' levels
HELD_FOR = 5e-9


def floating_levels(session, cell, nets, corner, state_list):
    """Each state's floating stored nodes as a transient leaves them HELD_FOR after the state is set.
    Every state is reached by a capture of the other value and then of its own, so the stack holds the
    charge that a toggling flop leaves in it."""
    slot = 7e-9 + HELD_FOR
    waves = {cell.clock: [(0.0, 0)], cell.next_state: [(0.0, 0)]}
    for number, state in enumerate(state_list):
        start, stored = number * slot, state[cell.output]
        changes = [(0.2e-9, cell.next_state, 1 - stored), (1e-9, cell.clock, 1), (3e-9, cell.clock, 0),
                   (4e-9, cell.next_state, stored), (5e-9, cell.clock, 1), (7e-9, cell.next_state, state[cell.next_state]),
                   (7e-9, cell.clock, state[cell.clock]), (slot - 0.05e-9, cell.clock, 0)]
        for time, pin, level in changes:
            waves[pin] += [(start + time, waves[pin][-1][1]), (start + time + 20e-12, level)]
    alters = [f"alter v{pin.lower()} pwl = [ {' '.join(f'{time:.6g} {level * corner.vdd:g}' for time, level in points)} ]"
              for pin, points in waves.items()]
    statements, names = [], []
    for number, _ in enumerate(state_list):
        at = deck.seconds(number * slot + slot - 0.1e-9)
        for node, _, _ in cell.held:
            statements.append(f"meas tran n{node}{number} find v(x1.{node}) at={at}")
            names.append(f"n{node}{number}")
        statements.append(f"meas tran q{number} find v({nets[cell.output]}) at={at}")
        names.append(f"q{number}")
    text = session.run("\n".join([*alters, deck.transient(len(state_list) * slot), *statements, deck.echo(names),
                                  "destroy all"]))
    values = read_values(text, names, f"{session.folder} flop states")
    levels = []
    for number, state in enumerate(state_list):
        if abs(values[f"q{number}"] - state[cell.output] * corner.vdd) > 0.1 * corner.vdd:
            raise PinError(f"{session.folder}: the flop did not hold Q at {state[cell.output]} in state "
                           f"{condition(state)}")
        levels.append({node: values[f"n{node}{number}"] for node, _, _ in cell.held})
    return levels


def leakage(cell, ports, corner, netlist, folder):
    """Supply current in each static state at DC, as power (W), with its Liberty 'when'.

    A flop's stored nodes float in some states. Where the DC point with every node free still holds Q, that
    point is the state's leakage: it is what the flop draws once its clock has stopped there, after a floating
    node has drifted to where its leakage settles it. Where DC loses Q, the state cannot last, and each floating
    node is held by a source of its own, whose current is not the supply's, at the level that a transient leaves
    it in that state."""
    from char.logic import Function
    vdd = corner.vdd
    nets = {port: port.lower() for port in ports}
    nets.update(VPWR="vpwr", VPB="vpwr", VGND="0", VNB="0")
    lines = [deck.header(f"{cell.name} leakage", corner, netlist, {}), deck.instance("1", cell.name, ports, nets),
             "vvpwr vpwr 0 {vdd}"]
    lines += [f"v{pin.lower()} {nets[pin]} 0 0" for pin in cell.inputs]
    for node, _, _ in cell.held:
        lines += [f"vhold_{node} hold_{node} 0 0", f"rhold_{node} hold_{node} x1.{node} 1e15"]
    found = []
    state_list = leakage_states(cell)
    with Session(pathlib.Path(folder), "\n".join(lines + [".end", ""])) as session:
        levels = floating_levels(session, cell, nets, corner, state_list) if cell.held else None
        for number, state in enumerate(state_list):
            expected = state[cell.output] if cell.flop else cell.logic().value(state)
            if cell.three_state and cell.disabled().value(state):
                expected = None
            alters = [f"alter v{pin.lower()} dc={state[pin] * vdd:g}" for pin in cell.inputs]
            alters += [f"alter v{pin.lower()} pwl = [ 0 {state[pin] * vdd:g} 1 {state[pin] * vdd:g} ]"
                       for pin in cell.inputs] if cell.held else []
            # first every node free, then, where one floats, the floating nodes held
            floating = {node: Function(floats).value(state) for node, floats, _ in cell.held}
            attempts = [[f"alter rhold_{node} = 1e15" for node in floating]]
            if any(floating.values()):
                attempts.append([line for node, held in floating.items()
                                 for line in (f"alter vhold_{node} dc={levels[number][node]:.6g}",
                                              f"alter rhold_{node} = {1 if held else 1e15:g}")])
            for attempt, hold in enumerate(attempts):
                names = [f"l{number}_{attempt}", f"q{number}_{attempt}"]
                text = session.run("\n".join([*alters, *hold, "op", f"let {names[0]} = i(vvpwr)",
                                              f"let {names[1]} = v({nets[cell.output]})", deck.echo(names),
                                              "destroy all"]))
                values = read_values(text, names, f"{session.folder} state {condition(state)}")
                kept = expected is None or abs(values[names[1]] - expected * vdd) <= 0.1 * vdd
                if kept:
                    break
            if not kept:
                raise PinError(f"{folder}: {cell.output} is at {values[names[1]]:.3f} V at DC in state "
                               f"{condition(state)}")
            found.append((condition(state), -vdd * values[names[0]]))
    return found
