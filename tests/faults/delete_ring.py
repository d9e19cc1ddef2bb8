# Deliberate test bug: the build step of the ring fault. It deletes the outermost ring of one tap kind
# from a built GDS in place (every shape that overlaps its tap within MARGIN, and the labels on them)
# and leaves the ring manifest beside it, which the ring check must then fail on.

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sibrf import kits  # noqa: E402
from sibrf._db import db  # noqa: E402
from sibrf.checks.rings import hull, tap_region  # noqa: E402
from sibrf.primitives.ring import manifest_path  # noqa: E402

MARGIN = 1000  # nm; reaches the ring's implants and well, not the devices inside it


def delete_ring(gds, kind: str) -> int:
    """Delete the ring and return the number of shapes and labels taken away."""
    man = tomllib.loads(manifest_path(gds).read_text())
    kit = kits.get(man["kit"])
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(man["cell"])
    top.flatten(True)

    rings = [p for p in tap_region(kit, layout, top, kind).each() if p.holes() > 0]
    if not rings:
        raise SystemExit(f"delete_ring: {gds} has no closed {kind} ring")
    ring = db.Region(max(rings, key=lambda p: hull(p).area()))
    reach = ring.sized(MARGIN)

    gone = db.Region()
    deleted = 0
    for li in layout.layer_indexes():
        doomed = []
        for s in top.shapes(li).each():
            if s.is_text():
                continue
            r = db.Region(s.polygon)
            if not r.overlapping(ring).is_empty() and not r.inside(reach).is_empty():
                doomed.append(s)
                gone += r
        for s in doomed:
            top.shapes(li).erase(s)
        deleted += len(doomed)
    for li in layout.layer_indexes():
        labels = [s for s in top.shapes(li).each() if s.is_text() and _on(gone, s.text.trans.disp)]
        for s in labels:
            top.shapes(li).erase(s)
        deleted += len(labels)
    layout.write(str(gds))
    return deleted


def _on(region, point) -> bool:
    return not region.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Delete one guard ring from a built GDS (a planted fault).")
    ap.add_argument("gds")
    ap.add_argument("--kind", required=True, choices=("ptap", "ntap"))
    a = ap.parse_args(argv)
    n = delete_ring(a.gds, a.kind)
    print(f"delete_ring: took {n} shapes and labels of the outer {a.kind} ring from {a.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
