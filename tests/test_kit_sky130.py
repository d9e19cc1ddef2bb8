"""The SKY130 kit layer: its names, via stacks and cut fitting (the limits shared with SG13G2 are in test_kits.py)."""
import pytest

from sibrf import kits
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
    with pytest.raises(KitError, match="not built yet"):
        k.resistor("res_high_po", 350, 1000)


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
