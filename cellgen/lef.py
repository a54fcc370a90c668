"""Write the abstract view (LEF macro) of a cell from its Magic GDS and its schematic."""

import argparse
import os
import pathlib
import sys
import tempfile

import klayout.db as db

from attest_rows import kit
from attest_rows.nets import region, texts
from attest_rows.schematic import SchematicError, read as read_subckts

POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
RAILS = ("VPWR", "VGND")

# label layer, and the layer whose shape under the label becomes the port.
# Signal pins take the whole li1 drawing under the label, because Magic keeps only
# the li1.pin piece that holds the label and the rest of the pin would land in OBS.
PIN_LAYERS = {
    "li1": ("li1.label", "li1"),
    "met1": ("met1.label", "met1.pin"),
    "nwell": ("nwell.label", "nwell"),
    "pwell": ("pwell.label", "pwell.pin"),
}
PORT_LAYER = {"VPWR": "met1", "VGND": "met1", "VPB": "nwell", "VNB": "pwell"}


class LefError(Exception):
    pass


def read_schematic(path, cell):
    """Return [(port, direction)] in port order from the .subckt and its *.PININFO."""
    try:
        subckts = read_subckts(path)
    except SchematicError as error:
        raise LefError(str(error)) from None
    found = [subckt for name, subckt in subckts.items() if name.lower() == cell.lower()]
    if len(found) != 1:
        raise LefError(f"{path}: expected one .subckt {cell}, found {len(found)}")
    subckt = found[0]
    if not subckt.pininfo:
        raise LefError(f"{path}: no *.PININFO line")

    missing = [port for port in subckt.ports if port not in subckt.directions]
    if missing:
        raise LefError(f"{path}: missing from *.PININFO: {', '.join(missing)}")
    extra = sorted(set(subckt.directions) - set(subckt.ports))
    if extra:
        raise LefError(f"{path}: *.PININFO names that are not ports of {cell}: {', '.join(extra)}")
    return [(port, subckt.directions[port]) for port in subckt.ports]


def read_layout(path, cell):
    if not os.path.isfile(path):
        raise LefError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{path} has no cell named {cell}")
    return layout, top


def rectangles(shapes, layer, dbu):
    """Cut merged shapes into sorted rectangles in um, checking the grid."""
    boxes = []
    for piece in shapes.decompose_convex_to_region().each():
        box = piece.bbox()
        if not piece.is_box():
            raise LefError(f"non-Manhattan {layer} shape near ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})")
        corners = [value * dbu for value in (box.left, box.bottom, box.right, box.top)]
        if not all(kit.on_grid(value) for value in corners):
            raise LefError(f"{layer} rectangle at ({corners[0]}, {corners[1]}) is off the {kit.GRID} um grid")
        boxes.append(tuple(kit.snap(value) + 0.0 for value in corners))
    return sorted(boxes, key=lambda rect: (rect[1], rect[0], rect[3], rect[2]))


def cell_size(layout, top, dbu):
    area = region(layout, top, "areaid.sc")
    if area.is_empty():
        raise LefError(f"{top.name} has no areaid.sc outline")
    box = area.bbox()
    if area.count() != 1 or not area[0].is_box() or box.left != 0 or box.bottom != 0:
        raise LefError(f"areaid.sc of {top.name} is not one box with its lower left corner at (0, 0)")

    width, height = box.width() * dbu, box.height() * dbu
    steps = round(width / kit.GRID)
    site_steps = round(kit.SITE.width / kit.GRID)
    sites = [site for site in (kit.SITE, kit.SITE_DOUBLE) if round(height / kit.GRID) == round(site.height / kit.GRID)]
    if not sites:
        raise LefError(f"{top.name} is {height:.3f} um high, the {kit.SITE.name} site is {kit.SITE.height:.3f} "
                       f"and the {kit.SITE_DOUBLE.name} site {kit.SITE_DOUBLE.height:.3f}")
    if not kit.on_grid(width) or steps % site_steps:
        raise LefError(f"{top.name} is {width:.3f} um wide, not a whole number of {kit.SITE.width:.3f} um sites")
    return width, height, sites[0]


def pin_shapes(layout, top, ports):
    """Return {port: [Region]} on each port's own LEF layer, checking every label. A port
    labelled on shapes that do not touch (the two VGND rails of a double-height cell)
    has one Region for each, which become the PORTs of its PIN."""
    names = {port for port, _ in ports}
    shapes = {}
    for layer, (label_layer, shape_layer) in PIN_LAYERS.items():
        pins = region(layout, top, shape_layer)
        number, datatype = kit.LAYERS[shape_layer]
        for text, point in texts(layout, top, label_layer):
            where = f"label {text} on {label_layer} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
            if text not in names:
                raise LefError(f"{where} is not a port of the schematic")
            under = [polygon for polygon in pins.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{where} lies on no {shape_layer} ({number}/{datatype}) shape")
            if PORT_LAYER.get(text, "li1") == layer:
                shapes.setdefault(text, db.Region()).insert(under)

    missing = [port for port in names if port not in shapes]
    if missing:
        wanted = ", ".join(f"{port} on {PIN_LAYERS[PORT_LAYER.get(port, 'li1')][0]}" for port in sorted(missing))
        raise LefError(f"no label for {wanted}")
    pieces = {}
    for port, pin in shapes.items():
        merged = pin.merged()
        pieces[port] = [db.Region(polygon) for polygon in merged.each()]
        pieces[port].sort(key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
    return pieces


def format_rects(rects, indent):
    return [f"{indent}RECT {' '.join(f'{value:.3f}' for value in rect)} ;" for rect in rects]


def macro(gds, schematic, cell):
    layout, top = read_layout(gds, cell)
    ports = read_schematic(schematic, cell)
    dbu = layout.dbu
    width, height, site = cell_size(layout, top, dbu)
    shapes = pin_shapes(layout, top, ports)

    lines = [
        f"# {cell}: written by cellgen.lef from {gds}, do not edit",
        "VERSION 5.7 ;",
        "  NOWIREEXTENSIONATPIN ON ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {cell}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site.name} ;",
    ]
    for port, direction in ports:
        use = "POWER" if port in POWER else "GROUND" if port in GROUND else "SIGNAL"
        layer = PORT_LAYER.get(port, "li1")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        for piece in shapes[port]:
            lines += ["    PORT", f"      LAYER {layer} ;"]
            lines += format_rects(rectangles(piece, layer, dbu), "        ")
            lines.append("    END")
        lines.append(f"  END {port}")

    # obstructions: drawing not covered by the pins on that layer
    obstructions = []
    for layer in ("li1", "met1"):
        covered = db.Region()
        for port, pin in shapes.items():
            if PORT_LAYER.get(port, "li1") == layer:
                for piece in pin:
                    covered += piece
        rects = rectangles(region(layout, top, layer) - covered, layer, dbu)
        if rects:
            obstructions += [f"      LAYER {layer} ;"] + format_rects(rects, "        ")
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]

    lines += [f"END {cell}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(gds, schematic, out):
    """Write out atomically, leaving no file behind when the cell fails."""
    cell = pathlib.Path(gds).stem
    out = pathlib.Path(out)
    out.unlink(missing_ok=True)
    text = macro(gds, schematic, cell)

    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    try:
        with os.fdopen(handle, "w") as f:
            f.write(text)
        os.replace(temporary, out)
    except BaseException:
        os.unlink(temporary)
        raise
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.lef")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--schematic", default="lib/{cell}.spice", help="schematic path, {cell} is the cell name")
    parser.add_argument("--out", default="build/views", help="LEF file for one GDS ending in .lef, else a folder")
    args = parser.parse_args(argv)
    if len(args.gds) > 1 and "{cell}" not in args.schematic:
        parser.error("--schematic must contain {cell} when several GDS files are given")

    single = len(args.gds) == 1 and args.out.endswith(".lef")
    failed = 0
    for gds in args.gds:
        cell = pathlib.Path(gds).stem
        out = pathlib.Path(args.out) if single else pathlib.Path(args.out) / f"{cell}.lef"
        try:
            print(f"wrote {write_lef(gds, args.schematic.replace('{cell}', cell), out)}")
        except LefError as error:
            print(f"cellgen.lef: {cell}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
