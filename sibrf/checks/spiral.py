"""The spiral check: each spiral drawn in a GDS against its model record (doc/spiral.md)."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import _db
from .._db import db
from .. import kits, spiral_model
from . import rings
from ..kits.base import KitError

# Tolerances of the plan (section 4.4): w, s and d to 1 dbu on Manhattan edges, so a drawing one
# dbu off fails; to the spiral's grid on 45-degree edges, whose vertices the drawing rounds to it:
# a vertex moved by up to one grid step in x and in y moves a 45-degree edge by up to sqrt(2)
# steps across its length; turns exact; DC resistance within 5 % of the model.
MANHATTAN_TOL_DBU = 0.5
DIAGONAL_TOL_GRIDS = math.sqrt(2)
R_TOL = 0.05

# (spiral metal, underpass metal, the cut between them, the marker that finds a spiral)
ROLES = {
    "sky130": ("met5", "met4", "via4", "met5_res"),
    "sg13g2": ("topmetal2", "topmetal1", "topvia2", "ind"),
}
# Ray directions in degrees. The square's four half-axes are kept clear of its jogs, ends and
# underpass. The inductor2 octagon's crossings sit on its vertical axis, so it is measured on the
# horizontal half-axes and the four diagonals.
RAYS = {"square": (0, 180, 90, 270), "octagon": (0, 180, 45, 225, 135, 315)}
# The SG13_dev inductor2 PCell steps d by 2 (s + w + 10 nm) from one turn to the next (its turn
# loop, `d = d+2*(s+w+grid)` with grid = 0.01 um), so its gaps across the flats are s + 10 nm.
GAP_STEP_UM = {"sky130": 0.0, "sg13g2": 0.01}

# Ray origin moved off the centre, across the ray, so that it meets no vertex exactly (dbu)
NUDGE = 0.37


class InputError(Exception):
    """A GDS or record that cannot be read, or a GDS without a spiral."""


@dataclass
class Ray:
    angle: int
    strips: list   # (from, to) distances along the ray from the centre, dbu
    manhattan: bool

    @property
    def widths(self) -> list:
        return [b - a for a, b in self.strips]

    @property
    def gaps(self) -> list:
        return [self.strips[i + 1][0] - self.strips[i][1] for i in range(len(self.strips) - 1)]

    @property
    def inner(self) -> float:
        return self.strips[0][0] if self.strips else math.nan

    @property
    def name(self) -> str:
        return {0: "+x", 90: "+y", 180: "-x", 270: "-y"}.get(self.angle, f"{self.angle} deg")


@dataclass
class Spiral:
    centre: tuple
    metal: "db.Region"
    under: "db.Region"
    vias: "db.Region"
    rays: list = field(default_factory=list)


def read_gds(path, cell: str | None):
    p = Path(path)
    layout = _db.read_gds(p, InputError)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise InputError(f"GDS {p} has dbu {layout.dbu} um; sibrf draws in 1 nm")
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"GDS {p} has top cells {sorted(c.name for c in tops)}: name one with --cell")
        return layout, tops[0]
    found = layout.cell(cell)
    if found is None:
        raise InputError(f"GDS {p} has no cell {cell}")
    return layout, found


def find(kit_name: str, layout, top) -> list:
    """The spirals in `top`, each with its spiral metal, underpass pieces and via cuts."""
    kit = kits.get(kit_name)
    metal_role, under_role, via_role, marker_role = ROLES[kit_name]
    metal, under, vias, marker = (rings.region(kit, layout, top, r).merged()
                                  for r in (metal_role, under_role, via_role, marker_role))
    spirals = []
    for piece in marker.each():
        mine = metal.interacting(db.Region(piece))
        if mine.is_empty():
            continue
        cuts = vias.interacting(mine)
        joined = under.interacting(cuts)
        box = mine.bbox()
        spirals.append(Spiral(((box.left + box.right) / 2, (box.bottom + box.top) / 2), mine, joined,
                              cuts & joined))
    spirals.sort(key=lambda s: (s.centre[1], s.centre[0]))
    return spirals


def cast(metal: "db.Region", centre: tuple, angle: int) -> list:
    """The strips of `metal` that a ray from `centre` at `angle` degrees crosses, as (enter, leave)
    distances in dbu, nearest first."""
    ux, uy = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    ox, oy = centre[0] - uy * NUDGE, centre[1] + ux * NUDGE
    hits = []
    for poly in metal.each():
        for e in poly.each_edge():
            ex, ey = e.p2.x - e.p1.x, e.p2.y - e.p1.y
            den = ux * ey - uy * ex
            if abs(den) < 1e-12:
                continue
            qx, qy = e.p1.x - ox, e.p1.y - oy
            t = (qx * ey - qy * ex) / den
            u = (qx * uy - qy * ux) / den
            if t > 0 and 0 <= u < 1:
                hits.append(t)
    hits.sort()
    if len(hits) % 2:
        raise InputError(f"ray at {angle} deg crosses an odd number of edges ({len(hits)})")
    return [(hits[i], hits[i + 1]) for i in range(0, len(hits), 2)]


def strip_r(poly: "db.Polygon", sheet: float) -> float:
    """Sheet resistance times squares of a strip of constant width: w and the centre-line length L
    from its area A = L w and perimeter P = 2 (L + w), or P = 2 L for a closed loop (a piece with a
    hole)."""
    a, p = poly.area(), poly.perimeter()
    if poly.holes():
        length = p / 2
        return sheet * length / (a / length)
    half = p / 2
    disc = half * half - 4 * a
    if disc < 0:
        raise InputError(f"metal piece at {poly.bbox()} is no strip (area {a} dbu2, perimeter {p} dbu)")
    w = (half - math.sqrt(disc)) / 2
    return sheet * (a / w) / w


def landings(sp: Spiral) -> list:
    """Cuts per via landing: the cuts inside each overlap of spiral and underpass metal."""
    counts = []
    for overlap in (sp.metal & sp.under).each():
        n = sp.vias.interacting(db.Region(overlap)).count()
        if n:
            counts.append(n)
    return counts


def resistance(kit_name: str, sp: Spiral) -> dict:
    process = spiral_model.kit_process(kit_name)
    metal = sum(strip_r(p, process.sheet) for p in sp.metal.each())
    under = sum(strip_r(p, process.sheet_under) for p in sp.under.each())
    cuts = landings(sp)
    vias = sum(process.r_via / n for n in cuts)
    return {"metal": metal, "under": under, "vias": vias, "landings": cuts, "total": metal + under + vias}


def judge(record: spiral_model.Record, rays: list, pieces: int, r_dc: float, dbu: float = 0.001) -> list:
    """Failures of one spiral against its record: its rays, its number of spiral-metal pieces and
    its DC resistance from the drawing (ohm)."""
    process = spiral_model.kit_process(record.kit)
    grid = process.grid / dbu
    w = record.w / dbu
    s = (record.s + GAP_STEP_UM[record.kit]) / dbu
    d = record.d / dbu
    fails = []

    def off(value, want, manhattan) -> bool:
        if manhattan:
            return abs(value - want) >= MANHATTAN_TOL_DBU
        return abs(value - want) > DIAGONAL_TOL_GRIDS * grid

    for ray in rays:
        tag = f"ray {ray.name}"
        if len(ray.strips) != record.n:
            fails.append(f"{tag}: {len(ray.strips)} strips, the record has {record.n} turns")
            continue
        for i, v in enumerate(ray.widths):
            if off(v, w, ray.manhattan):
                fails.append(f"{tag}: strip {i + 1} is {v * dbu:.4f} um wide, the record's w is {w * dbu:.4f} um")
        for i, v in enumerate(ray.gaps):
            if off(v, s, ray.manhattan):
                fails.append(f"{tag}: gap {i + 1} is {v * dbu:.4f} um, the record gives {s * dbu:.4f} um")
    by_angle = {r.angle: r for r in rays if len(r.strips) == record.n}
    measured = 0
    for a in sorted(by_angle):
        b = a + 180
        if b in by_angle:
            measured += 1
            size = by_angle[a].inner + by_angle[b].inner
            if off(size, d, by_angle[a].manhattan):
                fails.append(f"rays {by_angle[a].name} and {by_angle[b].name}: inner size {size * dbu:.4f} um, "
                             f"the record's d is {d * dbu:.4f} um")
    if not measured:
        fails.append("no pair of opposite rays crosses all the turns: inner size not measured")
    if record.shape == "octagon" and pieces != record.n:
        # the kit's LVS deck reads nr_r from the TopMetal2 pieces (design review R2)
        fails.append(f"{pieces} pieces of {record.metal}, the record has {record.n} turns")
    want = spiral_model.model(record.kit, record)["r_dc"]
    error = r_dc / want - 1
    if not abs(error) <= R_TOL:
        fails.append(f"DC resistance {r_dc:.3f} ohm from the drawing, {error * 100:+.1f} % from "
                     f"the model's {want:.3f} ohm (limit {R_TOL * 100:.0f} %)")
    return fails


def run(gds, record_path, cell: str | None = None) -> tuple[int, list]:
    try:
        record = spiral_model.read_record(record_path)
    except spiral_model.SpiralError as e:
        raise InputError(f"record: {e}") from None
    if record.kit not in ROLES:
        raise InputError(f"record {record_path}: no spiral check for kit {record.kit}")
    layout, top = read_gds(gds, cell)
    try:
        spirals = find(record.kit, layout, top)
    except KitError as e:
        raise InputError(f"kit {record.kit}: {e}") from None
    if not spirals:
        raise InputError(f"GDS {gds}, cell {top.name}: no {ROLES[record.kit][0]} on a "
                         f"{ROLES[record.kit][3]} marker, no spiral to check")
    lines, code = [], 0
    for k, sp in enumerate(spirals, 1):
        sp.rays = [Ray(a, cast(sp.metal, sp.centre, a), a % 90 == 0) for a in RAYS[record.shape]]
        r = resistance(record.kit, sp)
        r["model"] = spiral_model.model(record.kit, record)["r_dc"]
        r["error"] = r["total"] / r["model"] - 1
        fails = judge(record, sp.rays, sp.metal.count(), r["total"], layout.dbu)
        flats = [ray for ray in sp.rays if ray.manhattan and ray.strips]
        w_seen = [v for ray in flats for v in ray.widths]
        s_seen = [v for ray in flats for v in ray.gaps]
        um = layout.dbu
        seen = (f"turns {'/'.join(str(len(ray.strips)) for ray in sp.rays)} (n {record.n}); "
                f"w {_span(w_seen, um)} um (record {record.w:g}); "
                f"s {_span(s_seen, um)} um across the flats (record {record.s:g}{_step(record.kit)}); "
                f"R_dc {r['total']:.3f} ohm = metal {r['metal']:.3f} + underpass {r['under']:.3f} + "
                f"{len(r['landings'])} via landings {r['vias']:.3f} (model {r['model']:.3f}, {r['error'] * 100:+.1f} %)")
        where = f"spiral {k} of {len(spirals)} at ({sp.centre[0] * um:.3f}, {sp.centre[1] * um:.3f}) um"
        if fails:
            code = 1
            lines.append(f"{where}: FAIL; {seen}")
            lines += [f"  {f}" for f in fails]
        else:
            lines.append(f"{where}: pass; {seen}")
    return code, lines


def _step(kit: str) -> str:
    step = GAP_STEP_UM[kit]
    return f" + the PCell's {step * 1000:g} nm step" if step else ""


def _span(values, um) -> str:
    if not values:
        return "none"
    lo, hi = min(values) * um, max(values) * um
    return f"{lo:.4f}" if abs(hi - lo) < 1e-9 else f"{lo:.4f}..{hi:.4f}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sibrf.checks.spiral",
                                 description="Check each spiral of a GDS against its model record.")
    ap.add_argument("gds")
    ap.add_argument("--model", required=True, help="the spiral's record (TOML)")
    ap.add_argument("--cell", help="the cell to read (default: the GDS's one top cell)")
    a = ap.parse_args(argv)
    try:
        code, lines = run(a.gds, a.model, a.cell)
    except InputError as e:
        print(f"spiral: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
