"""Synthetic three-site cell as Magic would write it, for the LEF writer tests."""

import gdstk

from attest_rows import kit

NAME = "lef_cell"
WIDTH = 3 * kit.SITE.width
SQUARE_HALF = 0.085


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), *kit.LAYERS[layer]))


def label(cell, layer, text, x, y):
    number, texttype = kit.LAYERS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))


def build_cell(path, width=WIDTH, skip_label=None, li1_pins="drawn", move_label=None):
    """Write the cell to path.

    skip_label leaves out that port's label and move_label is (port, x, y).
    li1_pins "square" draws each signal pin as a small li1.pin square around
    its label, the way Magic writes it back, instead of over the pin's li1.
    """
    cell = gdstk.Cell(NAME)
    height = kit.SITE.height
    labels = []
    drawn = li1_pins == "drawn"

    box(cell, "areaid.sc", 0, 0, width, height)

    # rails
    met1_half, li1_half = kit.ROW["rail.met1_half"], kit.ROW["rail.li1_half"]
    for net, y in (("VGND", 0), ("VPWR", height)):
        box(cell, "met1", 0, y - met1_half, width, y + met1_half)
        box(cell, "met1.pin", 0, y - met1_half, width, y + met1_half)
        box(cell, "li1", 0, y - li1_half, width, y + li1_half)
        labels.append(("met1.label", net, 0.23, y))

    # wells
    bottom, top = kit.ROW["nwell.y"]
    extension = kit.ROW["nwell.x_ext"]
    box(cell, "nwell", -extension, bottom, width + extension, top)
    labels.append(("nwell.label", "VPB", 0.23, height))
    box(cell, "pwell.pin", 0.15, -0.08, 0.31, 0.08)
    labels.append(("pwell.label", "VNB", 0.23, 0))

    # input A, a stub on top of its pad, the pin split into two overlapping boxes
    box(cell, "li1", 0.085, 0.995, 0.425, 1.665)
    box(cell, "li1", 0.085, 1.665, 0.255, 2.1)
    if drawn:
        box(cell, "li1.pin", 0.085, 0.995, 0.425, 1.4)
        box(cell, "li1.pin", 0.085, 1.3, 0.425, 1.665)
    labels.append(("li1.label", "A", 0.255, 1.1))

    # output Y, one L-shaped polygon with met1 over it
    outline = [(0.935, 0.255), (1.295, 0.255), (1.295, 2.465), (1.125, 2.465), (1.125, 0.595), (0.935, 0.595)]
    cell.add(gdstk.Polygon(outline, *kit.LAYERS["li1"]))
    if drawn:
        cell.add(gdstk.Polygon(outline, *kit.LAYERS["li1.pin"]))
    box(cell, "met1", 1.14, 1.7, 1.28, 2.3)
    labels.append(("li1.label", "Y", 1.21, 1.5))

    # internal net
    box(cell, "li1", 0.595, 0.255, 0.765, 2.465)
    box(cell, "mcon", 0.595, 1.065, 0.765, 1.235)
    box(cell, "met1", 0.55, 1.0, 0.85, 1.3)

    for layer, text, x, y in labels:
        if move_label and move_label[0] == text:
            x, y = move_label[1:]
        if text == skip_label:
            continue
        label(cell, layer, text, x, y)
        if layer == "li1.label" and not drawn:
            box(cell, "li1.pin", x - SQUARE_HALF, y - SQUARE_HALF, x + SQUARE_HALF, y + SQUARE_HALF)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def write_schematic(path, pininfo=True):
    lines = [f"* {NAME}: inverter for the LEF writer tests"]
    if pininfo:
        lines.append("*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B")
    lines += [
        f".subckt {NAME} A Y VGND VNB VPB VPWR",
        f"Xmn0 Y A VGND VNB {kit.NFET} w=0.42 l=0.15",
        f"Xmp0 Y A VPWR VPB {kit.PFET} w=0.42 l=0.15",
        ".ends",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path
