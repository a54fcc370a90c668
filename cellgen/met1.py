"""met1 of a cell besides its rails, in um2, for our cells and their kit counterparts.

Every met1 strap inside a cell blocks horizontal met1 tracks of the block, so we
compare it with the kit's cell of the same function.
"""

import argparse
import os
import pathlib
import sys

import klayout.db as db

from attest_rows import kit
from attest_rows.nets import region


class Met1Error(Exception):
    pass


# kit cells of the same function where the name does not say it
COUNTERPARTS = {"at_dfxtp_ov_1": "sky130_fd_sc_hd__dfxtp_1", "at_dfxbn_ov_1": "sky130_fd_sc_hd__dfxbp_1",
                "at_dfxtp_c2_1": "sky130_fd_sc_hd__dfxtp_1"}


def read(gds, cell):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Met1Error(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise Met1Error(f"{gds} has no cell {cell}")
    return layout, layout.cell(cell)


def inner_met1(layout, top):
    """met1 area outside the rail bands, which lie on every multiple of the row height."""
    outline = region(layout, top, "areaid.sc")
    if outline.is_empty():
        raise Met1Error(f"{top.name} has no areaid.sc outline")
    bound = outline.bbox()
    dbu = layout.dbu
    half = round(kit.ROW["rail.met1_half"] / dbu)
    row = round(kit.SITE.height / dbu)
    if bound.height() % row:
        raise Met1Error(f"{top.name} is {bound.height() * dbu:.3f} um high, not a whole number of rows")
    rails = db.Region()
    for number in range(bound.height() // row + 1):
        y = bound.bottom + number * row
        rails.insert(db.Box(bound.left, y - half, bound.right, y + half))
    return (region(layout, top, "met1") - rails).area() * dbu * dbu


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Met1Error("PDK_ROOT is not set")
    return pathlib.Path(root) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "gds" / \
        "sky130_fd_sc_hd.gds"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.met1")
    parser.add_argument("cells", nargs="+", help="our cells, read from lib/CELL.gds")
    args = parser.parse_args(argv)
    try:
        kit_layout = None
        for cell in args.cells:
            ours = inner_met1(*read(pathlib.Path("lib") / f"{cell}.gds", cell))
            if kit_layout is None:
                kit_layout = db.Layout()
                kit_layout.read(str(kit_gds()))
            name = COUNTERPARTS.get(cell, "sky130_fd_sc_hd__" + cell.removeprefix("at_"))
            if not kit_layout.has_cell(name):
                raise Met1Error(f"the kit has no cell {name}")
            theirs = inner_met1(kit_layout, kit_layout.cell(name))
            print(f"{cell}: {ours:.3f} um2 of met1 besides the rails, {name}: {theirs:.3f} um2")
    except Met1Error as error:
        print(f"met1: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
