"""The double-height path of the generator, on the buffer in tests/cases/dbl_buf.spice."""

import shutil

import gdstk
import klayout.db as db
import pytest

from attest_rows import cli, kit
from cellgen import channel, draw, order, route, spice, stick
from cellgen.spice import Device

from .conftest import ROOT

CASE = ROOT / "tests" / "cases" / "dbl_buf.spice"
BUILT = ROOT / "build" / "dbl"
N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("dbl") / "dbl_buf.stick"
    with open(path, "w") as f:
        stick.write(spice.read(CASE), "tests/cases/dbl_buf.spice", f)
    return stick.Stick(path)


def test_halves_and_crossing(written):
    assert set(written.halves) == {"lower", "upper"}
    assert written.height == pytest.approx(kit.SITE_DOUBLE.height)
    assert list(written.crossings) == ["m"]
    x = written.crossings["m"]
    # the crossing keeps the full li1 spacing from the neighbour's rail at either side
    assert channel.CROSSING_GAP <= x <= written.width - channel.CROSSING_GAP
    for half in written.halves.values():
        ends = [points[-1] for net, points in half.paths if net == "m"]
        assert ("li1", x, "p") in ends


def test_drawing_joins_the_halves_through_the_rail(written):
    cell = draw.draw(written)
    li1 = db.Region()
    mcons = []
    for polygon in cell.polygons:
        box = db.Box(*(round(v * 1000) for v in (*polygon.bounding_box()[0], *polygon.bounding_box()[1])))
        if (polygon.layer, polygon.datatype) == kit.LAYERS["li1"]:
            li1.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
        if (polygon.layer, polygon.datatype) == kit.LAYERS["mcon"]:
            mcons.append(box)
    li1.merge()
    x = round(written.crossings["m"] * 1000)
    middle = round(kit.SITE.height * 1000)
    crossing = [p for p in li1.each() if p.bbox().left <= x <= p.bbox().right
                and p.bbox().bottom < middle < p.bbox().top]
    assert len(crossing) == 1
    # no mcon of the middle rail sits in the gap that the crossing cuts
    gap = round(channel.CROSSING_GAP * 1000)
    assert not [m for m in mcons if m.center().y == middle and abs(m.center().x - x) < gap]
    labels = sorted((label.text, round(label.origin[1], 3)) for label in cell.labels
                    if (label.layer, label.texttype) == kit.LAYERS["met1.label"])
    assert labels == [("VGND", 0.0), ("VGND", 5.44), ("VPWR", 2.72)]


@pytest.fixture
def built_lib(tmp_path):
    """The Magic GDS and LEF of the test cell from make rows, with its schematic."""
    assert (BUILT / "dbl_buf.lef").is_file(), "build/dbl/dbl_buf.lef is missing: run make rows"
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(BUILT / "lib" / "dbl_buf.gds", folder)
    shutil.copy(BUILT / "dbl_buf.lef", folder)
    shutil.copy(CASE, folder)
    return folder


def test_lef_has_two_ground_ports(capsys, built_lib):
    text = (built_lib / "dbl_buf.lef").read_text()
    assert "SITE unithddbl ;" in text
    ground = text[text.index("PIN VGND"):text.index("END VGND")]
    assert ground.count("PORT") == 2
    assert cli.main(["lef", str(built_lib), "--quiet"]) == 0


def test_lef_without_the_top_ground_port_is_flagged(capsys, built_lib):
    lef = built_lib / "dbl_buf.lef"
    text = lef.read_text()
    top = "    PORT\n      LAYER met1 ;\n        RECT 0.000 5.200 1.380 5.680 ;\n    END\n"
    assert top in text, "the test cell's width changed: update the rail rectangle"
    lef.write_text(text.replace(top, ""))
    assert cli.main(["lef", str(built_lib), "--quiet"]) == 1
    assert "lef.rail" in capsys.readouterr().out


def test_crossing_beside_the_side_is_refused():
    schematic = spice.read(CASE)
    halves, crossing = stick.split(schematic)
    pairs, _ = order.row_pairs(halves["lower"].devices)
    placement = stick.place.candidates(halves["lower"], pairs, 1, 1)[0]
    # 0.005 um inside the least distance from the side, and just at it
    near = kit.snap(channel.CROSSING_GAP - kit.GRID)
    with pytest.raises(route.RouteError):
        route.Router(placement, {"m": [near]}).route(met1=True)
    assert route.Router(placement, {"m": [kit.snap(channel.CROSSING_GAP)]}).crossing_nodes["m"]


def transmission_gate_pair():
    return [
        Device("mp1", "lo", "S", "A0", "VPB", P, 1.0, 0.15),
        Device("mn1", "lo", "S_b", "A0", "VNB", N, 0.65, 0.15),
        Device("mp2", "lo", "S_b", "A1", "VPB", P, 1.0, 0.15),
        Device("mn2", "lo", "S", "A1", "VNB", N, 0.65, 0.15),
    ]


def test_transmission_gates_keep_their_halves_in_one_column():
    pairs, _ = order.row_pairs(transmission_gate_pair())
    for ptrail, ntrail in pairs:
        for (p, pl, pr), (n, nl, nr) in zip(ptrail, ntrail):
            assert {p.drain, p.source} == {n.drain, n.source}
            assert (pl, pr) == (nl, nr)


def test_unpaired_transmission_gate_fails():
    devices = transmission_gate_pair()[:3]
    with pytest.raises(order.OrderError, match="column by column"):
        order.row_pairs(devices)


def test_upper_half_names_an_unknown_device(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(CASE.read_text().replace("*.UPPER Xmn1 Xmp1", "*.UPPER Xmn1 Xmp9"))
    with pytest.raises(spice.SpiceError, match="Xmp9"):
        spice.read(path)


def test_port_in_both_halves_is_refused(tmp_path):
    path = tmp_path / "both.spice"
    path.write_text(CASE.read_text().replace("Xmn1 X m VGND", "Xmn1 X A VGND"))
    with pytest.raises(stick.StickError, match="both halves"):
        stick.split(spice.read(path))


@pytest.mark.parametrize("edit, message", [
    (("half upper", "half middle"), "not lower or upper"),
    (("height 5.440", "height 2.720"), "no half sections"),
    (("height 5.440", "height 5.000"), "neither"),
])
def test_garbled_double_stick_fails(tmp_path, written, edit, message):
    text = written.path.read_text()
    assert edit[0] in text
    path = tmp_path / "bad.stick"
    path.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(stick.StickFormatError, match=message):
        stick.Stick(path)



def test_mirror_image_of_a_half_placement():
    halves, _ = stick.split(spice.read(CASE))
    pairs, _ = order.row_pairs(halves["lower"].devices)
    placement = stick.place.candidates(halves["lower"], pairs, 1, 1)[0]
    mirror = placement.mirrored()
    turned = sorted((row, kit.snap(placement.width - x), net) for row, x, net in placement.contacts())
    assert sorted(mirror.contacts()) == turned
    assert sorted(mirror.pads) == sorted((net, kit.snap(placement.width - x)) for net, x in placement.pads)
    assert mirror.mirrored().key() == placement.key()
    assert mirror.mirrored().x == placement.x


def test_mcons_keep_their_spacing_in_one_net():
    def hop(x):
        return [("li1", x, "pt"), ("met1", x, "pt"), ("met1", x, "nt"), ("li1", x, "nt")]

    # mcons of 0.17 um need 0.19 um between them, so their centres 0.36 um apart
    assert not route.mcons_clean({"s": [hop(1.0), hop(1.35)]})
    assert route.mcons_clean({"s": [hop(1.0), hop(1.36)]})
    assert route.mcons_clean({"s": [hop(1.0), hop(1.0)]})


def test_kept_li1_encloses_no_licon():
    # li1 that only keeps a contact's room clear is not drawn, so the licon takes an enclosure of its own
    stub = ("Y", route.contact_stub("n", 1.0, 0.65, "nt", enclosed=True))
    wire = ("Y", channel.wire((0.5, "nt"), (1.0, "nt")))
    _, direction, _ = route.place_licon("n", 1.0, "Y", 0.65, "nt", [wire, stub])
    assert direction == "-"
    _, direction, _ = route.place_licon("n", 1.0, "Y", 0.65, "nt", [wire, stub], kept=[stub])
    assert direction != "-"
