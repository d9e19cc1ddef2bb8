"""The SG13G2 kit layer: its names, ties, via arrays and SPICE lines (the limits shared with SKY130 are in test_kits.py)."""
import pytest

from sibrf import kits
from sibrf.kits.base import KitError


def test_sg13g2_is_a_kit():
    k = kits.get("sg13g2")
    assert k.NAME == "sg13g2" and k.NMOS == "sg13_lv_nmos" and k.GRID == 5
    assert k.layer("diff") == k.layer("tap")  # both Activ


def test_other_kits_device_kinds_are_refused():
    k = kits.get("sg13g2")
    with pytest.raises(KitError, match="no transistor kind"):
        k.mos("nfet_01v8", 420, 150, 1)
    with pytest.raises(KitError, match="no transistor kind"):
        k.spice_mos("M1", "d", "g", "s", "b", "nfet_01v8", 1000, 150, 1)
    with pytest.raises(KitError, match="no tap kind"):
        k.tap("xtap", 410, 1000)
    with pytest.raises(KitError, match="not built yet"):
        k.resistor("rsil", 500, 1000)
    with pytest.raises(KitError, match="no layer role 'li'"):
        k.layer("li")


def cut_pitches(k, dev, role):
    boxes = [s.box for s in dev.cell.shapes(k.layer(role)).each()]
    xs = sorted({b.left for b in boxes})
    ys = sorted({b.bottom for b in boxes})
    return [b - a for a, b in zip(xs, xs[1:])], [b - a for a, b in zip(ys, ys[1:])]


def test_via_arrays_past_three_by_three_take_the_array_spacing():
    k = kits.get("sg13g2")
    # 1520 nm holds four cuts at 220 nm: four by four takes 290 nm in x
    px, py = cut_pitches(k, k.via_stack("met1", "met2", 1520, 1520), "via")
    assert min(px) >= 190 + 290 and len(py) == 3 and min(py) == 190 + 220
    # four by three keeps 220 nm both ways
    px, py = cut_pitches(k, k.via_stack("met1", "met2", 1520, 1110), "via")
    assert len(px) == 3 and len(py) == 2 and min(px) == min(py) == 190 + 220


def test_spice_line_in_the_kits_syntax():
    k = kits.get("sg13g2")
    assert k.spice_mos("M1a", "D", "G", "S", "B", "sg13_lv_nmos", 4000, 130, 4) == \
        "XM1a D G S B sg13_lv_nmos w=4u l=0.13u ng=4"


def test_short_columns_reach_metal1_area_and_ties_their_implant_or_well():
    k = kits.get("sg13g2")
    col = k.mos("sg13_lv_nmos", 300, 130, 1).boxes("s")[0]
    assert col.width() * col.height() >= 90000  # M1.d
    psd = k.tap("ptap", 2000, 300).cell.bbox_per_layer(k.layer("psd"))
    assert psd.height() >= 310 and psd.width() == 2060  # pSD.a, pSD.c1
    nw = k.tap("ntap", 300, 2000).cell.bbox_per_layer(k.layer("nwell"))
    assert nw.width() >= 620 and nw.height() == 2000 + nw.width() - 300  # NW.a, NW.e
