"""Draw cell layouts as PNG pictures at one fixed scale, in the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

PDK = "sky130A"
PIXELS_PER_UM = 200
MARGIN = 0.25  # um around the cell's bounding box

# Labels use the bitmap font (0) at one fixed size, because the stroke font (1) came out
# upside down in off-screen pictures and Magic writes much larger text sizes than the kit.
VIEW_CONFIG = {
    "background-color": "#000000",
    "grid-visible": "false",
    "text-visible": "true",
    "text-color": "auto",
    "text-lazy-rendering": "false",
    "text-font": "0",
    "default-font-size": "4",
    "apply-text-trans": "false",
    "bitmap-oversampling": "1",
}

# Stipples are drawn at twice their screen size, so that the layers can still be
# told apart at PIXELS_PER_UM.
STIPPLE_RESOLUTION = 0.5


class PictureError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set (it names the folder that holds the sky130A kit)")
    return pathlib.Path(root) / PDK


def layer_properties():
    lyp = kit_root() / "libs.tech" / "klayout" / "tech" / f"{PDK}.lyp"
    if not lyp.is_file():
        raise PictureError(f"no layer properties file {lyp}")
    return lyp


def kit_library(cell):
    """GDS of the kit library that a cell such as sky130_fd_sc_hd__einvp_1 belongs to."""
    library, separator, _ = cell.partition("__")
    if not separator or not library:
        raise PictureError(f"'{cell}' is not a kit cell name of the form LIBRARY__CELL")
    return kit_root() / "libs.ref" / library / "gds" / f"{library}.gds"


def picture_box(layout, cell):
    """Drawn region in um and picture size in pixels, at PIXELS_PER_UM."""
    bbox = layout.cell(cell).dbbox()
    if bbox.empty():
        raise PictureError(f"cell {cell} is empty")
    width = round((bbox.width() + 2 * MARGIN) * PIXELS_PER_UM)
    height = round((bbox.height() + 2 * MARGIN) * PIXELS_PER_UM)
    centre = bbox.center()
    half_width = width / PIXELS_PER_UM / 2
    half_height = height / PIXELS_PER_UM / 2
    box = db.DBox(centre.x - half_width, centre.y - half_height, centre.x + half_width, centre.y + half_height)
    return box, width, height


def draw(gds, cell, lyp, out):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise PictureError(f"no GDS file {gds}")

    view = lay.LayoutView()
    for name, value in VIEW_CONFIG.items():
        view.set_config(name, value)
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"cannot read GDS {gds}: {error}") from None
    cellview = view.cellview(index)
    layout = cellview.layout()
    if not layout.has_cell(cell):
        raise PictureError(f"no cell {cell} in {gds}")

    # kit colours and visibility
    cellview.cell_name = cell
    view.load_layer_props(str(lyp))
    view.max_hier()

    box, width, height = picture_box(layout, cell)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # render beside the target and rename, so a failed run leaves no picture behind
    partial = out.with_name(f".{out.name}.partial")
    try:
        view.save_image_with_options(str(partial), width, height, 1, 1, STIPPLE_RESOLUTION, box, False)
        os.replace(partial, out)
    except (RuntimeError, OSError) as error:
        raise PictureError(f"cannot write {out}: {error}") from None
    finally:
        partial.unlink(missing_ok=True)
    return out, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.pictures")
    parser.add_argument("gds", nargs="*", help="our cell layouts, the cell named after the file")
    parser.add_argument("--kit", nargs="+", default=[], metavar="CELL", help="kit cells, such as sky130_fd_sc_hd__einvp_1")
    parser.add_argument("--out", default="build/pictures", help="folder for the CELL.png pictures")
    args = parser.parse_args(argv)
    if not args.gds and not args.kit:
        parser.error("name at least one GDS file or kit cell")

    try:
        lyp = layer_properties()
        jobs = [(gds, pathlib.Path(gds).stem) for gds in args.gds]
        jobs += [(kit_library(cell), cell) for cell in args.kit]
    except PictureError as error:
        print(f"cellgen.pictures: {error}", file=sys.stderr)
        return 1

    failed = 0
    for gds, cell in jobs:
        try:
            out, width, height = draw(gds, cell, lyp, pathlib.Path(args.out) / f"{cell}.png")
            print(f"wrote {out} ({width} x {height} px)")
        except PictureError as error:
            print(f"cellgen.pictures: {cell}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
