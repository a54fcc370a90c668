"""Damage a built GDS: move one li1 vertex off the manufacturing grid.

Magic snaps its input to the grid, so this runs on the GDS that Magic wrote.
"""

import argparse
import sys

import gdstk

from attest_rows import kit


def damage(path, offset_nm=1):
    """Move the lowest-left vertex of the lowest-left li1 polygon right by offset_nm."""
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    layer, datatype = kit.LAYERS["li1"]
    polygons = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    if not polygons:
        raise SystemExit(f"{path}: no li1 polygon to damage")
    polygon = min(polygons, key=lambda shape: tuple(shape.bounding_box()[0][::-1]))
    points = polygon.points.copy()
    corner = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    points[corner][0] += offset_nm / 1000
    cell.remove(polygon)
    cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return tuple(points[corner])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--offset-nm", type=int, default=1)
    args = parser.parse_args(argv)
    x, y = damage(args.gds, args.offset_nm)
    print(f"{args.gds}: li1 vertex moved to ({x:.4f}, {y:.4f})")


if __name__ == "__main__":
    sys.exit(main())
