from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import _db
from .._db import db
from .. import kits
from ..kits.base import KitError

# Farthest a point of a ring may lie from a contact on it (octagonal sizing of the contacts). The
# kits' tap strips put a contact every 0.34 um, so a few missing contacts pass, while a stretch of
# about 2 um without one, where the ring no longer holds its diffusion to the net, fails.
MAX_GAP_UM = 1.0

TOP_KEYS = {"kit": str, "cell": str, "group": list}
GROUP_KEYS = {"name": str, "box_um": list, "devices": str, "count": int, "rings": list}
DEVICES = ("mos", "res")


class InputError(Exception):
    """A GDS or manifest that cannot be read or does not say what the check needs."""


@dataclass
class Ring:
    kind: str
    polygon: "db.Polygon"
    hull_area: int


def read_manifest(path) -> dict:
    p = Path(path)
    if not p.is_file():
        raise InputError(f"manifest {p} is missing")
    try:
        data = tomllib.loads(p.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise InputError(f"manifest {p} is not TOML: {e}") from e
    _keys(data, TOP_KEYS, f"manifest {p}")
    if not data["group"]:
        raise InputError(f"manifest {p} lists no group")
    for i, g in enumerate(data["group"]):
        where = f"manifest {p}, group {i + 1}"
        if not isinstance(g, dict):
            raise InputError(f"{where} is no table")
        _keys(g, GROUP_KEYS, where)
        box = g["box_um"]
        if (len(box) != 4 or any(not isinstance(v, (int, float)) or isinstance(v, bool) for v in box)
                or not (box[0] < box[2] and box[1] < box[3])):
            raise InputError(f"{where}: box_um = {box!r} is no [x0, y0, x1, y1] with x0 < x1, y0 < y1")
        if g["devices"] not in DEVICES:
            raise InputError(f"{where}: devices = {g['devices']!r}, not one of {DEVICES}")
        if g["count"] < 1:
            raise InputError(f"{where}: count = {g['count']} is under 1")
        if not g["rings"] or any(not isinstance(r, dict) or set(r) != {"kind", "net"}
                                 or not all(isinstance(v, str) and v for v in r.values()) for r in g["rings"]):
            raise InputError(f"{where}: rings = {g['rings']!r} is no list of {{kind, net}}")
    return data


def _keys(table: dict, need: dict, where: str) -> None:
    extra = sorted(set(table) - set(need))
    if extra:
        raise InputError(f"{where}: unknown keys {extra}")
    for k, t in need.items():
        if k not in table:
            raise InputError(f"{where}: {k} is missing")
        if not isinstance(table[k], t) or isinstance(table[k], bool):
            raise InputError(f"{where}: {k} = {table[k]!r} is no {t.__name__}")


def read_gds(path, cell: str):
    p = Path(path)
    layout = _db.read_gds(p, InputError)
    tops = {c.name: c for c in layout.top_cells()}
    if cell not in tops:
        raise InputError(f"GDS {p}: top cell {sorted(tops)}, the manifest names {cell}")
    return layout, tops[cell]


def region(kit, layout, top, role: str) -> "db.Region":
    """Every shape of a role under `top`, flattened."""
    if role not in kit.LAYERS:
        raise KitError(f"kit {kit.NAME} has no layer role {role!r}")
    li = layout.find_layer(*kit.LAYERS[role])
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def tap_region(kit, layout, top, kind: str) -> "db.Region":
    plus, minus = kit.RING_TAPS[kind]
    r = region(kit, layout, top, plus[0])
    for role in plus[1:]:
        r &= region(kit, layout, top, role)
    for role in minus:
        r -= region(kit, layout, top, role)
    return r.merged()


def hull(polygon: "db.Polygon") -> "db.Polygon":
    return db.Polygon(list(polygon.each_point_hull()))


def inside_out(rings: list) -> list:
    return sorted(rings, key=lambda r: r.hull_area)


def rings_around(taps: dict, box: "db.Box") -> list:
    """The closed rings around `box`, inside out: polygons of a tap kind whose hull holds the box
    while the polygon itself does not touch it. `taps` maps each kind to its merged region."""
    found = []
    inner = db.Region(box)
    for kind, reg in taps.items():
        for poly in reg.each():
            if poly.holes() == 0:
                continue
            h = hull(poly)
            if (db.Region(h) & inner).area() != box.area():
                continue
            if not db.Region(poly).interacting(inner).is_empty():
                continue
            found.append(Ring(kind, poly, h.area()))
    return inside_out(found)


def count_devices(kit, layout, top, box: "db.Box", devices: str) -> int:
    """Gates (poly over diffusion) or resistor bodies (poly under the resistor marker) wholly in box."""
    body = region(kit, layout, top, "poly") & region(kit, layout, top, "diff" if devices == "mos" else "res_marker")
    return body.merged().inside(db.Region(box)).count()


def uncontacted(ring: "db.Region", contacts: "db.Region", max_gap: int) -> "db.Region":
    """The parts of `ring` farther than max_gap (dbu) from every contact."""
    return (ring - contacts.sized(max_gap)).merged()


class Nets:
    """The nets of the contacts and metals of the top cell, named by the labels of the top cell only."""

    def __init__(self, kit, layout, top):
        cut, metal = kit.RING_CONTACT
        work = db.Layout()
        work.dbu = layout.dbu
        wtop = work.create_cell(top.name)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(work, wtop, []))

        def layer(role):
            li = work.layer(*kit.LAYERS[role])
            wtop.shapes(li).insert(region(kit, layout, top, role))
            return l2n.make_layer(li, role)

        self.contact = layer(cut)
        conducting = {cut: self.contact}
        for role in kit.STACK:
            conducting[role] = layer(role)
        for spec in kit.CUTS.values():
            conducting[spec[0]] = layer(spec[0])
        for r in conducting.values():
            l2n.connect(r)
        l2n.connect(self.contact, conducting[metal])
        for (lo, hi), spec in kit.CUTS.items():
            cut = conducting[spec[0]]
            below = cut
            # a cut on a capacitor's top plate does not touch the metal under the plate
            if spec[0] in kit.PLATE_CUTS:
                li = work.layer()
                wtop.shapes(li).insert(region(kit, layout, top, spec[0])
                                       - region(kit, layout, top, kit.PLATE_CUTS[spec[0]]))
                below = l2n.make_layer(li, spec[0] + ".landed")
                l2n.connect(below)
                l2n.connect(below, cut)
            l2n.connect(conducting[lo], below)
            l2n.connect(cut, conducting[hi])
        for role in kit.STACK:
            label = role + ".label"
            if label not in kit.LAYERS:
                continue
            li = work.layer(*kit.LAYERS[label])
            src = layout.find_layer(*kit.LAYERS[label])
            if src is not None:
                for s in top.shapes(src).each():
                    if s.is_text():
                        wtop.shapes(li).insert(s.text)
            l2n.connect(conducting[role], l2n.make_text_layer(li, label))
        l2n.extract_netlist()
        self.l2n = l2n

    def of(self, contacts: "db.Region") -> dict:
        """Net id -> net name ('' when unlabelled) of every contact in `contacts`."""
        out = {}
        for poly in contacts.each():
            net = self.l2n.probe_net(self.contact, poly.bbox().center())
            if net is None:
                out[("none", poly.bbox().center().to_s())] = ""
            else:
                out[net.cluster_id] = net.name or ""
        return out


def check_group(g: dict, kit, layout, top, taps: dict, contacts: "db.Region", nets: Nets) -> list:
    """The failures of one group, as strings; empty when it is ringed as the manifest says."""
    dbu = layout.dbu
    box = db.Box(*(round(v / dbu) for v in g["box_um"]))
    n = count_devices(kit, layout, top, box, g["devices"])
    what = "gates" if g["devices"] == "mos" else "resistor bodies"
    if n != g["count"]:
        return [f"{n} {what} in box_um, the manifest says {g['count']}: the group is not found"]
    found = rings_around(taps, box)
    bad = []
    total = len(g["rings"])
    for i, want in enumerate(g["rings"]):
        name = f"ring {i + 1} of {total} ({want['kind']} on {want['net']})"
        if i >= len(found):
            seen = ", ".join(r.kind for r in found) or "none"
            bad.append(f"{name}: no closed ring found (inside out: {seen})")
            continue
        ring = found[i]
        if ring.kind != want["kind"]:
            bad.append(f"{name}: the ring found there is {ring.kind}")
            continue
        rr = db.Region(ring.polygon)
        on = contacts.overlapping(rr)
        gaps = uncontacted(rr, on, round(MAX_GAP_UM / dbu))
        if not gaps.is_empty():
            b = gaps.bbox()
            bad.append(f"{name}: no contact within {MAX_GAP_UM:g} um at "
                       f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f})..({b.right * dbu:.3f}, {b.top * dbu:.3f}) um")
            continue
        named = nets.of(on)
        if len(named) > 1:
            labels = sorted({v or "unlabelled" for v in named.values()})
            bad.append(f"{name}: its contacts lie on {len(named)} nets ({', '.join(labels)}): the strap is broken")
        else:
            net = next(iter(named.values()))
            if not net:
                bad.append(f"{name}: on an unlabelled net, manifest says {want['net']}")
            elif net != want["net"]:
                bad.append(f"{name}: on net {net}, manifest says {want['net']}")
    return bad


def run(gds, manifest) -> tuple[int, list]:
    """Check every group of `manifest` in `gds`: (exit code, lines to print). InputError or
    KitError on what cannot be read."""
    m = read_manifest(manifest)
    kit = kits.get(m["kit"])
    for i, g in enumerate(m["group"]):
        for r in g["rings"]:
            if r["kind"] not in kit.RING_TAPS:
                raise InputError(f"manifest {manifest}, group {i + 1}: ring kind {r['kind']!r} is none of "
                                 f"kit {kit.NAME}'s {sorted(kit.RING_TAPS)}")
    layout, top = read_gds(gds, m["cell"])
    taps = {kind: tap_region(kit, layout, top, kind) for kind in kit.RING_TAPS}
    contacts = region(kit, layout, top, kit.RING_CONTACT[0]).merged()
    nets = Nets(kit, layout, top)
    lines, failed = [], 0
    for g in m["group"]:
        bad = check_group(g, kit, layout, top, taps, contacts, nets)
        if bad:
            failed += 1
            lines.append(f"{m['cell']} group {g['name']}: FAIL {'; '.join(bad)}")
        else:
            rings = ", ".join(f"{r['kind']} ring on {r['net']}" for r in g["rings"])
            what = "gates" if g["devices"] == "mos" else "resistor bodies"
            lines.append(f"{m['cell']} group {g['name']}: ok, {g['count']} {what} inside {rings}")
    n = len(m["group"])
    lines.append(f"rings: {n} group{'' if n == 1 else 's'} checked, {failed} failed")
    return (1 if failed else 0), lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sibrf.checks.rings",
                                 description="Check that every group of a ring manifest sits in its rings.")
    ap.add_argument("gds")
    ap.add_argument("--manifest", required=True)
    a = ap.parse_args(argv)
    try:
        code, lines = run(a.gds, a.manifest)
    except (InputError, KitError) as e:
        print(f"rings: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
