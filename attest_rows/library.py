"""Find the files of a cell library, in our shape or the kit's, and read them once."""

from dataclasses import dataclass, field
import os
import pathlib

import klayout.db as db

from attest_rows import lefread, schematic

KIT_TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


class LibraryError(Exception):
    """An input is missing or unreadable; scope is the cell, or 'library' for the whole library."""

    def __init__(self, message, scope="library"):
        super().__init__(message)
        self.scope = scope


@dataclass
class Library:
    root: pathlib.Path
    shape: str                                   # 'ours' or 'kit'
    cells: list = field(default_factory=list)    # the cells to check
    gds_files: dict = field(default_factory=dict)     # cell to GDS path (ours), or '' to the one GDS
    lef_files: list = field(default_factory=list)
    schematic_files: object = None                    # cell to path (ours), or a list of files (kit)
    tech_lef: pathlib.Path = None
    notes: list = field(default_factory=list)
    gds_error: str = ""
    schematic_error: str = ""

    # what was read
    macros: dict = field(default_factory=dict)
    macro_errors: dict = field(default_factory=dict)  # cell to message
    lef_errors: dict = field(default_factory=dict)    # file to message
    tech: lefread.Lef = None
    tech_error: str = ""
    layouts: dict = field(default_factory=dict)       # GDS path to db.Layout, or to an error string
    subckts: dict = field(default_factory=dict)

    def layout(self, cell):
        """Return (layout, cell) of a cell's GDS, or raise LibraryError with the reason."""
        if self.gds_error:
            raise LibraryError(self.gds_error)
        path = self.gds_files.get(cell, self.gds_files.get(""))
        if path not in self.layouts:
            self.layouts[path] = read_gds(path)
        layout = self.layouts[path]
        scope = cell if self.shape == "ours" else "library"
        if isinstance(layout, str):
            raise LibraryError(layout, scope)
        top = layout.cell(cell)
        if top is None:
            raise LibraryError(f"{path} has no cell {cell}", cell)
        return layout, top

    def subckt(self, cell):
        if self.schematic_error:
            raise LibraryError(self.schematic_error)
        if self.shape == "ours":
            paths, scope = [self.schematic_files[cell]], cell
        else:
            paths, scope = self.schematic_files, "library"
        for path in paths:
            if path not in self.subckts:
                try:
                    self.subckts[path] = schematic.read(path)
                except schematic.SchematicError as error:
                    self.subckts[path] = str(error)
            if isinstance(self.subckts[path], str):
                raise LibraryError(self.subckts[path], scope)
        found = [self.subckts[path][cell] for path in paths if cell in self.subckts[path]]
        if not found:
            raise LibraryError(f"no .subckt {cell} in {', '.join(map(str, paths))}", cell)
        return found[0]


def read_gds(path):
    if not os.path.isfile(path):
        return f"no GDS file {path}"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return f"cannot read GDS {path}: {str(error).splitlines()[0]}"
    return layout


def kit_tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return pathlib.Path(root) / os.environ.get("PDK", "sky130A") / KIT_TECH_LEF


def discover(path, tech_lef=None):
    """Return the Library that path names: a library folder, or LIBRARY/CELL for one cell."""
    path = pathlib.Path(path)
    cell = None
    if not path.is_dir():
        if path.suffix in (".gds", ".lef", ".spice") and path.is_file():
            path = path.with_suffix("")
        cell = path.name
        if not path.parent.is_dir():
            raise LibraryError(f"no library or cell {path}")
        path = path.parent

    if (path / "gds").is_dir() or (path / "lef").is_dir():
        library = kit_library(path)
    else:
        library = our_library(path)
    if not library.cells:
        if cell is not None:
            raise LibraryError(f"no library or cell {path / cell}")
        raise LibraryError(f"{path} holds no cells: neither gds/ and lef/ folders nor CELL.gds and CELL.lef files")

    if cell is not None:
        if cell not in library.cells:
            raise LibraryError(f"{path} has no cell {cell}")
        library.cells = [cell]

    # our LEFs are one per cell, so only the cells checked are read
    if library.shape == "ours":
        library.lef_files = [lef for lef in library.lef_files if lef.stem in library.cells]
        for lef in library.lef_files:
            read_lef(library, lef)
    explain_missing_macros(library)
    choose_tech_lef(library, tech_lef)
    return library


def our_library(path):
    library = Library(path, "ours", schematic_files={})
    names = sorted({file.stem for file in path.iterdir() if file.suffix in (".gds", ".lef") and file.is_file()})
    library.cells = names
    for name in names:
        library.gds_files[name] = path / f"{name}.gds"
        library.schematic_files[name] = path / f"{name}.spice"
        lef = path / f"{name}.lef"
        if lef.is_file():
            library.lef_files.append(lef)
    return library


def kit_library(path):
    library = Library(path, "kit")
    gds = sorted((path / "gds").glob("*.gds")) if (path / "gds").is_dir() else []
    if len(gds) == 1:
        library.gds_files[""] = gds[0]
    else:
        library.gds_error = f"{len(gds)} GDS files under {path / 'gds'}, expected one"

    library.lef_files = sorted((path / "lef").glob("*.lef")) if (path / "lef").is_dir() else []

    # schematics: the CDL, and spice/ for the few cells that only it holds
    library.schematic_files = sorted((path / "cdl").glob("*.cdl")) + sorted((path / "spice").glob("*.spice"))
    if not library.schematic_files:
        library.schematic_error = f"no schematic under {path / 'cdl'} or {path / 'spice'}"

    # the cells are the macros of the cell LEF
    for lef in library.lef_files:
        read_lef(library, lef)
    library.cells = sorted(library.macros) + sorted(set(library.macro_errors) - set(library.macros))
    return library


def read_lef(library, path):
    try:
        lef = lefread.read(path)
    except lefread.LefSyntaxError as error:
        library.lef_errors[str(path)] = str(error)
        return
    for name, macro in lef.macros.items():
        if name in library.macros:
            first = library.macros.pop(name)
            library.macro_errors[name] = f"MACRO {name} is in both {first.path} and {path}"
        elif name not in library.macro_errors:
            library.macros[name] = macro
    for name, error in lef.errors.items():
        if name:
            library.macro_errors[name] = str(error)
        else:
            library.lef_errors[str(path)] = str(error)


def choose_tech_lef(library, given):
    if given:
        library.tech_lef = pathlib.Path(given)
        library.notes.append(f"technology LEF {library.tech_lef} (--tech-lef)")
    else:
        folder = library.root / "techlef"
        files = sorted(folder.glob("*.tlef")) if folder.is_dir() else []
        named = folder / f"{library.root.name}__nom.tlef"
        if named.is_file():
            library.tech_lef = named
            library.notes.append(f"technology LEF {named}")
        elif len(files) == 1:
            library.tech_lef = files[0]
            library.notes.append(f"technology LEF {files[0]}")
        elif files:
            library.tech_error = f"{len(files)} technology LEFs under {folder} and none named {named.name}: name one with --tech-lef"
            return
        else:
            default = kit_tech_lef()
            if default is None:
                library.tech_error = f"{library.root} has no techlef/ folder and PDK_ROOT is not set: name one with --tech-lef"
                return
            library.tech_lef = default
            library.notes.append(f"technology LEF {default} (default: sky130_fd_sc_hd's, because {library.root} has no techlef/ folder)")

    try:
        tech = lefread.read(library.tech_lef)
    except lefread.LefSyntaxError as error:
        library.tech_error = f"cannot read technology LEF: {error}"
        return
    if tech.errors:
        library.tech_error = f"cannot read technology LEF: {next(iter(tech.errors.values()))}"
        return
    if tech.grid is None:
        library.tech_error = f"technology LEF {library.tech_lef} has no MANUFACTURINGGRID"
        return
    if not tech.sites:
        library.tech_error = f"technology LEF {library.tech_lef} has no SITE"
        return
    library.tech = tech


def explain_missing_macros(library):
    """Give every cell without a macro the reason."""
    for cell in library.cells:
        if cell in library.macros or cell in library.macro_errors:
            continue
        lef = library.root / f"{cell}.lef"
        if str(lef) in library.lef_errors:
            library.macro_errors[cell] = library.lef_errors[str(lef)]
        elif library.shape == "ours" and not lef.is_file():
            library.macro_errors[cell] = f"no LEF file {lef}"
        else:
            library.macro_errors[cell] = f"no MACRO {cell} in {', '.join(map(str, library.lef_files))}"
