import os

import pytest

from attest_rows import kit
from cellgen import lef
from tests.cases.lef_cell import NAME, WIDTH, build_cell, write_schematic


def run(tmp_path, **build):
    gds = build_cell(tmp_path / f"{NAME}.gds", **build)
    write_schematic(tmp_path / f"{NAME}.spice")
    out = tmp_path / "views" / f"{NAME}.lef"
    status = lef.main([str(gds), "--schematic", str(tmp_path / "{cell}.spice"), "--out", str(out)])
    return status, out


def sections(text):
    """Map each PIN name and OBS layer to its RECT lines."""
    rects = {}
    for line in text.splitlines():
        words = line.split()
        if words[0] in ("PIN", "OBS"):
            section = words[-1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            key = f"OBS {layer}" if section == "OBS" else section
            rects.setdefault(key, []).append(" ".join(words[1:5]))
    return rects


# every signal pin is the whole li1 polygon under its label, stub included
VIEW = {
    "A": ["0.085 0.995 0.255 2.100", "0.255 0.995 0.425 1.665"],
    "Y": ["0.935 0.255 1.295 0.595", "1.125 0.595 1.295 2.465"],
    "VGND": ["0.000 -0.240 1.380 0.240"],
    "VNB": ["0.150 -0.080 0.310 0.080"],
    "VPB": ["-0.190 1.305 1.570 2.910"],
    "VPWR": ["0.000 2.480 1.380 2.960"],
    "OBS li1": [
        "0.000 -0.085 1.380 0.085",
        "0.595 0.255 0.765 2.465",
        "0.000 2.635 1.380 2.805",
    ],
    "OBS met1": ["0.550 1.000 0.850 1.300", "1.140 1.700 1.280 2.300"],
}


def test_cell_view(tmp_path):
    status, out = run(tmp_path)
    assert status == 0
    text = out.read_text()
    assert "  SIZE 1.380 BY 2.720 ;" in text
    assert "  SITE unithd ;" in text
    first, second = text.splitlines()[:2]
    assert first.startswith("# ") and "written by cellgen.lef" in first
    assert second == "VERSION 5.7 ;" and text.endswith("END LIBRARY\n")
    assert sections(text) == VIEW

    pin_a = text[text.index("PIN A"):text.index("END A")]
    assert "DIRECTION INPUT ;" in pin_a and "USE SIGNAL ;" in pin_a
    pin_vpwr = text[text.index("PIN VPWR"):text.index("END VPWR")]
    assert "USE POWER ;" in pin_vpwr and "SHAPE ABUTMENT ;" in pin_vpwr

    # a second run gives the same bytes
    assert run(tmp_path)[0] == 0
    assert out.read_text() == text


def test_small_pin_squares(tmp_path):
    # Magic writes each li1 pin back as a small square around the label
    status, out = run(tmp_path, li1_pins="square")
    assert status == 0
    assert sections(out.read_text()) == VIEW


def test_narrow_cell(tmp_path, capsys):
    status, out = run(tmp_path, width=WIDTH - kit.GRID)
    assert status == 1
    assert "not a whole number of 0.460 um sites" in capsys.readouterr().err
    assert not out.exists()


def garble_gds(tmp_path):
    (tmp_path / f"{NAME}.gds").write_bytes(os.urandom(512))


def drop_pininfo(tmp_path):
    write_schematic(tmp_path / f"{NAME}.spice", pininfo=False)


def remove_label(tmp_path):
    build_cell(tmp_path / f"{NAME}.gds", skip_label="Y")


def stray_label(tmp_path):
    # a pin square still sits under the label, which must not count
    build_cell(tmp_path / f"{NAME}.gds", li1_pins="square", move_label=("A", 0.255, 2.3))


def remove_gds(tmp_path):
    (tmp_path / f"{NAME}.gds").unlink()


@pytest.mark.parametrize("damage, message", [
    (remove_gds, "no GDS file"),
    (garble_gds, "cannot read GDS"),
    (remove_label, "no label for Y on li1.label"),
    (stray_label, "label A on li1.label at (0.255, 2.300) lies on no li1 (67/20) shape"),
    (drop_pininfo, "no *.PININFO line"),
])
def test_bad_input(tmp_path, capsys, damage, message):
    gds = build_cell(tmp_path / f"{NAME}.gds")
    write_schematic(tmp_path / f"{NAME}.spice")
    damage(tmp_path)

    # a stale view from an earlier run must go too
    out = tmp_path / "views" / f"{NAME}.lef"
    out.parent.mkdir()
    out.write_text("stale\n")

    status = lef.main([str(gds), "--schematic", str(tmp_path / "{cell}.spice"), "--out", str(out.parent)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert list(out.parent.iterdir()) == []
