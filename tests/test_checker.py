import json
import os
import pathlib
import shutil

import gdstk
import pytest

from attest_rows import cli, findings as run_findings, kit, lefcheck, lefread, library
from tests.cases import lef_damage, off_grid_vertex
from tests.conftest import BUILT_CELLS, ROOT

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


@pytest.fixture
def lib(tmp_path):
    """A copy of our freshly built library."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for cell in BUILT_CELLS:
        for suffix in (".gds", ".lef", ".spice"):
            shutil.copy(ROOT / "lib" / f"{cell}{suffix}", folder)
    return folder


def check(capsys, *argv):
    """Run the command; return its status, the finding lines and the not-run lines."""
    status = cli.main([*map(str, argv), "--quiet"])
    out = capsys.readouterr().out.splitlines()
    findings = [line for line in out if line.split()[0] in ("grid", "lef")]
    skipped = [line for line in out if line.startswith("not run:")]
    return status, findings, skipped


def rules(findings):
    return sorted(line.split()[1] for line in findings)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# our cells

@pytest.mark.parametrize("command", ["grid", "lef"])
def test_our_cells_clean(capsys, command):
    assert check(capsys, command, ROOT / "lib") == (0, [], [])


def test_one_cell_of_a_library(capsys, lib):
    off_grid_vertex.damage(lib / "at_mux2i_1.gds")
    assert check(capsys, "grid", lib / "at_einvp_1") == (0, [], [])
    status, findings, _ = check(capsys, "grid", lib / "at_mux2i_1")
    assert status == 1 and rules(findings) == ["grid.vertex"]


# grid

@pytest.mark.parametrize("offset, flagged", [(1, True), (4, True), (5, False), (10, False)])
def test_vertex_against_grid(capsys, lib, offset, flagged):
    off_grid_vertex.damage(lib / "at_einvp_1.gds", offset)
    status, findings, skipped = check(capsys, "grid", lib)
    assert skipped == []
    if flagged:
        assert status == 1 and rules(findings) == ["grid.vertex"]
        assert " at_einvp_1 67/20 polygon " in findings[0]
        assert f"the lowest at ({offset / 1000:.3f}, -0.085)" in findings[0]
    else:
        assert (status, findings) == (0, [])


@pytest.mark.parametrize("order", [(0.001, 0.002), (0.002, 0.001)])
def test_lowest_off_vertex_is_named(capsys, lib, order):
    # two damaged corners of one polygon, in both orders of damage
    path = lib / "at_einvp_1.gds"
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    cell.add(gdstk.Polygon([(0.5 + order[0], 1.9), (0.8, 1.9), (0.8, 2.2), (0.5 + order[1], 2.2)], *kit.LAYERS["met1"]))
    library.write_gds(str(path))
    status, findings, _ = check(capsys, "grid", lib / "at_einvp_1")
    assert status == 1 and len(findings) == 1
    assert "2 of 4 vertices" in findings[0]
    assert f"the lowest at ({0.5 + order[0]:.3f}, 1.900)" in findings[0]


@pytest.mark.parametrize("value, flagged", [("1.971", True), ("1.9705", True), ("1.975", False)])
def test_lef_coordinate_against_grid(capsys, lib, value, flagged):
    edit(lib / "at_einvp_1.lef", "RECT 1.970 0.995 2.140 1.325", f"RECT {value} 0.995 2.140 1.325")
    status, findings, _ = check(capsys, "grid", lib)
    if flagged:
        assert status == 1 and rules(findings) == ["grid.lef"]
        assert f"{value} at " in findings[0] and "PIN A RECT" in findings[0]
    else:
        assert (status, findings) == (0, [])


# lef: the damaged cases

def test_pin_moved_off_its_metal(capsys, lib):
    lef_damage.pin_off_metal(lib / "at_einvp_1.lef")
    status, findings, _ = check(capsys, "lef", lib / "at_einvp_1")
    assert status == 1
    assert {"lef.pin_metal", "lef.pin_net"} <= set(rules(findings))


def test_size_one_site_short(capsys, lib):
    lef_damage.size_short(lib / "at_einvp_1.lef")
    status, findings, _ = check(capsys, "lef", lib / "at_einvp_1")
    assert status == 1 and rules(findings) == ["lef.size"]
    assert "SIZE 1.840 BY 2.720, the outline is 2.300 by 2.720" in findings[0]


def test_metal_without_obs(capsys, lib):
    lef_damage.bare_metal(lib / "at_einvp_1.gds")
    status, findings, _ = check(capsys, "lef", lib / "at_einvp_1")
    assert status == 1 and rules(findings) == ["lef.obs"]
    assert "met1 box (1.000, 1.900)-(1.300, 2.200)" in findings[0]


# lef: each rule just past its limit

@pytest.mark.parametrize("width, flagged", [("2.295", True), ("2.305", True), ("2.300", False)])
def test_size_one_grid_step(capsys, lib, width, flagged):
    edit(lib / "at_einvp_1.lef", "SIZE 2.300 BY", f"SIZE {width} BY")
    status, findings, _ = check(capsys, "lef", lib / "at_einvp_1")
    if flagged:
        assert "lef.size" in rules(findings)
    else:
        assert (status, findings) == (0, [])


@pytest.mark.parametrize("old, new, rule", [
    ("CLASS CORE ;", "CLASS BLOCK ;", "lef.class"),
    ("SYMMETRY X Y ;", "SYMMETRY Y ;", "lef.symmetry"),
    ("SITE unithd ;", "SITE unithddbl ;", "lef.site"),
    ("SITE unithd ;", "SITE nosite ;", "lef.site"),
    ("  PIN A\n    DIRECTION INPUT", "  PIN A\n    DIRECTION OUTPUT", "lef.direction"),
    ("  PIN Z\n    DIRECTION OUTPUT ;\n    USE SIGNAL", "  PIN Z\n    DIRECTION OUTPUT ;\n    USE POWER", "lef.use"),
])
def test_header_and_port_rules(capsys, lib, old, new, rule):
    edit(lib / "at_einvp_1.lef", old, new)
    status, findings, _ = check(capsys, "lef", lib / "at_einvp_1")
    assert status == 1 and rules(findings) == [rule]


def test_rails_swapped(capsys, lib):
    lef = lib / "at_einvp_1.lef"
    edit(lef, "    USE GROUND ;\n    SHAPE ABUTMENT", "    USE POWER ;\n    SHAPE ABUTMENT")
    status, findings, _ = check(capsys, "lef", lib / "at_einvp_1")
    assert status == 1 and rules(findings) == ["lef.rail", "lef.use"]
    assert "PIN VGND" in findings[0] and "y = 0.000" in findings[0]


def test_pin_missing_and_extra(capsys, lib):
    edit(lib / "at_einvp_1.lef", "  PIN TE\n", "  PIN TX\n")
    edit(lib / "at_einvp_1.lef", "  END TE\n", "  END TX\n")
    status, findings, _ = check(capsys, "lef", lib / "at_einvp_1")
    assert status == 1 and rules(findings) == ["lef.pin_extra", "lef.pin_missing", "lef.pin_net"]


# inputs that cannot be read: exit 2, and every other finding kept

def test_garbled_lef(capsys, lib):
    (lib / "at_mux2i_1.lef").write_bytes(os.urandom(256))
    lef_damage.size_short(lib / "at_einvp_1.lef")
    status, findings, skipped = check(capsys, "lef", lib)
    assert status == 2
    assert rules(findings) == ["lef.size"]
    assert len(skipped) == 1 and "at_mux2i_1: LEF not read" in skipped[0]


def test_lef_with_an_unknown_statement(capsys, lib):
    edit(lib / "at_mux2i_1.lef", "  CLASS CORE ;", "  CLASS CORE ;\n  WOBBLE 3 ;")
    off_grid_vertex.damage(lib / "at_einvp_1.gds")
    status, findings, skipped = check(capsys, "grid", lib)
    assert status == 2 and rules(findings) == ["grid.vertex"]
    assert any("unknown statement 'WOBBLE' in MACRO at_mux2i_1" in line for line in skipped)


def test_missing_gds(capsys, lib):
    (lib / "at_mux2i_1.gds").unlink()
    lef_damage.size_short(lib / "at_einvp_1.lef")
    status, findings, skipped = check(capsys, "lef", lib)
    assert status == 2 and rules(findings) == ["lef.size"]
    assert len(skipped) == 1 and "no GDS file" in skipped[0] and "at_mux2i_1" in skipped[0]


def test_missing_schematic(capsys, lib):
    (lib / "at_mux2i_1.spice").unlink()
    status, findings, skipped = check(capsys, "lef", lib)
    assert status == 2 and findings == []
    assert len(skipped) == 1 and "pins not held against the schematic" in skipped[0]


def test_missing_technology_lef(capsys, lib, tmp_path):
    lef_damage.size_short(lib / "at_einvp_1.lef")
    status, findings, skipped = check(capsys, "lef", lib, "--tech-lef", tmp_path / "none.tlef")
    assert status == 2 and rules(findings) == ["lef.size"]
    assert len(skipped) == 1 and "cannot read technology LEF" in skipped[0] and "no such file" in skipped[0]

    off_grid_vertex.damage(lib / "at_einvp_1.gds")
    status, findings, skipped = check(capsys, "grid", lib, "--tech-lef", tmp_path / "none.tlef")
    assert status == 2 and findings == [] and len(skipped) == 1


def test_technology_lef_without_grid(capsys, lib, tmp_path):
    tech = tmp_path / "bare.tlef"
    tech.write_text("VERSION 5.7 ;\nSITE unithd\n  SIZE 0.46 BY 2.72 ;\nEND unithd\nEND LIBRARY\n")
    status, _, skipped = check(capsys, "grid", lib, "--tech-lef", tech)
    assert status == 2 and "no MANUFACTURINGGRID" in skipped[0]


def test_unknown_kit(capsys):
    status, findings, skipped = check(capsys, "grid", KIT.parent / "nokit")
    assert status == 2 and findings == []
    assert skipped == [f"not run: grid {KIT.parent / 'nokit'}: no library or cell {KIT.parent / 'nokit'}"]


def test_unknown_cell(capsys, lib):
    status, _, skipped = check(capsys, "lef", lib / "at_nocell_1")
    assert status == 2 and "no cell at_nocell_1" in skipped[0]


@pytest.mark.parametrize("command", ["abut", "wells", "pins", "report"])
def test_later_commands(capsys, command):
    status, findings, skipped = check(capsys, command, ROOT / "lib")
    assert status == 2 and findings == []
    assert len(skipped) == 1 and "not implemented yet" in skipped[0]


def test_json_holds_the_same_findings(capsys, lib, tmp_path):
    lef_damage.size_short(lib / "at_einvp_1.lef")
    (lib / "at_mux2i_1.gds").unlink()
    out = tmp_path / "out.json"
    status = cli.main(["lef", str(lib), "--json", str(out), "--quiet"])
    text = capsys.readouterr().out
    data = json.loads(out.read_text())
    assert status == data["status"] == 2
    assert [finding["rule"] for finding in data["findings"]] == ["lef.size"]
    assert data["findings"][0]["cell"] == "at_einvp_1"
    assert len(data["not_run"]) == 1 and data["not_run"][0]["reason"] in text


# the technology LEF a kit library gets

def kit_folder(tmp_path, lefs=("at_einvp_1.lef",), tlefs=(), gds=False):
    """A library of the kit's shape holding copies of our at_einvp_1 views."""
    folder = tmp_path / "kitlib"
    (folder / "lef").mkdir(parents=True)
    for name in lefs:
        shutil.copy(ROOT / "lib" / "at_einvp_1.lef", folder / "lef" / name)
    if tlefs:
        (folder / "techlef").mkdir()
    for name in tlefs:
        shutil.copy(KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef", folder / "techlef" / name)
    if gds:
        (folder / "gds").mkdir()
        shutil.copy(ROOT / "lib" / "at_einvp_1.gds", folder / "gds")
    return folder


@pytest.mark.parametrize("names", [("aaa.tlef", "kitlib__nom.tlef"), ("kitlib__nom.tlef", "zzz.tlef")])
def test_named_technology_lef_is_chosen(tmp_path, names):
    found = library.discover(kit_folder(tmp_path, tlefs=names))
    assert found.tech_lef.name == "kitlib__nom.tlef" and found.tech is not None


def test_two_unnamed_technology_lefs(tmp_path):
    found = library.discover(kit_folder(tmp_path, tlefs=("one.tlef", "two.tlef")))
    assert found.tech is None and "name one with --tech-lef" in found.tech_error


# the LEF reader

def test_reader_goes_on_after_a_bad_macro(tmp_path):
    text = (ROOT / "lib" / "at_einvp_1.lef").read_text()
    body = text[text.index("MACRO"):text.index("END LIBRARY")]
    bad = body.replace("MACRO at_einvp_1", "MACRO first").replace("END at_einvp_1", "END first")
    bad = bad.replace("RECT 1.970 0.995 2.140 1.325", "RECT 1.970 0.995 2.140")
    good = body.replace("MACRO at_einvp_1", "MACRO second").replace("END at_einvp_1", "END second")
    path = tmp_path / "two.lef"
    path.write_text("VERSION 5.7 ;\n" + bad + good + "END LIBRARY\n")
    lef = lefread.read(path)
    assert list(lef.macros) == ["second"]
    assert "RECT needs four numbers" in str(lef.errors["first"])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("VERSION 5.7 ;\nMACRO x\n  SIZE 1 BY 2 ;\n", "file ends inside a statement"),
    ("VERSION 5.7 ;\n", "no 'END LIBRARY'"),
    ('VERSION 5.7 ;\nPROPERTY "x ;\n', "unterminated string"),
    ("VERSION 5.7 ;\nMACRO x\n  SIZE one BY 2 ;\nEND x\nEND LIBRARY\n", "'one' is not a number"),
])
def test_reader_errors(tmp_path, text, message):
    path = tmp_path / "bad.lef"
    path.write_text(text)
    try:
        lef = lefread.read(path)
    except lefread.LefSyntaxError as error:
        assert message in str(error)
    else:
        assert any(message in str(error) for error in lef.errors.values())


@pytest.mark.parametrize("names", [("a.lef", "b.lef"), ("b.lef", "a.lef")])
def test_macro_in_two_cell_lefs(capsys, tmp_path, names):
    folder = kit_folder(tmp_path, lefs=names, gds=True)
    status, findings, skipped = check(capsys, "grid", folder)
    assert status == 2 and findings == []
    assert skipped == [f"not run: grid at_einvp_1: LEF not read: MACRO at_einvp_1 is in both "
                       f"{folder / 'lef' / 'a.lef'} and {folder / 'lef' / 'b.lef'}"]


def test_progress_after_a_few_seconds(capsys, monkeypatch):
    monkeypatch.setattr(cli, "PROGRESS_AFTER", 0.0)
    progress = cli.Progress(quiet=False)
    progress("grid", 3, 3)
    assert capsys.readouterr().err.startswith("attest-rows: grid 3/3 cells")
    cli.Progress(quiet=True)("grid", 3, 3)
    assert capsys.readouterr().err == ""


def double_height(tmp_path, ground=("0", "5.440"), power=("2.720",), right="0.920"):
    """A two-row macro with met1 rails 0.48 um wide at the given y."""
    def rails(ys):
        return "".join(f"        RECT 0.000 {float(y) - 0.24:.3f} {right} {float(y) + 0.24:.3f} ;\n" for y in ys)
    text = ("VERSION 5.7 ;\nMACRO dbl\n  CLASS CORE ;\n  SIZE 0.920 BY 5.440 ;\n  SYMMETRY X Y ;\n  SITE unithddbl ;\n"
            f"  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER met1 ;\n{rails(ground)}    END\n  END VGND\n"
            f"  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER met1 ;\n{rails(power)}    END\n  END VPWR\n"
            "END dbl\nEND LIBRARY\n")
    path = tmp_path / "dbl.lef"
    path.write_text(text)
    run = run_findings.Run()
    lefcheck.check_rails(lefcheck.Cell(run, lefread.read(path).macros["dbl"]))
    return [finding.line() for finding in run.findings]


def test_double_height_rails(tmp_path):
    assert double_height(tmp_path) == []
    swapped = double_height(tmp_path, ground=("2.720",), power=("0", "5.440"))
    assert len(swapped) == 3 and all("lef.rail" in line for line in swapped)
    assert "PIN VPWR" in swapped[0] and "y = 0.000" in swapped[0]
    assert "PIN VGND" in swapped[1] and "y = 2.720" in swapped[1]


def test_rail_one_grid_step_short(tmp_path):
    short = double_height(tmp_path, right="0.915")
    assert len(short) == 3 and all("no PIN has met1 across the cell" in line for line in short)


def test_garbled_gds(capsys, lib):
    (lib / "at_mux2i_1.gds").write_bytes(os.urandom(512))
    lef_damage.size_short(lib / "at_einvp_1.lef")
    status, findings, skipped = check(capsys, "lef", lib)
    assert status == 2 and rules(findings) == ["lef.size"]
    assert len(skipped) == 1 and "cannot read GDS" in skipped[0]


def test_kit_folder_without_its_gds(capsys, tmp_path):
    folder = kit_folder(tmp_path)
    edit(folder / "lef" / "at_einvp_1.lef", "RECT 1.970 0.995", "RECT 1.971 0.995")
    status, findings, skipped = check(capsys, "grid", folder)
    assert status == 2 and rules(findings) == ["grid.lef"]
    assert skipped == [f"not run: grid library: 0 GDS files under {folder / 'gds'}, expected one"]


def test_polygon_pin_reads_as_its_rectangle(capsys, lib):
    edit(lib / "at_einvp_1.lef", "RECT 1.970 0.995 2.140 1.325 ;",
         "POLYGON 1.970 0.995 2.140 0.995 2.140 1.325 1.970 1.325 ;")
    assert check(capsys, "lef", lib / "at_einvp_1") == (0, [], [])
    assert check(capsys, "grid", lib / "at_einvp_1") == (0, [], [])


def test_one_cell_ignores_the_other_cells_lef(capsys, lib):
    (lib / "at_mux2i_1.lef").write_bytes(os.urandom(256))
    assert check(capsys, "grid", lib / "at_einvp_1") == (0, [], [])
    assert check(capsys, "lef", lib / "at_einvp_1") == (0, [], [])
