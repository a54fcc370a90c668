"""Deck text shared by the characteriser's jobs, on the set-up that char and the benches share."""

import pathlib

import simsetup
from simsetup import echo, seconds

MAX_STEP = 10e-12


def header(title, corner, netlist, params):
    return "\n".join([
        f"* char: {title} at {corner.name}",
        *simsetup.corner_lines(corner, params),
        f".include {pathlib.Path(netlist).resolve()}",
        "",
    ])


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


def transient(stop, max_step=MAX_STEP):
    return simsetup.transient(stop, max_step, "1p")

