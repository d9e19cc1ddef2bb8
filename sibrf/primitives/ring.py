"""A closed tap ring around a box: four tap strips of the kit, joined at the corners in li and met1.

This is the ring that the quad's test instance sits in. The ring primitive of the plan (second
ring, n-well rings, its own test instance and the ring check) is not built yet: signoff/pending
rows sibrf:primitive:ring-sky130 and sibrf:ring_check.
"""

from __future__ import annotations

from .._db import db


def draw(kit, cell, kind: str, inner: "db.Box", width: int = 410, net: str | None = None):
    """Draw a closed ring of `kind` ('ptap' or 'ntap') whose tap diffusion surrounds `inner` at
    distance 0 (the caller leaves the spacing it needs inside `inner`), strips `width` nm wide.
    Returns the four strips' met1 boxes (bottom, top, left, right) in cell coordinates."""
    g = kit.GRID
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    for v in (x0, y0, x1, y1, width):
        kit.on_grid(v, "ring coordinate")
    outer_w = (x1 - x0) + 2 * width
    side_h = y1 - y0
    horiz = kit.tap(kind, outer_w, width)
    vert = kit.tap(kind, width, side_h)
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
    # join the strips' li and met1 at the corners (the strips' own li and met1 stop short of them)
    li_h = [b for b in _shapes(kit, horiz.cell, "li")][0]
    li_v = [b for b in _shapes(kit, vert.cell, "li")][0]
    for (th, tv) in ((placed[0][1], placed[2][1]), (placed[1][1], placed[2][1]),
                     (placed[0][1], placed[3][1]), (placed[1][1], placed[3][1])):
        for hb, vb, role in ((li_h, li_v, "li"), (horiz.boxes("tap", "met1")[0], vert.boxes("tap", "met1")[0], "met1")):
            h = hb.transformed(th)
            v = vb.transformed(tv)
            kit.box(cell, role, v.left, min(h.bottom, v.bottom), v.right, max(h.top, v.top))
    del g
    return m1


def _shapes(kit, cell, role):
    return [s.box for s in cell.shapes(kit.layer(role)).each() if s.is_box()]
