"""met1 besides the rails, on a cell drawn here and on the kit's."""

import gdstk
import pytest

from attest_rows import kit
from cellgen import met1


def cell_with_strap(tmp_path, strap, rows=1):
    library = gdstk.Library()
    cell = library.new_cell("strapped")
    width, height = 2.3, rows * kit.SITE.height
    cell.add(gdstk.rectangle((0, 0), (width, height), *kit.LAYERS["areaid.sc"]))
    for number in range(rows + 1):
        y = number * kit.SITE.height
        cell.add(gdstk.rectangle((0, y - 0.24), (width, y + 0.24), *kit.LAYERS["met1"]))
    if strap:
        cell.add(gdstk.rectangle(*strap, *kit.LAYERS["met1"]))
    path = tmp_path / "strapped.gds"
    library.write_gds(str(path))
    return met1.read(path, "strapped")


@pytest.mark.parametrize("rows", [1, 2])
def test_rails_do_not_count_and_a_strap_does(tmp_path, rows):
    assert met1.inner_met1(*cell_with_strap(tmp_path, None, rows)) == pytest.approx(0)
    # 0.5 x 0.3 um, 0.1 um of it inside the lower rail's band
    strap = ((1.0, 0.14), (1.5, 0.44))
    assert met1.inner_met1(*cell_with_strap(tmp_path, strap, rows)) == pytest.approx(0.5 * 0.2)


def test_kit_mux4_2_against_a_hand_figure():
    layout, top = met1.read(met1.kit_gds(), "sky130_fd_sc_hd__mux4_2")
    # about 2.3 um2, the figure given when at_mux4_2 was first set against the kit
    assert 2.0 < met1.inner_met1(layout, top) < 2.7


def test_missing_cell_or_file_is_refused(tmp_path):
    with pytest.raises(met1.Met1Error, match="no cell"):
        met1.read(met1.kit_gds(), "sky130_fd_sc_hd__nokit_1")
    (tmp_path / "broken.gds").write_text("not a layout")
    with pytest.raises(met1.Met1Error, match="cannot read"):
        met1.read(tmp_path / "broken.gds", "broken")
