"""Unit resistors of one kind, w and l in a row, strapped in series or parallel, inside a p+ ring."""

from __future__ import annotations

import sys
from dataclasses import dataclass

from .._db import db
from .. import kits, place
from . import array, ring

CONNECT = ("series", "parallel")

# routing dimensions, nm
TRACK_W = 500
TRACK_S = 300
HEAD_TO_TRACK = 400   # outer end of a head to the first track
TRACK_TO_RING = 400
RING_W = 410


def pattern_for(counts: dict) -> str:
    """One row with a dummy at each end: one letter's units alone, or two letters interdigitated
    about the centre so that both share one centroid."""
    letters = sorted(counts)
    if len(letters) == 1:
        return place.with_dummies(letters[0] * counts[letters[0]])
    if len(letters) == 2:
        a, b = letters
        return place.with_dummies(place.interdigitate(counts[a], counts[b], a, b))
    raise place.PatternError(f"resistor array: {len(letters)} letters; a row centres one or two")


def check_pattern(pattern: str, counts: dict) -> None:
    place.check_units("resistor array", pattern, counts, "one row", (1,))


def head_nets(pattern: str, letters: dict) -> list[tuple[str, str]]:
    """(lower head, upper head) net of every slot. `letters` maps each letter to (connect, end1,
    end2); a series chain's inner joins are named LETTER_j1, LETTER_j2, ..."""
    row = place.parse(pattern)[0]
    out: list = [("VSS", "VSS")] * len(row)
    for ch, (connect, e1, e2) in letters.items():
        if connect not in CONNECT:
            raise ValueError(f"resistor {ch}: connect = {connect!r}, not one of {CONNECT}")
        slots = [i for i, c in enumerate(row) if c == ch]
        if not slots:
            raise place.PatternError(f"pattern {pattern!r} has no unit {ch!r}")
        if connect == "parallel":
            for i in slots:
                out[i] = (e1, e2)
            continue
        # series: join j (between units j - 1 and j) lies above for odd j, below for even j
        ends = [e1] + [f"{ch}_j{j}" for j in range(1, len(slots))] + [e2]
        for j, i in enumerate(slots):
            prev, nxt = ends[j], ends[j + 1]
            out[i] = (nxt, prev) if j % 2 else (prev, nxt)
    for ch in place.counts(pattern):
        if ch not in letters:
            raise place.PatternError(f"pattern {pattern!r}: unit {ch!r} has no connection")
    return out


def pack(spans: dict, space: int) -> dict:
    """Track level of each net on one side, 0 nearest the row: each net, taken from the left, on
    the nearest level where its span [x0, x1] keeps `space` from every span already there."""
    levels: list = []
    out = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[1][1], kv[0])):
        for k, taken in enumerate(levels):
            if all(x1 + space <= a or b + space <= x0 for a, b in taken):
                break
        else:
            k = len(levels)
            levels.append([])
        levels[k].append((x0, x1))
        out[net] = k
    return out


@dataclass
class Route:
    """Where the generator puts the units, heads and tracks: the device, its pitch, each slot's
    (lower, upper) head net, each side's track span and level per net, and the x of each met3 strap."""
    dev: object
    pitch: int
    row: str
    nets: list
    span: dict
    level: dict
    strap: dict

    def head(self, side: str) -> "db.Box":
        return self.dev.boxes("a" if side == "lower" else "b", "met1")[0]

    def track_y(self, side: str, net: str) -> tuple[int, int]:
        k = self.level[side][net]
        if side == "lower":
            y1 = self.head("lower").bottom - HEAD_TO_TRACK - k * (TRACK_W + TRACK_S)
            return y1 - TRACK_W, y1
        y0 = self.head("upper").top + HEAD_TO_TRACK + k * (TRACK_W + TRACK_S)
        return y0, y0 + TRACK_W

    def depth(self, side: str) -> int:
        return max(self.level[side].values(), default=-1) + 1


def route(kit, kind: str, w: int, l: int, pattern: str, letters: dict, ports: list) -> Route:
    """The array's plan, before anything but the unit is drawn."""
    row = place.parse(pattern)
    if len(row) != 1:
        raise place.PatternError(f"resistor array pattern {pattern!r}: an array is drawn in one row")
    row = row[0]
    dev = kit.resistor(kind, w, l)
    pitch = dev.params["pitch"]
    nets = head_nets(pattern, letters)
    heads = {"lower": dev.boxes("a", "met1")[0], "upper": dev.boxes("b", "met1")[0]}
    # each net's track: from its leftmost head to its rightmost, and to the strap of a net on both sides
    span: dict = {"lower": {}, "upper": {}}
    for i, ch in enumerate(row):
        if ch == place.DUMMY:
            continue
        for side, net in (("lower", nets[i][0]), ("upper", nets[i][1])):
            x0, x1 = i * pitch + heads[side].left, i * pitch + heads[side].right
            s0 = span[side].setdefault(net, [x0, x1])
            s0[0], s0[1] = min(s0[0], x0), max(s0[1], x1)
    strap = {}
    for net in sorted(set(span["lower"]) & set(span["upper"])):
        x0 = min(span["lower"][net][0], span["upper"][net][0])
        strap[net] = x0
        for side in span:
            s0 = span[side][net]
            s0[0], s0[1] = min(s0[0], x0), max(s0[1], x0 + TRACK_W)
    for p in ports:
        if p != "VSS" and p not in span["lower"] and p not in span["upper"]:
            raise ValueError(f"port {p} is no end of a resistor of the array")
    level = {side: pack(span[side], TRACK_S) for side in span}
    return Route(dev, pitch, row, nets, span, level, strap)


def make(kit, kind: str, w: int, l: int, pattern: str, letters: dict, ports: list,
         name: str = "res", group: str = "resistors", groups: list | None = None) -> "db.Cell":
    """Draw the array into kit.layout and return its top cell. Each letter of the pattern is one
    resistor of its units: 'parallel' joins every lower head to its first end and every upper head
    to its second; 'series' chains them from left to right, joined above and below in turn. Heads
    meet their nets on met2 tracks below and above the row; a net on both sides gets a met3 strap
    between its tracks. Dummies tie both heads into the ring (VSS), which is also the bodies'
    substrate. When `groups` is a list, the array's ring group (named `group`) is appended to it."""
    rt = route(kit, kind, w, l, pattern, letters, ports)
    dev, pitch, row, nets, span, strap = rt.dev, rt.pitch, rt.row, rt.nets, rt.span, rt.strap
    a, b = rt.head("lower"), rt.head("upper")
    track_y = rt.track_y
    n = len(row)
    bb = dev.params["bbox"]

    # RING
    top = kit.new_cell(name)
    keep = dev.params["keep"]
    deep = {side: rt.depth(side) for side in span}
    lo_y = a.bottom - HEAD_TO_TRACK - deep["lower"] * (TRACK_W + TRACK_S) + TRACK_S - TRACK_TO_RING
    hi_y = b.top + HEAD_TO_TRACK + deep["upper"] * (TRACK_W + TRACK_S) - TRACK_S + TRACK_TO_RING
    if not deep["lower"]:
        lo_y = a.bottom - TRACK_TO_RING
    if not deep["upper"]:
        hi_y = b.top + TRACK_TO_RING
    g = kit.GRID
    inner = db.Box((bb.left - keep) // g * g, min(lo_y, bb.bottom - keep) // g * g,
                   -(-((n - 1) * pitch + bb.right + keep) // g) * g, -(-max(hi_y, bb.top + keep) // g) * g)
    m1 = ring.draw(kit, top, "ptap", inner, RING_W)

    # UNITS AND STUBS
    for i, ch in enumerate(row):
        x = i * pitch
        top.insert(db.CellInstArray(dev.cell.cell_index(), db.Trans(x, 0)))
        ha, hb = a.moved(x, 0), b.moved(x, 0)
        if ch == place.DUMMY:
            kit.box(top, "met1", ha.left, m1[0].center().y, ha.right, ha.top)
            kit.box(top, "met1", hb.left, hb.bottom, hb.right, m1[1].center().y)
            continue
        for side, head, net in (("lower", ha, nets[i][0]), ("upper", hb, nets[i][1])):
            y0, y1 = track_y(side, net)
            if side == "lower":
                kit.box(top, "met1", head.left, y0, head.right, head.top)
            else:
                kit.box(top, "met1", head.left, head.bottom, head.right, y1)
            via = kit.via_stack("met1", "met2", head.width(), TRACK_W)
            top.insert(db.CellInstArray(via.cell.cell_index(), db.Trans(head.left, y0)))

    # TRACKS AND STRAPS
    pins = {"VSS": ("met1", m1[0])}
    for side in span:
        for net, (x0, x1) in span[side].items():
            y0, y1 = track_y(side, net)
            pins.setdefault(net, ("met2", kit.box(top, "met2", x0, y0, x1, y1)))
    for net, x0 in strap.items():
        v2 = kit.via_stack("met2", "met3", TRACK_W, TRACK_W)
        ylo, yhi = track_y("lower", net), track_y("upper", net)
        kit.box(top, "met3", x0, ylo[0], x0 + TRACK_W, yhi[1])
        for y0 in (ylo[0], yhi[0]):
            top.insert(db.CellInstArray(v2.cell.cell_index(), db.Trans(x0, y0)))
    if groups is not None:
        extent = db.Box()
        for i in range(n):
            extent += bb.moved(i * pitch, 0)
        groups.append(ring.Group(group, extent, "res", n, [("ptap", "VSS")]))
    for p in ports:
        role, box = pins[p]
        kit.label(top, role, p, box)
    return top


def netlist(kit_name: str, kind: str, w: int, l: int, pattern: str, letters: dict, ports: list,
            name: str = "res") -> str:
    """The SPICE that the layout must match, one instance per unit (dummies left out)."""
    kit = kits.get(kit_name)
    row = place.parse(pattern)[0]
    nets = head_nets(pattern, letters)
    lines = [f".subckt {name} {' '.join(ports)}"]
    k = {}
    for i, ch in enumerate(row):
        if ch == place.DUMMY:
            continue
        k[ch] = k.get(ch, 0) + 1
        lines.append(kit.spice_res(f"R{ch}{k[ch]}", nets[i][0], nets[i][1], "VSS", kind, w, l))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def load_params(path) -> dict:
    p = array.read_params(path, "resistor array", {"kit": str, "cell": str, "kind": str, "w_nm": int,
                                                   "l_nm": int, "pattern": str, "ports": list,
                                                   "letters": dict})
    letters = {}
    for ch, spec in p["letters"].items():
        if not isinstance(spec, dict) or set(spec) != {"connect", "ends"} or not isinstance(spec["ends"], list) \
                or len(spec["ends"]) != 2 or not all(isinstance(e, str) for e in spec["ends"]):
            raise ValueError(f"resistor array parameter file {path}: letters.{ch} must be "
                             "{connect = 'series' or 'parallel', ends = [END1, END2]}")
        letters[ch] = (spec["connect"], *spec["ends"])
    p["letters"] = letters
    check_pattern(p["pattern"], {ch: place.counts(p["pattern"]).get(ch, 0) for ch in letters})
    return p


def build(params_path, out_gds):
    return array.build(params_path, out_gds, load_params,
                       lambda kit, p, groups: make(kit, p["kind"], p["w_nm"], p["l_nm"], p["pattern"],
                                                   p["letters"], p["ports"], name=p["cell"], groups=groups))


def main(argv=None):
    return array.main(argv, "resistor array", build)


if __name__ == "__main__":
    sys.exit(main())
