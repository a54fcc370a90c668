"""grid: every GDS vertex and every LEF coordinate on the manufacturing grid."""

from decimal import Decimal

import klayout.db as db

from attest_rows.findings import box, point, um
from attest_rows.library import LibraryError

CHECK = "grid"


def layer_name(layout, index):
    info = layout.get_info(index)
    return f"{info.layer}/{info.datatype}"


def shape_points(shape, trans):
    """Yield (kind, points in dbu) of a shape in the cell's frame; labels carry no geometry."""
    if shape.is_box():
        yield "box", list(shape.polygon.transformed(trans).each_point_hull())
    elif shape.is_polygon():
        polygon = shape.polygon.transformed(trans)
        yield "polygon", list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            yield "polygon hole", list(polygon.each_point_hole(hole))
    elif shape.is_path():
        path = shape.path.transformed(trans)
        yield "path spine", list(path.each_point())
        yield "path outline", list(path.polygon().each_point_hull())


def check_gds(run, library, cell, grid):
    try:
        layout, top = library.layout(cell)
    except LibraryError as error:
        run.skip(CHECK, error.scope, str(error))
        return

    step = grid / Decimal(str(layout.dbu))
    if step != step.to_integral_value():
        run.skip(CHECK, cell, f"the GDS database unit {layout.dbu} um does not divide the {grid} um grid")
        return
    step = int(step)
    dbu = layout.dbu

    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        while not shapes.at_end():
            for kind, points in shape_points(shapes.shape(), shapes.trans()):
                off = [p for p in points if p.x % step or p.y % step]
                if off:
                    xs = [p.x for p in points]
                    ys = [p.y for p in points]
                    extent = box(min(xs) * dbu, min(ys) * dbu, max(xs) * dbu, max(ys) * dbu)
                    first = min(off, key=lambda p: (p.y, p.x))
                    run.add(CHECK, "grid.vertex", cell, layer_name(layout, index), kind, extent,
                            f"{len(off)} of {len(points)} vertices off the {grid} um grid, "
                            f"the lowest at {point(first.x * dbu, first.y * dbu)}")
            shapes.next()


def check_lef(run, macro, grid):
    for owner, shape, number in macro.numbers():
        if number.value % grid == 0:
            continue
        if shape is None:
            layer, kind, where = "-", owner, um(float(number))
        else:
            layer, kind, where = shape.layer, f"{owner} {shape.kind}", box(*shape.box())
        run.add(CHECK, "grid.lef", macro.name, layer, kind, where,
                f"{number.text} at {macro.path}:{number.line} is off the {grid} um grid")


def run_check(run, library, progress):
    if library.tech is None:
        run.skip(CHECK, "library", library.tech_error)
        return
    grid = library.tech.grid
    for path, error in library.lef_errors.items():
        run.skip(CHECK, path, f"LEF not read: {error}")
    for count, cell in enumerate(library.cells, 1):
        progress(CHECK, count, len(library.cells))
        check_gds(run, library, cell, grid)
        if cell in library.macros:
            check_lef(run, library.macros[cell], grid)
        elif cell in library.macro_errors:
            run.skip(CHECK, cell, f"LEF not read: {library.macro_errors[cell]}")
