"""lef: each macro against its GDS, its schematic and the technology LEF."""

from decimal import Decimal

import klayout.db as db

from attest_rows import kit
from attest_rows.findings import box, point, um
from attest_rows.library import LibraryError
from attest_rows.nets import Nets, region

CHECK = "lef"
SIGNAL_USES = ("SIGNAL", "CLOCK")
SUPPLY_DIRECTION = "INOUT"
LEF_DBU = 0.001        # um per unit for shapes that are held against LEF only


class Cell:
    """What the checks of one macro share: the run, the macro and its extent."""

    def __init__(self, run, macro):
        self.run = run
        self.macro = macro
        self.name = macro.name
        self.width = float(macro.size[0]) if macro.size else 0.0
        self.height = float(macro.size[1]) if macro.size else 0.0
        self.extent = box(0, 0, self.width, self.height)

    def add(self, rule, layer, shape, where, message):
        self.run.add(CHECK, rule, self.name, layer, shape, where, message)


def check_header(cell, tech):
    macro = cell.macro
    if not macro.cls.split()[:1] == ["CORE"]:
        cell.add("lef.class", "-", "CLASS", cell.extent, f"CLASS {macro.cls or '(none)'}, a row cell must be CORE")
    if not {"X", "Y"} <= set(macro.symmetry):
        cell.add("lef.symmetry", "-", "SYMMETRY", cell.extent,
                 f"SYMMETRY {' '.join(macro.symmetry) or '(none)'} lacks X or Y, so the placer cannot flip it in a row")
    if not macro.size:
        cell.add("lef.size", "-", "SIZE", cell.extent, "no SIZE")

    if tech is None:
        return
    site = tech.sites.get(macro.site)
    if site is None:
        cell.add("lef.site", "-", "SITE", cell.extent,
                 f"SITE {macro.site or '(none)'} is not a site of the technology LEF ({', '.join(sorted(tech.sites))})")
        return
    if not macro.size:
        return
    height, width = macro.size[1].value, macro.size[0].value
    site_height, site_width = Decimal(str(site.height)), Decimal(str(site.width))
    if height != site_height:
        rows = height / site_height
        cell.add("lef.site", "-", "SIZE", cell.extent,
                 f"height {macro.size[1].text} is {rows.normalize()} times the {site.height:.3f} um of SITE {site.name}")
    if width % site_width:
        cell.add("lef.site", "-", "SIZE", cell.extent,
                 f"width {macro.size[0].text} is not a whole number of {site.width:.3f} um {site.name} sites")


def check_ports(cell, subckt):
    macro = cell.macro
    for port in subckt.ports:
        pin = macro.pins.get(port)
        if pin is None:
            cell.add("lef.pin_missing", "-", f"PIN {port}", cell.extent, f"schematic port {port} has no PIN")
            continue
        where = box(*pin.shapes[0].box()) if pin.shapes else cell.extent
        direction = pin.direction.split()[0] if pin.direction else "(none)"
        # the kit's CDL marks supplies as inputs, so a supply is held to INOUT instead
        if port in kit.SUPPLIES:
            wanted_direction, source, wanted_use = SUPPLY_DIRECTION, "a supply pin is", (kit.SUPPLIES[port],)
        else:
            wanted_direction, source, wanted_use = subckt.directions.get(port), "the schematic says", SIGNAL_USES
        if wanted_direction is None:
            cell.add("lef.direction", "-", f"PIN {port}", where, f"the schematic's *.PININFO gives no direction for {port}")
        elif direction != wanted_direction:
            cell.add("lef.direction", "-", f"PIN {port}", where,
                     f"DIRECTION {pin.direction or '(none)'}, {source} {wanted_direction}")
        if pin.use not in wanted_use:
            cell.add("lef.use", "-", f"PIN {port}", where, f"USE {pin.use or '(none)'}, expected {' or '.join(wanted_use)}")
    for name in macro.pins:
        if name not in subckt.ports:
            pin = macro.pins[name]
            where = box(*pin.shapes[0].box()) if pin.shapes else cell.extent
            cell.add("lef.pin_extra", "-", f"PIN {name}", where, f"PIN {name} is not a port of the schematic")


def check_rails(cell):
    """The met1 rail at each row boundary belongs to a pin of the use the row template gives it."""
    macro = cell.macro
    if not macro.size:
        return
    rows = round(cell.height / kit.SITE.height)
    if rows < 1 or abs(rows * kit.SITE.height - cell.height) > 1e-6:
        return
    metal = {}
    for pin in macro.pins.values():
        shapes = [to_box(shape, LEF_DBU, (0, 0)) for shape in pin.shapes if shape.layer == "met1"]
        if shapes:
            metal[pin.name] = db.Region(shapes).merged()

    for row in range(rows + 1):
        y = row * kit.SITE.height
        wanted = "GROUND" if row % 2 == 0 else "POWER"
        line = db.Region(db.Box(0, round(y / LEF_DBU) - 1, round(cell.width / LEF_DBU), round(y / LEF_DBU) + 1))
        owners = [macro.pins[name] for name, region in metal.items() if (line - region).is_empty()]
        where = box(0, y, cell.width, y)
        if not owners:
            cell.add("lef.rail", "met1", "rail", where,
                     f"no PIN has met1 across the cell at y = {um(y)}, where the row has its {wanted.lower()} rail")
        for pin in owners:
            if pin.use != wanted:
                cell.add("lef.rail", "met1", f"PIN {pin.name}", where,
                         f"USE {pin.use or '(none)'} on the rail at y = {um(y)}, where the row has its {wanted.lower()} rail")


def to_box(shape, dbu, origin):
    """A LEF shape as a db.Polygon in GDS database units; ORIGIN moves the GDS under the macro."""
    points = [db.Point(round((float(x) - origin[0]) / dbu), round((float(y) - origin[1]) / dbu)) for x, y in shape.points]
    if shape.kind == "RECT":
        return db.Box(points[0], points[1])
    return db.Polygon(points)


def check_layout(cell, layout, top):
    macro = cell.macro
    dbu = layout.dbu
    origin = tuple(float(value) for value in macro.origin) if macro.origin else (0.0, 0.0)

    # SIZE against the areaid.sc outline
    outline = region(layout, top, "areaid.sc")
    if outline.is_empty():
        cell.add("lef.size", "areaid.sc", "outline", cell.extent, "the GDS has no areaid.sc outline to hold SIZE against")
    elif macro.size:
        bound = outline.bbox()
        width, height = (Decimal(bound.width()) * Decimal(str(dbu)), Decimal(bound.height()) * Decimal(str(dbu)))
        corner = (bound.left * dbu + origin[0], bound.bottom * dbu + origin[1])
        where = box(bound.left * dbu, bound.bottom * dbu, bound.right * dbu, bound.top * dbu)
        if outline.count() != 1 or not outline[0].is_box():
            cell.add("lef.size", "areaid.sc", "outline", where, "the areaid.sc outline is not one rectangle")
        if (width, height) != (macro.size[0].value, macro.size[1].value):
            cell.add("lef.size", "areaid.sc", "SIZE", where,
                     f"SIZE {macro.size[0].text} BY {macro.size[1].text}, the outline is {um(float(width))} by {um(float(height))}")
        if abs(corner[0]) > 1e-9 or abs(corner[1]) > 1e-9:
            cell.add("lef.size", "areaid.sc", "ORIGIN", where,
                     f"the outline's lower left corner lands at {point(*corner)} in the macro, not at (0, 0)")

    nets = Nets(layout, top)
    covered = {metal: db.Region() for metal in kit.METALS}

    # pins on metal of their own net
    for pin in macro.pins.values():
        for shape in pin.shapes:
            if shape.layer not in kit.METALS:
                continue
            piece = to_box(shape, dbu, origin)
            probe = db.Region(piece)
            covered[shape.layer] += probe
            where = box(*shape.box())
            off = probe - nets.regions[shape.layer]
            if not off.is_empty():
                bound = off.bbox()
                cell.add("lef.pin_metal", shape.layer, f"PIN {pin.name} {shape.kind}", where,
                         f"not over {shape.layer} between {box(bound.left * dbu, bound.bottom * dbu, bound.right * dbu, bound.top * dbu)}")
            touched = nets.touching(shape.layer, probe)
            names = set().union(*(nets.names.get(net, set()) for net in touched)) if touched else set()
            if touched and pin.name not in names:
                found = ", ".join(sorted(names)) if names else "no label"
                cell.add("lef.pin_net", shape.layer, f"PIN {pin.name} {shape.kind}", where,
                         f"on {shape.layer} of the net labelled {found}")
            others = sorted(name for name in names - {pin.name} if name in macro.pins)
            if pin.name in names and others:
                cell.add("lef.pin_net", shape.layer, f"PIN {pin.name} {shape.kind}", where,
                         f"its {shape.layer} is joined to the labels of {', '.join(others)}")

    # obstructions over all other metal
    for shape in macro.obs:
        if shape.layer in covered:
            covered[shape.layer] += db.Region(to_box(shape, dbu, origin))
    for metal in kit.METALS:
        bare = (nets.regions[metal] - covered[metal].merged()).merged()
        for polygon in bare.each():
            bound = polygon.bbox()
            cell.add("lef.obs", metal, "box" if polygon.is_box() else "polygon",
                     box(bound.left * dbu, bound.bottom * dbu, bound.right * dbu, bound.top * dbu),
                     f"{metal} that is neither a PIN nor under OBS")


def run_check(run, library, progress):
    if library.tech is None:
        run.skip(CHECK, "library", f"SITE not checked: {library.tech_error}")
    for path, error in library.lef_errors.items():
        if error not in library.macro_errors.values():
            run.skip(CHECK, path, f"LEF not read: {error}")

    for count, name in enumerate(library.cells, 1):
        progress(CHECK, count, len(library.cells))
        macro = library.macros.get(name)
        if macro is None:
            run.skip(CHECK, name, f"LEF not read: {library.macro_errors[name]}")
            continue
        cell = Cell(run, macro)
        check_header(cell, library.tech)
        check_rails(cell)
        try:
            check_ports(cell, library.subckt(name))
        except LibraryError as error:
            run.skip(CHECK, error.scope, f"pins not held against the schematic: {error}")
        try:
            layout, top = library.layout(name)
        except LibraryError as error:
            run.skip(CHECK, error.scope, f"SIZE, pin metal and OBS not held against the GDS: {error}")
            continue
        check_layout(cell, layout, top)
