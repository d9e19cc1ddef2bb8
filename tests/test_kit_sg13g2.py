"""The SG13G2 kit layer: its names, ties, via arrays and SPICE lines (the limits shared with SKY130 are in test_kits.py)."""
import pytest

from sibrf import kits
from sibrf._db import db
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
    with pytest.raises(KitError, match="no resistor kind 'res_high_po'"):
        k.resistor("res_high_po", 690, 1000)
    with pytest.raises(KitError, match="no resistor kind 'res_high_po'"):
        k.spice_res("R1", "a", "b", "VSS", "res_high_po", 690, 1000)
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


# RESISTORS

def region(k, cell, role):
    return db.Region(cell.begin_shapes_rec(k.layer(role)))


def placed(k, dev, xs, name):
    top = k.new_cell(name)
    for x in xs:
        top.insert(db.CellInstArray(dev.cell.cell_index(), db.Trans(x, 0)))
    return top


def test_rsil_body_heads_and_markers():
    k = kits.get("sg13g2")
    w, l = 500, 46330
    d = k.resistor("rsil", w, l)
    body = db.Region(db.Box(0, 0, w, l))
    assert (region(k, d.cell, "res") ^ body).is_empty()  # Rsil.c: flush with the body's sides
    assert (region(k, d.cell, "polyres") ^ body).is_empty()
    poly = region(k, d.cell, "poly")
    assert poly.count() == 1 and poly.bbox() == db.Box(0, -350, w, l + 350)
    ext = region(k, d.cell, "extblock")
    assert (poly.sized(180) - ext).is_empty() and not (poly.sized(185) - ext).is_empty()  # Rsil.e
    conts = region(k, d.cell, "cont")
    assert conts.count() == 2
    assert conts.separation_check(body, 120).is_empty()  # Rsil.b
    assert not conts.separation_check(body, 125).is_empty()
    assert (conts.sized(70) - poly).is_empty()  # Cnt.d
    a, b = d.boxes("a", "met1")[0], d.boxes("b", "met1")[0]
    assert a.top < 0 < l < b.bottom
    for m in (a, b):
        assert m.width() >= 260 and m.height() >= 190 + 2 * 50  # a Via1 with its V1.c1 endcap
        inside = conts & db.Region(m)
        assert inside.count() == 1 and (inside.sized(50) - db.Region(m)).is_empty()  # M1.c1
    assert d.params["bbox"] == d.cell.bbox() == ext.bbox()
    assert k.resistor("rsil", w, l) is d


@pytest.mark.parametrize("w", [500, 2000])
def test_rsil_pitch_is_the_least_clean_one(w):
    k = kits.get("sg13g2")
    d = k.resistor("rsil", w, 1000)
    p = d.params["pitch"]

    def clean(pitch):
        top = placed(k, d, (0, pitch), f"pair_{pitch}")
        ext = region(k, top, "extblock").merged()
        return (region(k, top, "poly").space_check(180).is_empty(),     # Gat.b
                region(k, top, "met1").space_check(220).is_empty(),     # M1.e
                region(k, top, "cont").separation_check(region(k, top, "res"), 120).is_empty(),  # Rsil.b
                ext.count() == 1)  # one shared EXTBlock, so EXTB.b has no gap to judge

    assert p == w + 180
    assert clean(p) == (True, True, True, True)
    assert clean(p - 5)[:2] == (False, False)


def test_rsil_keep_holds_the_ptap_implant():
    k = kits.get("sg13g2")
    d = k.resistor("rsil", 500, 2000)
    keep, bb = d.params["keep"], d.params["bbox"]
    tie = k.tap("ptap", 300, bb.height())

    def clean(gap):
        top = placed(k, d, (0,), f"kept_{gap}")
        top.insert(db.CellInstArray(tie.cell.cell_index(), db.Trans(bb.right + gap, bb.bottom)))
        psd = region(k, top, "psd")
        return (region(k, top, "extblock").separation_check(psd, 310).is_empty(),  # EXTB.c
                region(k, top, "poly").separation_check(psd, 180).is_empty())      # Rsil.d

    assert keep == 310 + 30  # EXTB.c plus the tie's own pSD.c1
    assert clean(keep) == (True, True)
    assert clean(keep - 5) == (False, True)


@pytest.mark.parametrize("kind,w,l,rule", [
    ("rppd", 500, 1000, "no resistor kind 'rppd'"),
    ("rsil", 495, 1000, "Rsil.a"),
    ("rsil", 500, 495, "Rsil.f"),
    ("rsil", 502, 1000, "grid"),
    ("rsil", 500, 1002, "grid"),
    ("rsil", 500.5, 1000, "grid"),
])
def test_rsil_past_each_limit_raises_before_drawing(kind, w, l, rule):
    k = kits.get("sg13g2")
    before = k.layout.cells()
    for make in (k.resistor, k.res_ohm, k.res_mismatch):
        with pytest.raises(KitError, match=rule):
            make(kind, w, l)
    assert k.layout.cells() == before
    d = k.resistor("rsil", 500, 500)
    assert (d.params["w"], d.params["l"]) == (500, 500)


def test_rsil_spice_line_gives_the_drawn_size_to_the_nm():
    k = kits.get("sg13g2")
    assert k.spice_res("R1", "A", "B", "VSS", "rsil", 500, 46330) == "XR1 A B VSS rsil w=0.5u l=46.33u"
    assert k.spice_res("R2", "A", "B", "VSS", "rsil", 2005, 1234565) == \
        "XR2 A B VSS rsil w=2.005u l=1234.565u"


# One operating point of the kit's rsil for each: ngspice -b on a deck of `.lib cornerRES.lib res_typ`
# (res_wcs, res_bcs), `.temp 27` (85, -40), `V1 n 0 10m`, `X1 n 0 0 rsil w=0.5u l=46.33u` and
# `print 10m/(-i(v1))`, with r3_cmc.osdi loaded; ohm.
NGSPICE_OHM = {
    (500, 46330, "typical", 27): 641.6731,
    (500, 46330, "wcs", 85): 860.7949,
    (500, 46330, "bcs", -40): 439.9651,
    (2000, 27290, "typical", 27): 99.0693,
    (2000, 27290, "wcs", 85): 132.6155,
    (2000, 27290, "bcs", -40): 68.1184,
    (500, 500, "typical", 27): 24.7308,
    (500, 500, "typical", 85): 29.2023,
    (500, 500, "typical", -40): 19.6275,
}


@pytest.mark.parametrize("w,l,corner,temp", list(NGSPICE_OHM))
def test_rsil_ohm_against_ngspice(w, l, corner, temp):
    k = kits.get("sg13g2")
    assert k.res_ohm("rsil", w, l, corner, temp) == pytest.approx(NGSPICE_OHM[(w, l, corner, temp)], rel=1e-5)


def test_rsil_ohm_refuses_a_corner_the_kit_does_not_have():
    k = kits.get("sg13g2")
    for corner in ("tt", "high", ""):
        with pytest.raises(KitError, match="no resistor corner"):
            k.res_ohm("rsil", 500, 1000, corner)


# sigma / mean of 2000 instances in one deck: `.lib cornerRES.lib res_typ_mismatch`, `.option seed=23`,
# 10 mV across each (ngspice -b), in percent; the hand figures are 0.3658 and 1.2438. The mismatch
# library draws nsmm_rsh, nsmm_w and nsmm_l as gauss(1, 1, 1), with a mean of 1, so the samples' mean
# also sits 0.70% above the typical value at W 0.5 um L 0.5 um.
NGSPICE_SIGMA = {(500, 46330): 0.3576, (500, 500): 1.2119}


@pytest.mark.parametrize("w,l", list(NGSPICE_SIGMA))
def test_rsil_mismatch_against_ngspice(w, l):
    k = kits.get("sg13g2")
    assert 100 * k.res_mismatch("rsil", w, l) == pytest.approx(NGSPICE_SIGMA[(w, l)], rel=0.08)
