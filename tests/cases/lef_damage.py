"""Damage a built cell's LEF or GDS for the lef check.

pin_off_metal  moves the first RECT of a signal pin off its li1
size_short     makes SIZE one site narrower
bare_metal     adds a met1 square to the GDS that no PIN or OBS covers
"""

import argparse
import re
import sys

import gdstk

from attest_rows import kit


def pin_off_metal(lef, pin="A", dy=-0.68):
    """Move the pin's first RECT down by dy um, below the contact row."""
    text = lef.read_text()
    start = text.index(f"  PIN {pin}\n")
    match = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, start)
    x1, y1, x2, y2 = (float(value) for value in match.groups())
    moved = f"RECT {x1:.3f} {y1 + dy:.3f} {x2:.3f} {y2 + dy:.3f} ;"
    lef.write_text(text[:match.start()] + moved + text[match.end():])
    return moved


def size_short(lef):
    text = lef.read_text()
    match = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    width = float(match.group(1)) - kit.SITE.width
    lef.write_text(text[:match.start()] + f"SIZE {width:.3f} BY {match.group(2)} ;" + text[match.end():])
    return width


def bare_metal(gds, x=1.0, y=1.9, side=0.3):
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    cell.add(gdstk.rectangle((x, y), (x + side, y + side), *kit.LAYERS["met1"]))
    library.write_gds(str(gds))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("damage", choices=["pin_off_metal", "size_short", "bare_metal"])
    parser.add_argument("cell", help="LIBRARY/CELL, such as lib/at_einvp_1")
    args = parser.parse_args(argv)
    import pathlib
    base = pathlib.Path(args.cell)
    if args.damage == "bare_metal":
        bare_metal(base.with_suffix(".gds"))
    else:
        globals()[args.damage](base.with_suffix(".lef"))


if __name__ == "__main__":
    sys.exit(main())
