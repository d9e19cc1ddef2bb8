"""A closed tap ring around a box: four tap strips of the kit, joined at the corners in their metals.

This is the ring that the quad's test instance sits in. The ring primitive of the plan (second
ring, n-well rings, its own test instance and the ring check) is not built yet: signoff/pending
rows sibrf:primitive:ring-sky130 and sibrf:ring_check.
"""

from __future__ import annotations

from .._db import db


def draw(kit, cell, kind: str, inner: "db.Box", width: int = 410):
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


def _shapes(kit, cell, role):
    return [s.box for s in cell.shapes(kit.layer(role)).each() if s.is_box()]
