"""The SKY130 kit layer: its names, cut fitting and resistor (the limits shared with SG13G2 are in
test_kits.py)."""
import pytest

from sibrf import kits
from sibrf._db import db
from sibrf.kits.base import KitError, fit_cuts


def test_unknown_kit_is_refused_clearly():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")


def test_kit_error_is_a_value_error():
    assert issubclass(KitError, ValueError)


def test_unknown_device_kinds():
    k = kits.get("sky130")
    with pytest.raises(KitError, match="no transistor kind"):
        k.mos("nokit_fet", 420, 150, 1)
    with pytest.raises(KitError, match="no tap kind"):
        k.tap("xtap", 410, 1000)
    with pytest.raises(KitError, match="no resistor kind 'rsil'"):
        k.resistor("rsil", 500, 1000)
    with pytest.raises(KitError, match="no resistor kind 'rsil'"):
        k.spice_res("R1", "a", "b", "VSS", "rsil", 500, 1000)
    assert k.resistor("res_high_po", 350, 1000).params["model"] == "sky130_fd_pr__res_high_po_0p35"


def test_fit_cuts_centred_on_grid():
    assert fit_cuts(420, 170, 170, 40, 5) == [125]
    assert fit_cuts(100, 170, 170, 0, 5) == []
    xs = fit_cuts(1000, 170, 170, 40, 5)
    assert len(xs) == 3 and all(x % 5 == 0 for x in xs)
    assert xs[0] >= 40 and xs[-1] + 170 <= 960


# ---- resistor
KIND = "res_high_po"
SLOTS = {350: 1, 690: 1, 1410: 2, 2850: 4, 5730: 8}  # width nm: slotted licons per head, rpm.1g to rpm.1k


def shapes(kit, cell, role):
    return db.Region(cell.begin_shapes_rec(kit.layer(role))).merged()


def boxes(kit, cell, role):
    return [p.bbox() for p in db.Region(cell.begin_shapes_rec(kit.layer(role))).each()]


def same(a, b):
    return (a ^ b).is_empty()


def side_by_side(kit, dev, pitch):
    cell = kit.new_cell(f"pair_{dev.cell.name}_{pitch}")
    for i in range(2):
        cell.insert(db.CellInstArray(dev.cell.cell_index(), db.Trans(i * pitch, 0)))
    return cell


@pytest.mark.parametrize("w", SLOTS)
def test_resistor_body_heads_and_implants(w):
    k, l = kits.get("sky130"), 3950
    d = k.resistor(KIND, w, l)
    poly = shapes(k, d.cell, "poly")
    assert same(shapes(k, d.cell, "polyres"), db.Region(db.Box(0, 0, w, l)))
    assert poly.bbox() == db.Box(0, -2080, w, l + 2080)
    slots = boxes(k, d.cell, "licon")
    assert len(slots) == 2 * SLOTS[w]
    assert {(s.width(), s.height()) for s in slots} == {(190, 2000)}
    assert sorted({s.top for s in slots if s.top <= 0} | {s.bottom for s in slots if s.bottom >= l}) == [0, l]
    assert all(s.left >= 80 and s.right <= w - 80 for s in slots)
    xs = sorted({s.left for s in slots})
    assert all(b - a >= 190 + 510 for a, b in zip(xs, xs[1:]))
    li, m1 = shapes(k, d.cell, "li"), shapes(k, d.cell, "met1")
    assert all((db.Region(s.enlarged(80, 80)) - li).is_empty() for s in slots)
    assert all((db.Region(c.enlarged(60, 30)) - m1).is_empty() for c in boxes(k, d.cell, "mcon"))
    assert all((db.Region(c) - li).is_empty() for c in boxes(k, d.cell, "mcon"))
    assert (poly.sized(110) - shapes(k, d.cell, "psdm")).is_empty()
    assert same(shapes(k, d.cell, "npc"), poly.sized(95))
    rpm = shapes(k, d.cell, "rpm")
    assert (poly.sized(200) - rpm).is_empty() and rpm.bbox().width() >= 1270
    assert d.params["bbox"] == d.cell.bbox() == rpm.bbox()


@pytest.mark.parametrize("w", SLOTS)
def test_resistor_terminals_take_a_via_at_the_outer_end(w):
    k, l = kits.get("sky130"), 3950
    d = k.resistor(KIND, w, l)
    a, b = d.boxes("a", "met1")[0], d.boxes("b", "met1")[0]
    assert (a.top, b.bottom) == (0, l) and a.bottom < 0 < l < b.top
    m1 = shapes(k, d.cell, "met1")
    for t in (a, b):
        assert t.width() >= 260 and t.height() >= 150 + 2 * 85
        assert (db.Region(t) - m1).is_empty()
    assert d.params["head"] == 2080 and (d.params["w"], d.params["l"]) == (w, l)


@pytest.mark.parametrize("w", SLOTS)
def test_resistors_at_pitch_are_clean_and_share_their_markers(w):
    k = kits.get("sky130")
    d = k.resistor(KIND, w, 3950)
    pitch = d.params["pitch"]
    assert pitch == w + 480
    two = side_by_side(k, d, pitch)
    for role, space in (("poly", 480), ("npc", 270), ("li", 170), ("met1", 140), ("licon", 510)):
        assert shapes(k, two, role).space_check(space).is_empty(), role
    assert shapes(k, two, "psdm").count() == 1 and shapes(k, two, "rpm").count() == 1
    closer = side_by_side(k, d, pitch - 5)
    assert not shapes(k, closer, "poly").space_check(480).is_empty()
    # only exactly at pitch do the psdm meet: 5 nm further on they stand apart (and so do rpm
    # wider than its least 1270 nm)
    apart = side_by_side(k, d, pitch + 5)
    assert not shapes(k, apart, "psdm").space_check(380).is_empty()
    assert (w + 400 < 1270) or not shapes(k, apart, "rpm").space_check(840).is_empty()


def test_resistor_pitch_follows_the_larger_rule():
    k = kits.get("sky130")
    k.RULES = dict(k.RULES, res_npc_s=(400, "npc.2: raised for the test"))
    assert k.resistor(KIND, 690, 3950).params["pitch"] == 690 + 2 * 95 + 400
    k = kits.get("sky130")
    k.RULES = dict(k.RULES, res_licon_s=(700, "licon.2c: raised for the test"))
    assert k.resistor(KIND, 690, 3950).params["pitch"] == 690 + 700 - 2 * 80


def ring_around(box, keep, side=410):
    return db.Region(box.enlarged(keep + side, keep + side)) - db.Region(box.enlarged(keep, keep))


@pytest.mark.parametrize("w,keep", [(350, 415), (2850, 505)])
def test_resistor_keep_holds_a_tap_ring_and_its_implant(w, keep):
    """w = 350: our psdm lies 90 nm inside the box below and above, the ring's psdm binds there;
    w = 2850: our psdm reaches the box at the sides, and binds there."""
    k = kits.get("sky130")
    d = k.resistor(KIND, w, 3950)
    assert d.params["keep"] == keep
    bb = d.params["bbox"]
    poly, psdm, rpm = (shapes(k, d.cell, r) for r in ("poly", "psdm", "rpm"))
    tap = ring_around(bb, keep)
    assert poly.separation_check(tap, 480).is_empty()
    assert (psdm + tap.sized(125)).merged().space_check(380).is_empty()
    assert rpm.separation_check(tap.sized(125), 200).is_empty()
    assert rpm.separation_check(tap, 200).is_empty()
    closer = ring_around(bb, keep - 5)
    assert not (psdm + closer.sized(125)).merged().space_check(380).is_empty()


@pytest.mark.parametrize("kind,w,l,rule", [
    ("nokit_res", 350, 3950, "no resistor kind 'nokit_res'"),
    (KIND, 400, 3950, "rpm.1b to rpm.1f"),
    (KIND, 5740, 3950, "rpm.1b to rpm.1f"),
    (KIND, 350, 505, r"P\+ poly.1a"),
    (KIND, 350, 3952, "grid"),
    (KIND, 352, 3950, "grid"),
    (KIND, 350.5, 3950, "grid"),
])
def test_resistor_refused_before_drawing(kind, w, l, rule):
    k = kits.get("sky130")
    before = k.layout.cells()
    with pytest.raises(KitError, match=rule):
        k.resistor(kind, w, l)
    with pytest.raises(KitError, match=rule):
        k.spice_res("R1", "A", "B", "VSS", kind, w, l)
    assert k.layout.cells() == before


def test_resistor_at_least_length_draws_once():
    k = kits.get("sky130")
    d = k.resistor(KIND, 350, 510)
    assert k.resistor(KIND, 350, 510) is d
    assert k.layout.cells() == 1


def test_spice_res_line():
    k = kits.get("sky130")
    assert (k.spice_res("R1", "A", "MID", "VSS", KIND, 2850, 3950)
            == "XR1 A MID VSS sky130_fd_pr__res_high_po_2p85 L=3.95 mult=1 m=1")
    assert k.spice_res("R2", "A", "B", "VSS", KIND, 5730, 5000).endswith("_5p73 L=5 mult=1 m=1")
    assert "L=123.455 " in k.spice_res("R3", "A", "B", "VSS", KIND, 350, 123455)


# ngspice operating point, 0.1 V across, of the kit's continuous model at each locked corner
# (tt 27 C, ss with res high at 85 C, ff with res low at -40 C), from
#   cd /work/main && PYTHONPATH=. .venv/bin/python build/helper_res130/res_op.py
NGSPICE_OHM = {
    ("typical", 27.0): {(350, 5000): 5938.0272, (350, 510): 1470.7349, (690, 3950): 2386.0506,
                        (1410, 10000): 2580.9615, (2850, 3950): 593.1332, (5730, 20000): 1205.5988},
    ("high", 85.0): {(350, 5000): 6731.4864, (350, 510): 1646.5494, (690, 3950): 2743.9314,
                     (1410, 10000): 3002.2240, (2850, 3950): 689.3295, (5730, 20000): 1412.8219},
    ("low", -40.0): {(350, 5000): 5115.9740, (350, 510): 1287.9295, (690, 3950): 2026.1786,
                     (1410, 10000): 2164.1780, (2850, 3950): 498.4299, (5730, 20000): 1002.9260},
}


@pytest.mark.parametrize("corner,temp", list(NGSPICE_OHM))
def test_res_ohm_against_ngspice(corner, temp):
    k = kits.get("sky130")
    for (w, l), sim in NGSPICE_OHM[(corner, temp)].items():
        assert k.res_ohm(KIND, w, l, corner, temp) == pytest.approx(sim, rel=2e-5), (w, l)


def test_res_ohm_refuses_an_unknown_corner():
    k = kits.get("sky130")
    with pytest.raises(KitError, match="no resistor corner 'wcs'"):
        k.res_ohm(KIND, 350, 5000, "wcs")
    with pytest.raises(KitError, match="no process corner 'nokit'"):
        k.res_ohm(KIND, 350, 5000, "high", 85.0, process="nokit")
    with pytest.raises(KitError, match="rpm.1b to rpm.1f"):
        k.res_ohm(KIND, 400, 5000)


# sigma of R / mean over 2000 instances at tt, each its own draw of the model's mismatch (same command)
NGSPICE_SIGMA = {(350, 5000): 0.0187921, (2850, 3950): 0.0087792}


@pytest.mark.parametrize("size", list(NGSPICE_SIGMA))
def test_res_mismatch_against_ngspice(size):
    assert kits.get("sky130").res_mismatch(KIND, *size) == pytest.approx(NGSPICE_SIGMA[size], rel=0.05)
