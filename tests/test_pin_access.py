"""OpenROAD finds an access point on every signal pin of our cells, at every site phase and flip.

This stands in for the checker's own pins command until it exists.
"""

import os
import pathlib
import re
import subprocess

from cellgen import spice

from .conftest import ALL_CELLS, DOUBLE_CELLS, ROOT

ORIENTS = ("R0", "MY", "MX", "R180")   # the last two only fit the flipped (odd) rows
DOUBLE_ORIENTS = ("R0", "MY")           # a double-height cell stands on an even row only
PHASES = 17                           # 17 sites of 0.46 um meet every offset against 0.34 um tracks
SLOT = 18                             # sites between instances: a different phase each, and no contact


def layout(cells):
    placements, wires, instances = [], [], []
    pairs = [(c, o) for c in cells for o in (DOUBLE_ORIENTS if c in DOUBLE_CELLS else ORIENTS)]
    for group, (cell, orient) in enumerate(pairs):
        row = 2 * group + (orient in ("MX", "R180"))
        ports = [p for p in spice.read(ROOT / "lib" / f"{cell}.spice").ports
                 if p not in ("VPWR", "VGND", "VPB", "VNB")]
        for phase in range(PHASES):
            name = f"{cell}_{orient}_{phase}"
            site = SLOT * phase
            placements.append(f"{name} {site * 0.46:.3f} {row * 2.72:.3f} {orient}")
            conns = []
            for port in ports:
                wires.append(f"  wire {name}_{port};")
                conns.append(f".{port}({name}_{port})")
            instances.append(f"  {cell} {name} ({', '.join(conns)});")
        rows = row + (2 if cell in DOUBLE_CELLS else 1)
    netlist = "module top ();\n" + "\n".join(wires + instances) + "\nendmodule\n"
    die = f"0 0 {SLOT * PHASES * 0.46 + 10:.2f} {rows * 2.72:.2f}"
    return netlist, "\n".join(placements) + "\n", die, len(wires)


def test_every_pin_has_an_access_point(tmp_path):
    assert "FLOW_HOME" in os.environ, "FLOW_HOME must name the OpenROAD flow scripts"
    netlist, placement, die, pins = layout(ALL_CELLS)
    (tmp_path / "top.v").write_text(netlist)
    (tmp_path / "placement.txt").write_text(placement)
    env = dict(os.environ, NETLIST=str(tmp_path / "top.v"), PLACEMENT=str(tmp_path / "placement.txt"),
               DIE=die, CELL_LEFS=" ".join(str(ROOT / "lib" / f"{c}.lef") for c in ALL_CELLS))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "tests" / "pin_access.tcl")],
                         cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    errors = [line for line in output.splitlines() if "DRT-0073" in line]
    assert not errors, f"no access point: {errors[:5]}"
    assert run.returncode == 0, output[-3000:]

    counts = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"ACCESS (\S+) (\S+) (\d+)", line.strip())
        if match:
            counts[(match[1], match[2])] = int(match[3])
    assert len(counts) == pins, f"OpenROAD reported {len(counts)} of {pins} pins"
    missing = sorted(f"{inst}/{pin}" for (inst, pin), n in counts.items() if n == 0)
    assert not missing, f"no access point: {missing[:10]} and {max(0, len(missing) - 10)} more"
