"""Deck text shared by the characteriser's jobs."""

import pathlib

from char.session import fet_models

MAX_STEP = 10e-12


def header(title, corner, netlist, params):
    values = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([
        f"* char: {title} at {corner.name}",
        *fet_models(corner.process),
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} {values}".rstrip(),
        f".include {pathlib.Path(netlist).resolve()}",
        "",
    ])


def seconds(value):
    return f"{value * 1e12:.4f}p"


def ramp_points(start, centres, slew_param="slew"):
    """PWL points of a signal that starts at start (0 or 1) and crosses 50% at each centre time,
    with a straight ramp whose 20-80% time is the parameter slew_param."""
    level = start
    points = [("0", "{vdd}" if level else "0")]
    half = f"{slew_param}/1.2"
    for centre in centres:
        time = seconds(centre)
        points.append((f"{{{time}-{half}}}", "{vdd}" if level else "0"))
        level = 1 - level
        points.append((f"{{{time}+{half}}}", "{vdd}" if level else "0"))
    return " ".join(f"{time} {value}" for time, value in points)


def pwl(points):
    """PWL text of (time in s, level 0..1 of vdd) pairs."""
    return " ".join(f"{seconds(time)} {{{level:g}*vdd}}" for time, level in points)


def instance(name, cell, ports, nets):
    return f"x{name} {' '.join(nets[port] for port in ports)} {cell}"


def transient(stop):
    # ngspice can stop with "timestep too small" when the stop time is a whole
    # number of maximum steps, so each run ends half a step late
    return f"tran 1p {seconds(stop + MAX_STEP / 2)} 0 {seconds(MAX_STEP)}"


def echo(names):
    return "\n".join(f'echo "@v {name} $&{name}"' for name in names)
