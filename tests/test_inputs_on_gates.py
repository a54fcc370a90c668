"""Every input pin of our schematics drives gates only."""

import pytest

from cellgen import spice

from .conftest import ALL_CELLS, ROOT


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_inputs_drive_gates_only(cell):
    schematic = spice.read(ROOT / "lib" / f"{cell}.spice")
    assert spice.inputs_on_diffusion(schematic) == []


def planted(tmp_path, old, new):
    text = (ROOT / "lib" / "at_einvp_1.spice").read_text()
    assert old in text
    path = tmp_path / "at_einvp_1.spice"
    path.write_text(text.replace(old, new))
    return spice.read(path)


def test_planted_diffusion_input_is_found(tmp_path):
    # A on the source of the N pull-down instead of its gate alone
    schematic = planted(tmp_path, "Xmn2 Z A pd VNB", "Xmn2 Z A A VNB")
    assert spice.inputs_on_diffusion(schematic) == [("A", "Xmn2", "source")]


def test_input_moved_onto_a_gate_passes(tmp_path):
    # TE on the gate that A had, one more gate and no diffusion; the output Z stays on drains
    schematic = planted(tmp_path, "Xmn2 Z A pd VNB", "Xmn2 Z TE pd VNB")
    assert spice.inputs_on_diffusion(schematic) == []
    assert any(device.drain == "Z" for device in schematic.devices)
