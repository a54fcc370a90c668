"""Every device of every schematic has a model bin in the kit's combined models at tt (DR-15)."""

import os
import pathlib
import subprocess

import pytest

from cellgen import spice

from .conftest import ALL_CELLS, ROOT

def models():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must name the folder that holds the sky130A kit"
    path = pathlib.Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"no combined models at {path}"
    return path


def deck(body):
    return "\n".join([
        "* model bin check",
        f".lib {models()} tt",
        body,
        "vdd vdd 0 1.8",
        ".control",
        "op",
        ".endc",
        ".end",
    ]) + "\n"


def cell_deck(path):
    schematic = spice.read(path)
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    pins = [nodes.get(p, "vdd" if schematic.directions[p] == "I" else p.lower()) for p in schematic.ports]
    return deck(f".include {path}\nx1 {' '.join(pins)} {schematic.name}")


def run_all(decks, folder):
    """Start every ngspice run at once, one thread each, and wait for all."""
    runs = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        runs[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                      stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    results = {}
    for name, process in runs.items():
        code = process.wait(timeout=300)
        results[name] = (code, (folder / f"{name}.log").read_text())
    return results


def test_every_device_has_a_bin(tmp_path):
    models()
    decks = {cell: cell_deck(ROOT / "lib" / f"{cell}.spice") for cell in ALL_CELLS}
    decks["nfet_036"] = deck("xbad vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.36 l=0.15")
    decks["nfet_042"] = deck("xgood vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    results = run_all(decks, tmp_path)

    # the made-up size must fail, or this test proves nothing
    code, log = results.pop("nfet_036")
    assert code != 0 and "could not find a valid modelname" in log
    code, log = results.pop("nfet_042")
    assert code == 0, log[-2000:]

    for cell, (code, log) in results.items():
        assert "could not find a valid modelname" not in log, f"{cell}: a device size has no model bin"
        assert code == 0, f"{cell}: ngspice failed\n{log[-2000:]}"
