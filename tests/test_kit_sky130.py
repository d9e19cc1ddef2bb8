"""The SKY130 kit layer: names, and each size just past its limit raising before anything is drawn."""
import pytest

from sibrf import kits
from sibrf.kits.base import KitError, fit_cuts


def ncells(kit):
    return kit.layout.cells()


def test_unknown_kit_is_refused_clearly():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")


def test_kit_error_is_a_value_error():
    assert issubclass(KitError, ValueError)


@pytest.mark.parametrize("w,l,nf,rule", [
    (415, 150, 1, "difftap.2"),   # finger width 5 nm under 420
    (420, 145, 1, "poly.1a"),     # gate length 5 nm under 150
    (1002, 150, 1, "grid"),       # off the 5 nm grid
    (420, 152, 1, "grid"),
    (420, 150, 0, "nf"),          # no finger
])
def test_mos_just_past_limit_raises_before_drawing(w, l, nf, rule):
    k = kits.get("sky130")
    before = ncells(k)
    with pytest.raises(KitError, match=rule):
        k.mos("nfet_01v8", w, l, nf)
    assert ncells(k) == before


def test_mos_at_limit_draws():
    k = kits.get("sky130")
    d = k.mos("nfet_01v8", 420, 150, 1)
    assert d.params["w"] == 420 and d.params["l"] == 150
    assert len(d.boxes("s")) == 1 and len(d.boxes("d")) == 1 and len(d.boxes("g")) == 1


def test_mos_fingers_alternate_source_drain():
    k = kits.get("sky130")
    d = k.mos("nfet_01v8", 1000, 150, 4)
    xs = sorted([b.center().x for b in d.boxes("s")] + [b.center().x for b in d.boxes("d")])
    s = {b.center().x for b in d.boxes("s")}
    assert [x in s for x in xs] == [True, False, True, False, True]


def test_unknown_device_kinds():
    k = kits.get("sky130")
    with pytest.raises(KitError, match="no transistor kind"):
        k.mos("nokit_fet", 420, 150, 1)
    with pytest.raises(KitError, match="no tap kind"):
        k.tap("xtap", 410, 1000)
    with pytest.raises(KitError, match="not built yet"):
        k.resistor("res_high_po", 350, 1000)


def test_tap_short_side_just_under_410_raises():
    k = kits.get("sky130")
    before = ncells(k)
    with pytest.raises(KitError, match="licon.7"):
        k.tap("ptap", 2000, 405)
    assert ncells(k) == before
    k.tap("ptap", 2000, 410)
    k.tap("ntap", 410, 2000)


def test_via_stack_limits():
    k = kits.get("sky130")
    # met2-met3: via2 200 nm enclosed 85 nm each side needs 370 nm
    with pytest.raises(KitError, match="via2"):
        k.via_stack("met2", "met3", 365, 500)
    k.via_stack("met2", "met3", 370, 370)
    with pytest.raises(KitError, match="not a climb"):
        k.via_stack("met3", "met1", 500, 500)
    with pytest.raises(KitError, match="grid"):
        k.via_stack("li", "met3", 502, 500)


def test_fit_cuts_centred_on_grid():
    assert fit_cuts(420, 170, 170, 40, 5) == [125]
    assert fit_cuts(100, 170, 170, 0, 5) == []
    xs = fit_cuts(1000, 170, 170, 40, 5)
    assert len(xs) == 3 and all(x % 5 == 0 for x in xs)
    assert xs[0] >= 40 and xs[-1] + 170 <= 960
