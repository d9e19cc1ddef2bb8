"""The longest finger of each device group, from the finger sweep of the pair and the mirror."""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["group", "nf", "wf_um", "figure", "extracted", "hand", "error_pct", "run"]
FIGURES = {"input": "gm_ms", "mirror": "ratio_err_pct"}


class FingerError(ValueError):
    """A sweep table that cannot be read, or a group that no swept finger serves."""


@dataclass(frozen=True)
class Point:
    group: str
    nf: int
    wf_um: float
    error_pct: float
    run: str


def read(path) -> dict[str, list[Point]]:
    """The table's points by group; a missing, garbled or incomplete table raises FingerError."""
    p = Path(path)
    if not p.is_file():
        raise FingerError(f"finger sweep table {p} is missing")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [c.strip() for c in rows[0]] != COLUMNS:
        raise FingerError(f"{p}: the header must be {','.join(COLUMNS)}")
    out: dict[str, list[Point]] = {}
    for i, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise FingerError(f"{p}: row {i} has {len(row)} fields, not {len(COLUMNS)}")
        d = dict(zip(COLUMNS, (c.strip() for c in row)))
        if d["group"] not in FIGURES:
            raise FingerError(f"{p}: row {i}: unknown group {d['group']!r}")
        if d["figure"] != FIGURES[d["group"]]:
            raise FingerError(f"{p}: row {i}: group {d['group']} reads {FIGURES[d['group']]}, not {d['figure']!r}")
        try:
            nf, wf, err = int(d["nf"]), float(d["wf_um"]), float(d["error_pct"])
            float(d["extracted"]), float(d["hand"])
        except ValueError as e:
            raise FingerError(f"{p}: row {i}: {e}") from e
        if nf < 1 or not wf > 0 or not math.isfinite(err):
            raise FingerError(f"{p}: row {i}: nf {nf}, finger {wf} um, error {err}")
        if any(q.wf_um == wf for q in out.get(d["group"], [])):
            raise FingerError(f"{p}: row {i}: {d['group']} at {wf} um twice")
        out.setdefault(d["group"], []).append(Point(d["group"], nf, wf, err, d["run"]))
    for g in FIGURES:
        if g not in out:
            raise FingerError(f"{p}: no point of group {g}")
    return out


def longest(points: list[Point], allowed: float, limit: float) -> float:
    """The longest finger (um) for an error of at most `allowed` (the table's unit), at most `limit`."""
    if not allowed > 0:
        raise FingerError(f"allowed error {allowed}: must be positive")
    ok = [q for q in points if abs(q.error_pct) <= allowed]
    if not ok:
        raise FingerError(f"no swept finger of {points[0].group} keeps its error within {allowed:g}: "
                          + ", ".join(f"{q.wf_um:g} um {q.error_pct:+g}" for q in points))
    best = max(ok, key=lambda q: q.wf_um)
    grow = math.sqrt(allowed / abs(best.error_pct)) if best.error_pct else math.inf
    cap = min(limit, best.wf_um * grow)
    beyond = [q.wf_um for q in points if abs(q.error_pct) > allowed and q.wf_um > best.wf_um]
    if beyond:
        cap = min(cap, min(beyond))
        if cap in beyond:  # never the swept finger that misses
            cap = max(best.wf_um, cap - 0.01)
    return cap


def gm_error_allowed(a: float, margin_db: float) -> float:
    """The gm loss of M1/M2 (%) that raises the converter's HD3 by half of `margin_db`.

    The loop gain through M1 and M3 is gm3 Z_X gm1 (R/2 || 1/gm1), so it moves with gm1 as
    g (1 + a) / (1 + g a) for gm1 scaled by g, with a = gm1 R/2; HD3 falls as the loop gain.
    """
    if not a > 0 or not margin_db > 0:
        raise FingerError(f"a = {a}, margin {margin_db} dB: both must be positive")
    t = 10 ** (-margin_db / 2 / 20)
    g = t / (1 + a - t * a)
    return 100 * (1 - g)


def ratio_error_allowed(margin_db: float) -> float:
    """The mirror ratio error (percentage points) that moves both paths' gain by half of `margin_db`."""
    if not margin_db > 0:
        raise FingerError(f"margin {margin_db} dB: must be positive")
    return 100 * (10 ** (margin_db / 2 / 20) - 1)
