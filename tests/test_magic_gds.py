"""The Magic-written GDS keeps the row template's implants across the whole cell (DR-1)."""

import klayout.db as db
import pytest

from attest_rows import kit

from .conftest import ALL_CELLS, ROOT

def region(cell, layout, name):
    layer = layout.find_layer(*kit.LAYERS[name])
    assert layer is not None, f"no {name} layer"
    return db.Region(cell.begin_shapes_rec(layer)).merged()


@pytest.mark.parametrize("cell_name", ALL_CELLS)
@pytest.mark.parametrize("implant", ["hvtp", "nsdm", "psdm"])
def test_implant_spans_full_width(cell_name, implant):
    layout = db.Layout()
    layout.read(str(ROOT / "lib" / f"{cell_name}.gds"))
    cell = layout.cell(cell_name)
    outline = region(cell, layout, "areaid.sc").bbox()
    bottom, top = kit.ROW[f"{implant}.y"]
    band = db.Region(db.Box(outline.left, round(bottom / layout.dbu), outline.right, round(top / layout.dbu)))
    missing = band - region(cell, layout, implant)
    assert missing.is_empty(), f"{implant} of {cell_name} misses {missing}"
