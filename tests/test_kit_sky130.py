"""The SKY130 kit layer: its names and cut fitting (the limits shared with SG13G2 are in test_kits.py)."""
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


def test_fit_cuts_centred_on_grid():
    assert fit_cuts(420, 170, 170, 40, 5) == [125]
    assert fit_cuts(100, 170, 170, 0, 5) == []
    xs = fit_cuts(1000, 170, 170, 40, 5)
    assert len(xs) == 3 and all(x % 5 == 0 for x in xs)
    assert xs[0] >= 40 and xs[-1] + 170 <= 960
