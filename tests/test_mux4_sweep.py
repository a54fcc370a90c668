"""Netlist edits of the at_mux4_2 width sweep."""

import pytest

from benches import mux4_sweep

from .conftest import ROOT


def widths(text, prefix):
    return sorted({word[2:] for line in text.splitlines() for word in line.split()[6:7]
                   if line.startswith(prefix)})


def test_variant_sets_both_groups_alone():
    text = (ROOT / "lib" / "at_mux4_2.spice").read_text()
    variant = mux4_sweep.Variant("test", (0.5, 0.8), (0.45, 0.7))
    edited = mux4_sweep.variant_text(text, variant)
    assert widths(edited, "Xmni") == ["0.5"] and widths(edited, "Xmpi") == ["0.8"]
    assert {line.split()[6] for line in edited.splitlines() if line.split()[:1] in (["Xmn1"], ["Xmn4"])} == {"w=0.45"}
    assert {line.split()[6] for line in edited.splitlines() if line.split()[:1] in (["Xmp2"], ["Xmp3"])} == {"w=0.7"}
    # the S1 level, the inverters of S0 and S1 and the output stage keep their widths
    kept = ("Xmn0 ", "Xmp5 ", "Xmn6 ", "Xmp7 ", "Xmn8 ", "Xmp9 ")
    assert [l for l in edited.splitlines() if l.startswith(kept)] == [l for l in text.splitlines() if l.startswith(kept)]


def test_schematic_without_the_first_level_is_refused():
    text = (ROOT / "lib" / "at_mux4_2.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("Xmn3 "))
    with pytest.raises(mux4_sweep.SweepError, match="8 S0 gate devices"):
        mux4_sweep.variant_text(cut, mux4_sweep.VARIANTS[0])
