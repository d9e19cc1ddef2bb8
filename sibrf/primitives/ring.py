from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .._db import db

WIDTH = 410  # tap strip of a ring, nm
DEVICES = ("mos", "res")


@dataclass
class Group:
    """Devices that must sit in rings: their extent in the top cell (nm), what they are ('mos':
    gates, 'res': resistor bodies), how many lie in that extent, and the rings as (kind, net)
    from inside out."""
    name: str
    box: "db.Box"
    devices: str
    count: int
    rings: list


def draw(kit, cell, kind: str, inner: "db.Box", width: int = WIDTH):
    """Draw a closed ring of `kind` ('ptap' or 'ntap') whose tap diffusion surrounds `inner` at
    distance 0 (the caller leaves the spacing it needs inside `inner`), strips `width` nm wide.
    Returns the four strips' met1 boxes (bottom, top, left, right) in cell coordinates."""
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    for v in (x0, y0, x1, y1, width):
        kit.on_grid(v, "ring coordinate")
    horiz = kit.tap(kind, (x1 - x0) + 2 * width, width)
    vert = kit.tap(kind, width, y1 - y0)
    placed = [
        (horiz, db.Trans(x0 - width, y0 - width)),
        (horiz, db.Trans(x0 - width, y1)),
        (vert, db.Trans(x0 - width, y0)),
        (vert, db.Trans(x1, y0)),
    ]
    m1 = []
    for dev, t in placed:
        cell.insert(db.CellInstArray(dev.cell.cell_index(), t))
        m1.append(dev.boxes("tap", "met1")[0].transformed(t))
    # the strips' own metals stop short of their ends: join each side strip's metals to the bottom
    # and top strips' over its whole height
    metals = [(_shapes(kit, horiz.cell, m)[0], _shapes(kit, vert.cell, m)[0], m) for m in kit.TAP_METALS]
    for side in (placed[2][1], placed[3][1]):
        for hb, vb, role in metals:
            lo = hb.transformed(placed[0][1])
            hi = hb.transformed(placed[1][1])
            v = vb.transformed(side)
            kit.box(cell, role, v.left, lo.bottom, v.right, hi.top)
    return m1


def well_reach(kit, width: int = WIDTH) -> int:
    """How far the n-well of an ntap ring reaches outside its tap: the kit's enclosure, or more
    where the well would otherwise be narrower than the kit's least."""
    enc = kit.rule("nwell_tap_enc")
    reach = max(enc, kit.rule("nwell_w") - width - enc)
    return -(-reach // kit.GRID) * kit.GRID


def gap(kit, inner_kind: str, outer_kind: str, width: int = WIDTH) -> int:
    """Space between the tap diffusions of two nested rings: the tap spacing, and between a ptap
    and an ntap ring also the ptap's spacing to the n-well and the implant terms of kit.RING_GAP."""
    r = kit.rule
    space = r("diff_s")
    if inner_kind != outer_kind:
        well = r("nwell_tap_enc") if outer_kind == "ntap" else well_reach(kit, width)
        space = max(space, r("ptap_nwell_s") + well, *(sum(r(n) for n in terms) for terms in kit.RING_GAP))
    return -(-space // kit.GRID) * kit.GRID


def nest(kit, cell, inner: "db.Box", kinds, width: int = WIDTH) -> list:
    """Draw closed rings of `kinds` from inside out: the first around `inner` at distance 0, each
    next one the kit's spacing outside the last. An ntap ring gets an n-well band as wide as the
    kit asks, grown outwards. Returns each ring's met1 strips (bottom, top, left, right)."""
    out = []
    box = inner
    for i, kind in enumerate(kinds):
        if i:
            box = box.enlarged(width + gap(kit, kinds[i - 1], kind, width))
        out.append(draw(kit, cell, kind, box, width))
        if kind == "ntap":
            enc = kit.rule("nwell_tap_enc")
            _frame(kit, cell, "nwell", box.enlarged(-enc), box.enlarged(width + well_reach(kit, width)))
    return out


def manifest_path(gds) -> Path:
    """The ring manifest beside a GDS: build/gds/CELL.gds -> build/gds/CELL.rings.toml."""
    p = Path(gds)
    return p.with_name(p.stem + ".rings.toml")


def write_manifest(path, kit_name: str, cell_name: str, groups: list, dbu: float = 0.001) -> Path:
    """Write the ring manifest of a cell from its generator's groups; ValueError on a group that
    the ring check could not read."""
    if not groups:
        raise ValueError(f"ring manifest of {cell_name}: no group")
    lines = [f"kit = {json.dumps(kit_name)}", f"cell = {json.dumps(cell_name)}"]
    for g in groups:
        if g.devices not in DEVICES:
            raise ValueError(f"ring manifest of {cell_name}: group {g.name} has devices {g.devices!r}, "
                             f"not one of {DEVICES}")
        if g.count < 1 or not g.rings:
            raise ValueError(f"ring manifest of {cell_name}: group {g.name} needs a count and a ring")
        box = ", ".join(f"{v * dbu:.3f}" for v in (g.box.left, g.box.bottom, g.box.right, g.box.top))
        rings = ", ".join(f"{{kind = {json.dumps(k)}, net = {json.dumps(n)}}}" for k, n in g.rings)
        lines += ["", "[[group]]", f"name = {json.dumps(g.name)}", f"box_um = [{box}]",
                  f"devices = {json.dumps(g.devices)}", f"count = {g.count}", f"rings = [{rings}]"]
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(lines) + "\n")
    return p


def _frame(kit, cell, role, inside: "db.Box", outside: "db.Box") -> None:
    kit.box(cell, role, outside.left, outside.bottom, outside.right, inside.bottom)
    kit.box(cell, role, outside.left, inside.top, outside.right, outside.top)
    kit.box(cell, role, outside.left, inside.bottom, inside.left, inside.top)
    kit.box(cell, role, inside.right, inside.bottom, outside.right, inside.top)


def _shapes(kit, cell, role):
    return [s.box for s in cell.shapes(kit.layer(role)).each() if s.is_box()]
