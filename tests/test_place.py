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


@pytest.mark.parametrize("n,m", [(1, 4), (4, 1), (2, 3), (3, 2), (2, 2), (4, 8), (8, 4), (1, 2), (6, 1)])
def test_interdigitated_rows_are_centred(n, m):
    row = place.interdigitate(n, m)
    assert row == row[::-1]
    assert place.counts(row) == {"A": n, "B": m}
    assert place.common_centroid(row, "AB")


def test_interdigitation_alternates_where_it_can():
    assert place.interdigitate(4, 8) == "BABBABBABBAB"
    assert place.interdigitate(3, 2) == "ABABA"
    assert place.interdigitate(2, 3) == "BABAB"


@pytest.mark.parametrize("n,m", [(1, 1), (3, 5), (5, 3)])
def test_two_odd_counts_cannot_be_centred_in_a_row(n, m):
    with pytest.raises(place.PatternError, match=f"draw {2 * n}:{2 * m}"):
        place.interdigitate(n, m)


@pytest.mark.parametrize("n,m", [(0, 2), (2, 0), (-1, 2), (1.0, 2), (True, 2)])
def test_garbled_counts_raise(n, m):
    with pytest.raises(place.PatternError):
        place.interdigitate(n, m)
    with pytest.raises(place.PatternError):
        place.cross_rows(n, m)


@pytest.mark.parametrize("n,m", [(2, 2), (4, 4), (2, 6), (6, 2)])
def test_cross_rows_centre_in_x_and_y(n, m):
    p = place.cross_rows(n, m)
    lower, upper = place.parse(p)
    assert upper == lower[::-1]
    assert place.counts(p) == {"A": n, "B": m}
    assert place.common_centroid(p, "AB")


@pytest.mark.parametrize("n,m", [(1, 2), (2, 1), (3, 3)])
def test_cross_rows_need_even_counts(n, m):
    with pytest.raises(place.PatternError, match="even"):
        place.cross_rows(n, m)


def test_check_centred_names_the_centroids():
    place.check_centred("xABBAx", "AB")
    with pytest.raises(place.PatternError, match=r"A at \(1, 0\), B at \(2.5, 0\)"):
        place.check_centred("xABBx", "AB")
    assert place.with_dummies("AB/BA") == "xABx/xBAx"


@pytest.mark.parametrize("pattern,msg", [
    ("xABx/xBAx/xABx", "one or two rows"), ("xAABx/xBAAx", "2 and 2 units"), ("xABBx/xBBAx", "2 and 2 units"),
    ("ABxx/xxBA", "dummy"), ("xABx/xABx", "does not centre"),
])
def test_check_units_refuses_each_fault(pattern, msg):
    place.check_units("pair", "xABx/xBAx", {"A": 2, "B": 2}, "one or two rows", (1, 2))
    with pytest.raises(place.PatternError, match=msg):
        place.check_units("pair", pattern, {"A": 2, "B": 2}, "one or two rows", (1, 2))
