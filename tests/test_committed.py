"""Committed schematics and stick files equal what their generators write now."""

import os
import subprocess
import sys

import pytest

from cellgen import spice, stick

from .conftest import BUILT_CELLS, ROOT


@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_stick_file_is_regenerated_unchanged(cell, tmp_path):
    source = f"lib/{cell}.spice"
    schematic = spice.read(ROOT / source)
    with open(tmp_path / "new.stick", "w") as f:
        stick.write(schematic, source, f)
    committed = (ROOT / "cells" / "sticks" / f"{cell}.stick").read_text()
    assert (tmp_path / "new.stick").read_text() == committed, f"cells/sticks/{cell}.stick is stale: run make views"


# the two longest stick steps: compared with the stick file that make lib has just written
# instead of being run again
SLOW_CELLS = ["at_mux4_2", "at_dfxtp_ov_1"]
NETLISTS = BUILT_CELLS + SLOW_CELLS


@pytest.mark.parametrize("cell", SLOW_CELLS)
def test_slow_stick_file_is_the_one_make_lib_wrote(cell):
    built = ROOT / "build" / "sticks" / f"{cell}.stick"
    assert built.is_file(), f"build/sticks/{cell}.stick is missing: run make lib"
    committed = (ROOT / "cells" / "sticks" / f"{cell}.stick").read_text()
    assert built.read_text() == committed, f"cells/sticks/{cell}.stick is stale: run make views"


def test_schematics_are_regenerated_unchanged(tmp_path):
    python = ROOT / ".venv-hdl21" / "bin" / "python"
    assert python.exists(), "the Hdl21 venv is missing: run make venv"
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([str(python), "-m", "cells.netlists", "--out", str(tmp_path), *NETLISTS],
                   cwd=ROOT, env=env, check=True, capture_output=True)
    for cell in NETLISTS:
        fresh = (tmp_path / f"{cell}.spice").read_text()
        assert fresh == (ROOT / "lib" / f"{cell}.spice").read_text(), f"lib/{cell}.spice is stale: run make views"
