"""The longest finger of each device group, from the finger sweep of the pair and the mirror."""

from __future__ import annotations

import csv
import itertools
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


def table_rows(p: Path, columns: list, what: str) -> list:
    """(line number, {column: text}) of a CSV table with `columns`, comment lines left out."""
    if not p.is_file():
        raise FingerError(f"{what} {p} is missing")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [c.strip() for c in rows[0]] != columns:
        raise FingerError(f"{p}: the header must be {','.join(columns)}")
    out = []
    for i, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise FingerError(f"{p}: row {i} has {len(row)} fields, not {len(columns)}")
        out.append((i, dict(zip(columns, (c.strip() for c in row)))))
    return out


def read(path) -> dict[str, list[Point]]:
    """The table's points by group; a missing, garbled or incomplete table raises FingerError."""
    p = Path(path)
    out: dict[str, list[Point]] = {}
    for i, d in table_rows(p, COLUMNS, "finger sweep table"):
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


# GATE RESISTANCE
# The moves of one group at a time add up over the groups; only moves that worsen a row count.

GATE_COLUMNS = ["group", "nf", "wf_um", "fingers", "row", "shift_db", "run"]
WORSE = {"hd3_264": 1, "hd3": 1, "flatness": 1, "flatness_264": 1, "gain_264": -1, "gain_ch3": -1}


def read_gate(path) -> dict:
    """{group: {nf: {"wf_um", "fingers", "shift": {row: dB}}}}; a missing, garbled or incomplete
    table raises FingerError."""
    p = Path(path)
    out: dict = {}
    for i, d in table_rows(p, GATE_COLUMNS, "gate study table"):
        if d["row"] not in WORSE:
            raise FingerError(f"{p}: row {i}: unknown row {d['row']!r}")
        try:
            nf, wf, n, shift = int(d["nf"]), float(d["wf_um"]), int(d["fingers"]), float(d["shift_db"])
        except ValueError as e:
            raise FingerError(f"{p}: row {i}: {e}") from e
        if nf < 1 or n < 1 or not wf > 0 or not math.isfinite(shift):
            raise FingerError(f"{p}: row {i}: nf {nf}, finger {wf} um, {n} fingers, shift {shift}")
        point = out.setdefault(d["group"], {}).setdefault(nf, {"wf_um": wf, "fingers": n, "shift": {}})
        if point["wf_um"] != wf or point["fingers"] != n:
            raise FingerError(f"{p}: row {i}: {d['group']} nf {nf} has two finger widths or counts")
        if d["row"] in point["shift"]:
            raise FingerError(f"{p}: row {i}: {d['group']} nf {nf} {d['row']} twice")
        point["shift"][d["row"]] = shift
    if not out:
        raise FingerError(f"{p}: no point")
    return out


def choose_gate(table: dict, margins: dict, share: float = 0.5) -> dict:
    """{group: nf}: the combination with the fewest fingers whose summed worsening of each row in
    `margins` stays within `share` of its margin (dB)."""
    if not margins or any(not m > 0 for m in margins.values()):
        raise FingerError(f"row margins {margins}: give each a positive margin")
    for group, points in table.items():
        for nf, point in points.items():
            missing = set(margins) - set(point["shift"])
            if missing:
                raise FingerError(f"gate study: {group} nf {nf} lacks {', '.join(sorted(missing))}")
    groups = sorted(table)
    best = None
    for combo in itertools.product(*(sorted(table[g]) for g in groups)):
        worse = {r: sum(max(0.0, WORSE[r] * table[g][nf]["shift"][r]) for g, nf in zip(groups, combo))
                 for r in margins}
        if all(worse[r] <= share * margins[r] for r in margins):
            key = (sum(table[g][nf]["fingers"] for g, nf in zip(groups, combo)), combo)
            best = key if best is None or key < best else best
    if best is None:
        raise FingerError("gate study: no combination of the swept fingers keeps every row within "
                          f"{share:g} of its margin")
    return dict(zip(groups, best[1]))
