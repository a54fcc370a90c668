"""Column pairing and ordering of the stick step."""

import random

import pytest

from cellgen import spice, stick
from cellgen.spice import Device, Schematic

from .conftest import ROOT

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def inverter_pair():
    """Two inverters in series: one Euler path, A's inverter beside B's, sharing the rails."""
    devices = [
        Device("mp1", "B", "A", "VPWR", "VPB", P, 0.72, 0.15),
        Device("mn1", "B", "A", "VGND", "VNB", N, 0.45, 0.15),
        Device("mp2", "Y", "B", "VPWR", "VPB", P, 0.72, 0.15),
        Device("mn2", "Y", "B", "VGND", "VNB", N, 0.45, 0.15),
    ]
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    return Schematic("pair", ports, dict.fromkeys(ports, "B") | {"A": "I", "Y": "O"}, devices)


def test_euler_path_without_break():
    orders, breaks = stick.order_columns(inverter_pair().devices)
    assert breaks == 0
    best = orders[0]
    assert [(p[0].gate, n[0].gate) for p, n in best] in ([("A", "A"), ("B", "B")], [("B", "B"), ("A", "A")])
    assert best[0][0][2] == best[1][0][1] == "VPWR"
    assert best[0][1][2] == best[1][1][1] == "VGND"


def test_no_euler_path_gives_a_break():
    # two P devices with no shared diffusion can only sit apart
    devices = [
        Device("mp1", "X", "A", "VPWR", "VPB", P, 0.72, 0.15),
        Device("mn1", "X", "A", "VGND", "VNB", N, 0.45, 0.15),
        Device("mp2", "Y", "B", "Z", "VPB", P, 0.72, 0.15),
        Device("mn2", "Y", "B", "VGND", "VNB", N, 0.45, 0.15),
    ]
    orders, breaks = stick.order_columns(devices)
    assert breaks == 1


def test_unequal_rows_are_refused():
    devices = inverter_pair().devices[:3]
    with pytest.raises(stick.StickError, match="unequal"):
        stick.order_columns(devices)


@pytest.mark.parametrize("cell", ["at_einvp_1", "at_mux2i_1"])
def test_device_order_does_not_change_the_stick(cell, tmp_path):
    schematic = spice.read(ROOT / "lib" / f"{cell}.spice")
    texts = []
    for seed in (1, 2):
        devices = list(schematic.devices)
        random.Random(seed).shuffle(devices)
        renamed = [Device(f"X{i}", d.drain, d.gate, d.source, d.body, d.model, d.w, d.l)
                   for i, d in enumerate(devices)]
        path = tmp_path / f"{seed}.stick"
        with open(path, "w") as f:
            stick.write(Schematic(schematic.name, schematic.ports, schematic.directions, renamed), "x", f)
        texts.append(path.read_text())
    assert texts[0] == texts[1]
    assert texts[0] == (ROOT / "cells" / "sticks" / f"{cell}.stick").read_text().replace(f"lib/{cell}.spice", "x")


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("*.PININFO A:I\n.subckt bad A\nX1 a b c sky130_fd_pr__nfet_01v8 w=0.45 l=0.15\n.ends\n")
    with pytest.raises(spice.SpiceError, match="expected"):
        spice.read(path)
    with pytest.raises(spice.SpiceError, match="no such schematic"):
        spice.read(tmp_path / "missing.spice")
