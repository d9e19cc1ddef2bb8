"""Unit patterns: rows of unit devices written as strings, so the pattern is visible in code and tests.

A pattern is rows separated by '/', read bottom row first; each character is one unit slot: a
letter is a unit of the device that the primitive maps it to, and 'x' is a dummy.
Example, the cross-quad of sibrf.primitives.quad: "xABCDx/xDCBAx".
"""

from __future__ import annotations

from fractions import Fraction

DUMMY = "x"


class PatternError(ValueError):
    pass


def parse(pattern: str) -> list[str]:
    """Rows of a pattern string, bottom first. Every row has the same length; characters are
    letters or 'x'."""
    if not isinstance(pattern, str) or not pattern:
        raise PatternError(f"pattern {pattern!r} is empty or no string")
    rows = pattern.split("/")
    if len({len(r) for r in rows}) != 1 or not rows[0]:
        raise PatternError(f"pattern {pattern!r}: rows differ in length or are empty")
    for r in rows:
        for ch in r:
            if not (ch == DUMMY or ("A" <= ch <= "Z")):
                raise PatternError(f"pattern {pattern!r}: {ch!r} is neither a device letter A-Z nor 'x'")
    return rows


def slots(pattern: str) -> list[tuple[int, int, str]]:
    """(column, row, symbol) of every slot."""
    return [(c, r, ch) for r, row in enumerate(parse(pattern)) for c, ch in enumerate(row)]


def counts(pattern: str) -> dict[str, int]:
    out: dict[str, int] = {}
    for _, _, ch in slots(pattern):
        if ch != DUMMY:
            out[ch] = out.get(ch, 0) + 1
    return out


def centroid(pattern: str, symbol: str) -> tuple[Fraction, Fraction]:
    """Mean (column, row) of the units of one device, exact."""
    pts = [(c, r) for c, r, ch in slots(pattern) if ch == symbol]
    if not pts:
        raise PatternError(f"pattern {pattern!r} has no unit {symbol!r}")
    n = len(pts)
    return (Fraction(sum(p[0] for p in pts), n), Fraction(sum(p[1] for p in pts), n))


def common_centroid(pattern: str, symbols) -> bool:
    """True when all the given devices share one centroid, so a linear gradient in x and y shifts
    each of them alike."""
    cs = {centroid(pattern, s) for s in symbols}
    return len(cs) == 1


def gradient_shift(pattern: str, symbol: str, gx: float, gy: float) -> float:
    """Mean of a linear gradient gx * column + gy * row over one device's units."""
    cx, cy = centroid(pattern, symbol)
    return gx * float(cx) + gy * float(cy)


def ends_are_dummies(pattern: str) -> bool:
    return all(row[0] == DUMMY and row[-1] == DUMMY for row in parse(pattern))
