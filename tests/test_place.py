"""Unit patterns and their centroids."""
from fractions import Fraction

import pytest

from sibrf import place


def test_cross_quad_shares_one_centroid():
    p = "xABCDx/xDCBAx"
    assert place.common_centroid(p, "ABCD")
    assert place.centroid(p, "A") == (Fraction(5, 2), Fraction(1, 2))
    for s in "ABCD":
        assert place.gradient_shift(p, s, 1.0, 0.3) == pytest.approx(place.gradient_shift(p, "A", 1.0, 0.3))


def test_a_plain_repeat_is_no_common_centroid():
    assert not place.common_centroid("xABCDx/xABCDx", "ABCD")
    assert not place.common_centroid("xABCDx/xABCDx", "DA")


@pytest.mark.parametrize("bad", ["", "xAB/xA", "xAbx", "xA-Bx", None])
def test_garbled_patterns_raise(bad):
    with pytest.raises(place.PatternError):
        place.parse(bad)


def test_counts_and_dummies():
    assert place.counts("xABBAx") == {"A": 2, "B": 2}
    assert place.ends_are_dummies("xABx/xBAx")
    assert not place.ends_are_dummies("ABx/xBA")
    with pytest.raises(place.PatternError):
        place.centroid("xABx", "C")
