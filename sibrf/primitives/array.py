"""Unit transistors in one or two rows, routed to buses, inside a p+ ring.

The quad, the pair and the mirror are all drawn here: each names its devices by pattern letters,
gives every letter its drain, gate and source nets, and says in which order the buses lie.
"""

from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

from .._db import db
from .. import kits, place
from ..kits.base import KitError
from . import ring

# routing dimensions, nm
BUS_W = 500
BUS_S = 300
ROW_TO_BUS = 400      # lowest point of the diffusion to the first S/D bus
GATE_TO_BUS = 400     # highest gate strip to the first gate bus
STUB_W = 260
STUB_OFF = 300        # gate stubs of the lower row sit left of the gate strip's centre, the upper's
                      # right, as far as the strip allows (a narrow strip of few fingers: less)
STRAP_W = 500
STRAP_S = 300
ARRAY_TO_STRAP = 600
STRAP_TO_RING = 400
BUS_TO_RING = 400
RING_W = 410
RINGS = (("ptap", "VSS"),)
JOIN_PAD = 320        # met1 under the via where a bus meets its ring


def unit_widths(rows: list[str], wf: dict) -> list[list[int]]:
    """Finger width of every slot; a dummy takes the finger width of its neighbour in the row."""
    out = []
    for row in rows:
        ws = []
        for i, ch in enumerate(row):
            if ch != place.DUMMY:
                ws.append(wf[ch])
            else:
                nb = row[i + 1] if i + 1 < len(row) and row[i + 1] != place.DUMMY else row[i - 1]
                ws.append(wf[nb] if nb in wf else max(wf.values()))
        out.append(ws)
    return out


def draw(kit, name: str, pattern: str, nets: dict, wf: dict, l: int, nf: int,
         gate_buses: list, sd_buses: list, ports: list, rings=RINGS, group: str = "array",
         groups: list | None = None, dummy_nf: int | None = 1, kind: str | None = None,
         buses_out: dict | None = None) -> "db.Cell":
    """Draw the unit array of `pattern` into kit.layout and return its top cell.

    `nets` maps each letter to its (drain, gate, source) nets and `wf` to its finger width. With two
    rows the upper row is the mirror image of the lower in y and the gate buses lie between the rows;
    with one row they lie above it. `gate_buses` lists the gate nets from the lower row up;
    `sd_buses` the S/D nets of each row, nearest the row first (one list for both rows, or one per
    row). A net with more than one bus is joined by met3 straps at both sides, and its pin is on the
    left strap; any other pin is on its bus. `rings` are (kind, net) from inside out; the inner one
    is the p+ ring on VSS, which also takes the dummies, and each ring's pin is on its lower strip.
    When `groups` is a list, the array's ring group (named `group`) is appended to it. A dummy is
    `dummy_nf` fingers of its neighbour's finger width and the array's length (None: a whole unit
    of nf fingers).

    `kind` is the transistor kind (default the kit's nMOS). The inner ring is the body's tap on the
    body net: it ties the dummies and the bodies, and an S/D bus of the same net (a source on the
    body) is joined to it at both ends. A pMOS array sits in an nwell that fills its ntap ring.
    `buses_out`, when a dict, receives every met2 bus and met3 strap as net -> [(role, Box)].
    """
    kind = kind or kit.NMOS
    rings = [tuple(r) for r in rings]
    body_tap = kit.body_tap(kind)
    if not rings or rings[0][0] != body_tap:
        raise place.PatternError(f"{name}: rings {rings}: the inner ring of an array of {kind} is a {body_tap} "
                                 "ring on the body net, which ties the dummies and the bodies")
    body = rings[0][1]
    rows = place.parse(pattern)
    if len(rows) > 2:
        raise place.PatternError(f"pattern {pattern!r}: an array is drawn in one or two rows")
    if isinstance(sd_buses[0], str):
        sd_buses = [sd_buses] * len(rows)
    if len(sd_buses) != len(rows) or len({frozenset(s) for s in sd_buses}) != 1:
        raise place.PatternError(f"pattern {pattern!r}: give one S/D bus order for every row, "
                                 "each with the same nets")
    for ch in place.counts(pattern):
        if ch not in nets or ch not in wf:
            raise place.PatternError(f"pattern {pattern!r}: unit {ch!r} has no nets or finger width")
    two = len(rows) == 2
    widths = unit_widths(rows, wf)
    # make (and so check) every unit device first
    if dummy_nf is not None and (not isinstance(dummy_nf, int) or isinstance(dummy_nf, bool) or dummy_nf < 1):
        raise place.PatternError(f"{name}: dummy_nf = {dummy_nf!r}; give a whole number of at least 1, or None")
    dnf = nf if dummy_nf is None else dummy_nf
    devs = [[kit.mos(kind, w, l, dnf if ch == place.DUMMY else nf) for w, ch in zip(wr, row)]
            for wr, row in zip(widths, rows)]
    wd = max(d.params["width"] for r, row in zip(devs, rows) for d, ch in zip(r, row) if ch != place.DUMMY)
    ncol = len(rows[0])
    # each column as wide as its widest device; the columns of both rows line up
    col_w = [max(r[c].params["width"] for r in devs) for c in range(ncol)]
    col_x = [sum(col_w[:c]) + c * kit.rule("diff_s") for c in range(ncol)]
    xa = col_x[-1] + col_w[-1]  # array width
    gtop = max(d.params["gate_top"] for r in devs for d in r)

    # gate stubs: offset from the gate strip's centre, within the narrowest strip
    g_w = min(d.boxes("g", "met1")[0].width() for r, row in zip(devs, rows) for d, ch in zip(r, row)
              if ch != place.DUMMY)
    off = max(0, min(STUB_OFF, (g_w - STUB_W) // 2)) // kit.GRID * kit.GRID
    if two and 2 * off < STUB_W + kit.rule("m1_s"):
        # too narrow to pass two stubs apart on the strip: both rows' stubs of a column share one
        # x, which shorts them where the lower row climbs past the bus that the upper row reaches.
        # Such a pattern gets stubs beside the strip, each joined to it by a met1 bridge.
        off = 0
        if any(lo in nets and hi in nets and gate_buses.index(nets[lo][1]) > gate_buses.index(nets[hi][1])
               for lo, hi in zip(rows[0], rows[1])):
            room = (wd + kit.rule("diff_s") - kit.rule("m1_s")) // 2 - STUB_W // 2
            off = min(STUB_OFF, room) // kit.GRID * kit.GRID
            if 2 * off < STUB_W + kit.rule("m1_s"):
                raise KitError(f"{name}: with nf = {nf} the unit ({wd} nm) is too narrow to pass the "
                               f"stubs of both rows beside the gate strip ({g_w} nm) to their gate buses")

    top = kit.new_cell(name)
    # y of the buses in the lower row's frame; the upper row mirrors about y = mid
    g0 = gtop + GATE_TO_BUS
    gate_bus = {n: (g0 + i * (BUS_W + BUS_S), g0 + i * (BUS_W + BUS_S) + BUS_W) for i, n in enumerate(gate_buses)}
    mid = g0 + (len(gate_buses) * BUS_W + (len(gate_buses) - 1) * BUS_S) // 2
    if two:
        kit.on_grid(mid, "mirror line of the rows")
    sd_bus = [{n: (-ROW_TO_BUS - i * (BUS_W + BUS_S) - BUS_W, -ROW_TO_BUS - i * (BUS_W + BUS_S))
               for i, n in enumerate(order)} for order in sd_buses]

    def mirror_y(y):
        return 2 * mid - y

    def box(role, x0, y0, x1, y1, upper):
        if upper:
            y0, y1 = mirror_y(y1), mirror_y(y0)
        return kit.box(top, role, x0, y0, x1, y1)

    # every bus in cell coordinates, per net: S/D buses of each row, then the gate buses
    buses: dict = {}
    for r, order in enumerate(sd_buses):
        for n in order:
            b0, b1 = sd_bus[r][n]
            buses.setdefault(n, []).append((mirror_y(b1), mirror_y(b0)) if r == 1 else (b0, b1))
    for n in gate_buses:
        buses.setdefault(n, []).append(gate_bus[n])
    strapped = [n for n in list(sd_buses[0]) + list(gate_buses) if len(buses[n]) > 1]

    vs1 = kit.rule("via")
    m1e = kit.rule("m1_via_enc1")
    ring_y0 = min(b[0] for b in sd_bus[0].values()) - BUS_TO_RING  # top edge of the lower ring strip
    ring_y1 = mirror_y(ring_y0) if two else max(b[1] for b in gate_bus.values()) + BUS_TO_RING
    strap_x = {}
    for j, n in enumerate(strapped):
        xl = -ARRAY_TO_STRAP - j * (STRAP_W + STRAP_S) - STRAP_W
        xr = xa + ARRAY_TO_STRAP + j * (STRAP_W + STRAP_S)
        strap_x[n] = [(xl, xl + STRAP_W), (xr, xr + STRAP_W)]
    bus_x0 = min([a for v in strap_x.values() for a, _ in v], default=-STRAP_S)
    bus_x1 = max([b for v in strap_x.values() for _, b in v], default=xa + STRAP_S)

    extent = db.Box()
    for r, row in enumerate(rows):
        upper = r == 1
        # one implant over the whole row, so the units' own implants leave no gap between them
        y0, y1 = (mirror_y(max(widths[r])), mirror_y(0)) if upper else (0, max(widths[r]))
        kit.implant(top, db.Box(0, y0, xa, y1), kind)
        for c, ch in enumerate(row):
            dev = devs[r][c]
            x = col_x[c]
            t = db.Trans(db.Trans.M0, x, 2 * mid) if upper else db.Trans(x, 0)
            top.insert(db.CellInstArray(dev.cell.cell_index(), t))
            extent += dev.cell.bbox().transformed(t)
            gate = dev.boxes("g", "met1")[0]
            if ch == place.DUMMY:
                # gate, source and drain in one met1 block, down into the ring strip's met1
                box("met1", x, ring_y0 - RING_W // 2, x + dev.params["width"], gate.top, upper)
                continue
            dnet, gnet, snet = nets[ch]
            # gate stub to its bus
            xc = x + gate.center().x + (off if upper else -off)
            b0, b1 = gate_bus[gnet]
            yb = (b0 + b1) // 2
            if upper:  # in the lower row's frame the upper row's bus lies at its mirror image
                b0, b1 = mirror_y(b1), mirror_y(b0)
                yb = (b0 + b1) // 2
            box("met1", xc - STUB_W // 2, gate.bottom, xc + STUB_W // 2, yb + vs1 // 2 + m1e, upper)
            if abs(xc - x - gate.center().x) + STUB_W // 2 > gate.width() // 2:
                box("met1", min(x + gate.left, xc - STUB_W // 2), gate.bottom,
                    max(x + gate.right, xc + STUB_W // 2), gate.top, upper)
            box("via", xc - vs1 // 2, yb - vs1 // 2, xc + vs1 // 2, yb + vs1 // 2, upper)
            # source and drain columns down to their buses
            for term, net in (("s", snet), ("d", dnet)):
                for col in dev.boxes(term, "met1"):
                    b0, b1 = sd_bus[r][net]
                    yb = (b0 + b1) // 2
                    xc = x + col.center().x
                    box("met1", x + col.left, yb - vs1 // 2 - m1e, x + col.right, col.top, upper)
                    box("via", xc - vs1 // 2, yb - vs1 // 2, xc + vs1 // 2, yb + vs1 // 2, upper)

    # buses: gate buses once (shared by both rows), S/D buses for each row
    pins = {}
    for n, (b0, b1) in gate_bus.items():
        x0, x1 = (bus_x0, bus_x1) if n in strap_x else (-STRAP_S, xa + STRAP_S)
        pins[n] = ("met2", kit.box(top, "met2", x0, b0, x1, b1))
    for r, order in enumerate(sd_buses):
        for n in order:
            b0, b1 = sd_bus[r][n]
            bb = box("met2", bus_x0, b0, bus_x1, b1, r == 1)
            pins.setdefault(n, ("met2", bb))
    # met3 straps over every bus of a net with more than one
    v2 = kit.rule("via2")
    for n in strapped:
        lo = min(b0 for b0, _ in buses[n])
        hi = max(b1 for _, b1 in buses[n])
        for k, (s0, s1) in enumerate(strap_x[n]):
            st = kit.box(top, "met3", s0, lo, s1, hi)
            xc = (s0 + s1) // 2
            for b0, b1 in buses[n]:
                yb = (b0 + b1) // 2
                kit.box(top, "via2", xc - v2 // 2, yb - v2 // 2, xc + v2 // 2, yb + v2 // 2)
            if k == 0:
                pins[n] = ("met3", st)
    # rings around everything, the body's ring innermost
    inner = db.Box(bus_x0 - STRAP_TO_RING, ring_y0, bus_x1 + STRAP_TO_RING, ring_y1)
    strips = ring.nest(kit, top, inner, [k for k, _ in rings], RING_W)
    if body_tap == "ntap":
        kit.box(top, "nwell", inner.left, inner.bottom, inner.right, inner.top)
    for i, ((tap, net), m1) in enumerate(zip(rings, strips)):
        if net in pins and not (i == 0 and any(net in order for order in sd_buses)):
            raise place.PatternError(f"{name}: the {tap} ring's net {net} is also a bus of the array")
        if net in pins:
            # a source on the body: its buses reach into the ring's side strips
            left, right = m1[2], m1[3]
            for b0, b1 in buses[net][:len(sd_buses)]:
                if (b0, b1) in [gate_bus.get(net)]:
                    continue
                kit.box(top, "met2", left.center().x - JOIN_PAD // 2, b0, right.center().x + JOIN_PAD // 2, b1)
                for strip in (left, right):
                    xc, yc = strip.center().x, (b0 + b1) // 2
                    kit.box(top, "met1", xc - JOIN_PAD // 2, yc - JOIN_PAD // 2, xc + JOIN_PAD // 2, yc + JOIN_PAD // 2)
                    kit.box(top, "via", xc - vs1 // 2, yc - vs1 // 2, xc + vs1 // 2, yc + vs1 // 2)
            continue
        pins[net] = ("met1", m1[0])
    if groups is not None:
        gates = sum(dnf if ch == place.DUMMY else nf for row in rows for ch in row)
        groups.append(ring.Group(group, extent, "mos", gates, rings))
    for n in ports:
        role, b = pins[n]
        kit.label(top, role, n, b)
    if buses_out is not None:
        for n, spans in buses.items():
            x0, x1 = (bus_x0, bus_x1) if n in strap_x or n not in gate_bus else (-STRAP_S, xa + STRAP_S)
            buses_out[n] = [("met2", db.Box(x0, b0, x1, b1)) for b0, b1 in spans]
            buses_out[n] += [("met3", db.Box(a, min(b0 for b0, _ in spans), b, max(b1 for _, b1 in spans)))
                             for a, b in strap_x.get(n, [])]
    return top


def spice(kit, name: str, ports: list, units: list, body: str = "VSS", kind: str | None = None) -> str:
    """A subcircuit of one instance line per unit, from (instance name, drain, gate, source, finger
    width) tuples; every body on `body`. The dummies, shorted to the body, are left out."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for inst, d, g, s, wf, l, nf in units:
        lines.append(kit.spice_mos(inst, d, g, s, body, kind or kit.NMOS, wf * nf, l, nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def read_params(path, what: str, need: dict) -> dict:
    """Read a test instance's parameter file; a missing, garbled or incomplete file raises.
    `need` maps each key to its type."""
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"{what} parameter file {p} is missing")
    try:
        data = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"{what} parameter file {p} is not TOML: {e}") from e
    for k, t in need.items():
        if k not in data:
            raise ValueError(f"{what} parameter file {p}: {k} is missing")
        if not isinstance(data[k], t) or isinstance(data[k], bool):
            raise ValueError(f"{what} parameter file {p}: {k} = {data[k]!r} is no {t.__name__}")
    return data


def read_rings(data: dict, path, what: str) -> list:
    """The optional `rings` of a parameter file, [{kind, net}, ...] from inside out, as (kind, net)
    tuples; the default is the one p+ ring on VSS."""
    if "rings" not in data:
        return list(RINGS)
    rings = data["rings"]
    ok = isinstance(rings, list) and rings and all(
        isinstance(r, dict) and set(r) == {"kind", "net"} and all(isinstance(v, str) and v for v in r.values())
        for r in rings)
    if not ok:
        raise ValueError(f"{what} parameter file {path}: rings = {rings!r}; give a list of "
                         "{kind = ..., net = ...} from inside out")
    return [(r["kind"], r["net"]) for r in rings]


def build(params_path, out_gds, load, draw) -> "db.Layout":
    """Read a test instance's parameters with `load`, draw them with draw(kit, params, groups) and
    write the GDS, and beside it the ring manifest of the groups that draw appends."""
    prm = load(params_path)
    kit = kits.get(prm["kit"])
    groups: list = []
    draw(kit, prm, groups)
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(out))
    ring.write_manifest(ring.manifest_path(out), kit.NAME, prm["cell"], groups, kit.layout.dbu)
    return kit.layout


def main(argv, what: str, build) -> int:
    """The command line of a primitive: PARAMS --out GDS."""
    ap = argparse.ArgumentParser(description=f"Draw the {what} from a parameter file.")
    ap.add_argument("params")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        build(a.params, a.out)
    except (OSError, ValueError) as e:
        print(f"{what}: {e}", file=sys.stderr)
        return 1
    print(f"{what}: wrote {a.out}")
    return 0
