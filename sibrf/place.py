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


def _spread(n_a: int, n_b: int, a: str, b: str) -> str:
    """n_a units of a among n_b of b, each unit of a in the middle of its share of the row."""
    h = n_a + n_b
    at = {(2 * j + 1) * h // (2 * n_a) for j in range(n_a)}
    return "".join(a if i in at else b for i in range(h))


def interdigitate(n: int, m: int, a: str = "A", b: str = "B") -> str:
    """One row of n units of a and m of b, symmetric about its centre, so both share one centroid.
    Both counts odd leave no such row: PatternError."""
    for v in (n, m):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise PatternError(f"unit counts {n}:{m}: each must be a whole number of at least 1")
    if n % 2 and m % 2:
        raise PatternError(f"{n}:{m} units: both counts are odd, so no row centres both; "
                           f"draw {2 * n}:{2 * m}")
    half = _spread(n // 2, m // 2, a, b)
    centre = a if n % 2 else b if m % 2 else ""
    if centre and half[-1:] == centre:
        half = half[::-1]  # the other device next to the centre unit
    return half + centre + half[::-1]


def cross_rows(n: int, m: int, a: str = "A", b: str = "B") -> str:
    """Two rows of n units of a and m of b, half of each in each row, the upper row the lower one
    reversed, so that both share one centroid in x and y. An odd count cannot be halved: PatternError."""
    for v in (n, m):
        if not isinstance(v, int) or isinstance(v, bool) or v < 2 or v % 2:
            raise PatternError(f"unit counts {n}:{m}: two rows need an even count of at least 2 of each")
    row = _spread(m // 2, n // 2, b, a)
    return row + "/" + row[::-1]


def with_dummies(pattern: str) -> str:
    """The pattern with one dummy at each end of every row."""
    return "/".join(DUMMY + r + DUMMY for r in parse(pattern))


def check_centred(pattern: str, symbols) -> None:
    """PatternError naming the centroids when the given devices do not share one."""
    if not common_centroid(pattern, symbols):
        cs = ", ".join(f"{s} at ({float(centroid(pattern, s)[0]):g}, {float(centroid(pattern, s)[1]):g})"
                       for s in symbols)
        raise PatternError(f"pattern {pattern!r} does not centre its devices: {cs}")


def check_units(what: str, pattern: str, counts_wanted: dict, rows: str, rows_allowed) -> None:
    """PatternError unless the pattern has `rows_allowed` rows (named by `rows` in the message),
    exactly the unit counts wanted, a dummy at each row end and one centroid for all its devices."""
    if len(parse(pattern)) not in rows_allowed:
        raise PatternError(f"{what} pattern {pattern!r}: a {what} is drawn in {rows}")
    c = counts(pattern)
    if c != counts_wanted:
        want = " and ".join(str(v) for v in counts_wanted.values())
        raise PatternError(f"{what} pattern {pattern!r}: {' and '.join(counts_wanted)} must have {want} units, has {c}")
    if not ends_are_dummies(pattern):
        raise PatternError(f"{what} pattern {pattern!r}: each row must start and end with a dummy 'x'")
    check_centred(pattern, "".join(counts_wanted))
