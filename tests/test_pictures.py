import gdstk
import klayout.lay as lay

from attest_rows import kit
from cellgen import pictures

WIDTH = 2 * kit.SITE.width
HEIGHT = kit.SITE.height
RAIL = kit.ROW["rail.met1_half"]


def build_cell(path, name):
    cell = gdstk.Cell(name)
    boxes = [
        ("areaid.sc", 0, 0, WIDTH, HEIGHT),
        ("met1", 0, -RAIL, WIDTH, RAIL),
        ("met1", 0, HEIGHT - RAIL, WIDTH, HEIGHT + RAIL),
        ("li1", 0.085, 0.3, 0.255, 2.4),
        ("li1", 0.595, 0.3, 0.765, 2.4),
    ]
    for layer, x1, y1, x2, y2 in boxes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), *kit.LAYERS[layer]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def expected_size():
    scale, margin = pictures.PIXELS_PER_UM, pictures.MARGIN
    return round((WIDTH + 2 * margin) * scale), round((HEIGHT + 2 * RAIL + 2 * margin) * scale)


def test_picture(tmp_path):
    gds = build_cell(tmp_path / "tiny.gds", "tiny")
    out = tmp_path / "pictures"
    assert pictures.main([str(gds), "--out", str(out)]) == 0

    image = lay.PixelBuffer.read_png(str(out / "tiny.png"))
    assert (image.width(), image.height()) == expected_size()
    colours = {image.pixel(x, y) for x in range(0, image.width(), 3) for y in range(0, image.height(), 3)}
    assert len(colours) > 3
    assert sorted(path.name for path in out.iterdir()) == ["tiny.png"]


def test_missing_file(tmp_path, capsys):
    out = tmp_path / "pictures"
    assert pictures.main([str(tmp_path / "absent.gds"), "--out", str(out)]) == 1
    assert "no GDS file" in capsys.readouterr().err
    assert not out.exists()


def test_missing_cell(tmp_path, capsys):
    # the file is named after a cell it does not contain, next to a good cell
    good = build_cell(tmp_path / "tiny.gds", "tiny")
    wrong = build_cell(tmp_path / "other.gds", "tiny")
    out = tmp_path / "pictures"
    assert pictures.main([str(wrong), str(good), "--out", str(out)]) == 1
    assert "no cell other" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == ["tiny.png"]
