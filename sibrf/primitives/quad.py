"""The Gilbert cell's switching quartet, M11..M14, in a cross-quad.

    M11: drain OUTP, gate LOP, source S1        M12: drain OUTN, gate LON, source S1
    M13: drain OUTP, gate LON, source S2        M14: drain OUTN, gate LOP, source S2

Each switch is made of unit transistors (nf fingers of its own finger width, so one switch's W can
change alone) placed by the pattern PATTERN: two rows, the upper one the mirror image of the lower
in y, with dummies ('x') at the row ends. In "xABCDx/xDCBAx" every switch has one unit in each row
and all four switches share one centroid, so a linear gradient in x or y shifts all four alike
and the pairs (M11, M12) and (M14, M13) see no offset from it.

Routing, lower row (the upper row is its mirror):
- the gate of each unit is a met1 strip above its diffusion; a met1 stub climbs to the gate bus of
  its LO net on met2 between the rows (LOP bus nearer the lower row, LON bus nearer the upper);
- source and drain columns (met1) go down to four met2 buses below the row: OUTP, OUTN, S1, S2;
- met3 straps at both sides join each S/D bus of the lower row to the same bus of the upper row;
- dummies have gate, source and drain in one met1 block tied to the p+ ring (VSS) around the cell.
Pins: OUTP OUTN S1 S2 on the left met3 straps, LOP LON on the gate buses, VSS on the ring.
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

PATTERN = "xABCDx/xDCBAx"
SYMBOLS = {"A": "M11", "B": "M12", "C": "M13", "D": "M14"}
NETS = {  # switch: (drain, gate, source)
    "M11": ("OUTP", "LOP", "S1"),
    "M12": ("OUTN", "LON", "S1"),
    "M13": ("OUTP", "LON", "S2"),
    "M14": ("OUTN", "LOP", "S2"),
}
PORTS = ["LOP", "LON", "S1", "S2", "OUTP", "OUTN", "VSS"]
SD_BUSES = ["OUTP", "OUTN", "S1", "S2"]  # nearest the row first
GATE_BUSES = ["LOP", "LON"]  # LOP nearer the lower row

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


def load_params(path) -> dict:
    """Read a test instance's parameter file; a missing, garbled or incomplete file raises."""
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"quad parameter file {p} is missing")
    try:
        data = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"quad parameter file {p} is not TOML: {e}") from e
    need = {"kit": str, "cell": str, "l_nm": int, "nf": int, "units": int, "wf_nm": dict}
    for k, t in need.items():
        if k not in data:
            raise ValueError(f"quad parameter file {p}: {k} is missing")
        if not isinstance(data[k], t) or isinstance(data[k], bool):
            raise ValueError(f"quad parameter file {p}: {k} = {data[k]!r} is no {t.__name__}")
    for sw in NETS:
        v = data["wf_nm"].get(sw)
        if not isinstance(v, int) or isinstance(v, bool):
            raise ValueError(f"quad parameter file {p}: wf_nm.{sw} = {v!r} is missing or no integer")
    extra = set(data["wf_nm"]) - set(NETS)
    if extra:
        raise ValueError(f"quad parameter file {p}: wf_nm has unknown switches {sorted(extra)}")
    return data


def _check(pattern, units):
    rows = place.parse(pattern)
    if len(rows) != 2:
        raise place.PatternError(f"quad pattern {pattern!r}: the quad is drawn in two rows, the upper mirrored")
    c = place.counts(pattern)
    if set(c) != set(SYMBOLS) or any(n != units for n in c.values()):
        raise place.PatternError(f"quad pattern {pattern!r}: each of A B C D must have {units} units, has {c}")
    if not place.ends_are_dummies(pattern):
        raise place.PatternError(f"quad pattern {pattern!r}: each row must start and end with a dummy 'x'")
    return rows


def unit_widths(wf: dict, pattern: str = PATTERN) -> list[list[int]]:
    """Finger width of every slot; a dummy takes the finger width of its neighbour in the row."""
    rows = place.parse(pattern)
    out = []
    for row in rows:
        ws = []
        for i, ch in enumerate(row):
            if ch != place.DUMMY:
                ws.append(wf[SYMBOLS[ch]])
            else:
                nb = row[i + 1] if i + 1 < len(row) and row[i + 1] != place.DUMMY else row[i - 1]
                ws.append(wf[SYMBOLS[nb]] if nb in SYMBOLS else max(wf.values()))
        out.append(ws)
    return out


def make(kit, l: int, nf: int, wf: dict, units: int = 2, pattern: str = PATTERN,
         name: str = "quad") -> "db.Cell":
    """Draw the quad into kit.layout and return its top cell. `wf` maps M11..M14 to finger widths
    (nm). Every size is checked by the kit before anything is drawn."""
    for sw in NETS:
        if sw not in wf:
            raise KitError(f"quad: no finger width for {sw}")
    rows = _check(pattern, units)
    widths = unit_widths(wf, pattern)
    # make (and so check) every unit device first
    devs = [[kit.mos(kit.NMOS, w, l, nf) for w in row] for row in widths]
    wd = devs[0][0].params["width"]
    pitch = wd + kit.rule("diff_s")
    ncol = len(rows[0])
    xa = ncol * pitch - kit.rule("diff_s")  # array width
    gtop = max(d.params["gate_top"] for r in devs for d in r)

    # gate stubs: offset from the gate strip's centre, within the narrowest strip
    g_w = min(d.boxes("g", "met1")[0].width() for r in devs for d in r)
    off = max(0, min(STUB_OFF, (g_w - STUB_W) // 2)) // kit.GRID * kit.GRID
    if 2 * off < STUB_W + kit.rule("m1_s"):
        # too narrow to pass two stubs apart: both rows' stubs of a column share one x, which
        # shorts them only where the lower row climbs to the upper bus and the upper row to the lower
        off = 0
        for c in range(ncol):
            lo, hi = rows[0][c], rows[1][c]
            if SYMBOLS.get(lo) and SYMBOLS.get(hi) and \
                    GATE_BUSES.index(NETS[SYMBOLS[lo]][1]) > GATE_BUSES.index(NETS[SYMBOLS[hi]][1]):
                raise KitError(f"quad: with nf = {nf} the gate strip is too narrow ({g_w} nm) to pass "
                               f"the stubs of column {c} ({lo} below, {hi} above) to their LO buses")

    top = kit.new_cell(name)
    # y of the buses, lower row; the upper row mirrors about y = mid
    g0 = gtop + GATE_TO_BUS
    gate_bus = {n: (g0 + i * (BUS_W + BUS_S), g0 + i * (BUS_W + BUS_S) + BUS_W) for i, n in enumerate(GATE_BUSES)}
    mid = g0 + BUS_W + BUS_S // 2
    kit.on_grid(mid, "mirror line of the rows")
    sd_bus0 = {n: (-ROW_TO_BUS - i * (BUS_W + BUS_S) - BUS_W, -ROW_TO_BUS - i * (BUS_W + BUS_S))
               for i, n in enumerate(SD_BUSES)}

    def mirror_y(y):
        return 2 * mid - y

    def box(role, x0, y0, x1, y1, upper):
        if upper:
            y0, y1 = mirror_y(y1), mirror_y(y0)
        return kit.box(top, role, x0, y0, x1, y1)

    vs1 = kit.rule("via")
    m1e = kit.rule("m1_via_enc1")
    ring_y0 = min(b[0] for b in sd_bus0.values()) - BUS_TO_RING  # top edge of the lower ring strip
    strap_x = {}
    for j, n in enumerate(SD_BUSES):
        xl = -ARRAY_TO_STRAP - j * (STRAP_W + STRAP_S) - STRAP_W
        xr = xa + ARRAY_TO_STRAP + j * (STRAP_W + STRAP_S)
        strap_x[n] = [(xl, xl + STRAP_W), (xr, xr + STRAP_W)]
    bus_x0 = min(a for v in strap_x.values() for a, _ in v)
    bus_x1 = max(b for v in strap_x.values() for _, b in v)

    for r, row in enumerate(rows):
        upper = r == 1
        # one implant over the whole row, so the units' own implants leave no gap between them
        y0, y1 = (mirror_y(max(widths[r])), mirror_y(0)) if upper else (0, max(widths[r]))
        kit.n_implant(top, db.Box(0, y0, xa, y1))
        for c, ch in enumerate(row):
            dev = devs[r][c]
            x = c * pitch
            t = db.Trans(db.Trans.M0, x, 2 * mid) if upper else db.Trans(x, 0)
            top.insert(db.CellInstArray(dev.cell.cell_index(), t))
            gate = dev.boxes("g", "met1")[0]
            if ch == place.DUMMY:
                # gate, source and drain in one met1 block, down into the ring strip's met1
                box("met1", x, ring_y0 - RING_W // 2, x + wd, gate.top, upper)
                continue
            sw = SYMBOLS[ch]
            dnet, gnet, snet = NETS[sw]
            # gate stub to its LO bus
            xc = x + gate.center().x + (off if upper else -off)
            b0, b1 = gate_bus[gnet]
            yb = (b0 + b1) // 2
            if upper:  # the upper row reaches the bus mirrored: its bus is at mirror of the other
                b0, b1 = mirror_y(b1), mirror_y(b0)
                yb = (b0 + b1) // 2
            ylo = gate.bottom
            yhi = yb + vs1 // 2 + m1e
            box("met1", xc - STUB_W // 2, ylo, xc + STUB_W // 2, yhi, upper)
            box("via", xc - vs1 // 2, yb - vs1 // 2, xc + vs1 // 2, yb + vs1 // 2, upper)
            # source and drain columns down to their buses
            for term, net in (("s", snet), ("d", dnet)):
                for col in dev.boxes(term, "met1"):
                    b0, b1 = sd_bus0[net]
                    yb = (b0 + b1) // 2
                    xc = x + col.center().x
                    box("met1", x + col.left, yb - vs1 // 2 - m1e, x + col.right, col.top, upper)
                    box("via", xc - vs1 // 2, yb - vs1 // 2, xc + vs1 // 2, yb + vs1 // 2, upper)
    # buses: gate buses once (shared by both rows), S/D buses for each row
    pins = {}
    for n, (b0, b1) in gate_bus.items():
        bb = kit.box(top, "met2", -STRAP_S, b0, xa + STRAP_S, b1)
        pins[n] = ("met2", bb)
    v2 = kit.rule("via2")
    for n, (b0, b1) in sd_bus0.items():
        for upper in (False, True):
            box("met2", bus_x0, b0, bus_x1, b1, upper)
        lo_y0 = b0
        hi_y1 = mirror_y(b0)
        for (s0, s1) in strap_x[n]:
            st = kit.box(top, "met3", s0, lo_y0, s1, hi_y1)
            xc = (s0 + s1) // 2
            for upper in (False, True):
                yb = (b0 + b1) // 2
                box("via2", xc - v2 // 2, yb - v2 // 2, xc + v2 // 2, yb + v2 // 2, upper)
            if n not in pins:
                pins[n] = ("met3", st)
    # the p+ ring (VSS) around everything
    inner = db.Box(bus_x0 - STRAP_TO_RING, ring_y0, bus_x1 + STRAP_TO_RING, mirror_y(ring_y0))
    m1 = ring.draw(kit, top, "ptap", inner, RING_W)
    pins["VSS"] = ("met1", m1[0])
    for n in PORTS:
        role, b = pins[n]
        kit.label(top, role, n, b)
    return top


def netlist(kit_name: str, l: int, nf: int, wf: dict, units: int = 2, name: str = "quad") -> str:
    """The SPICE that the layout must match, from the same parameters (one instance per unit;
    the dummies, shorted to VSS, are left out)."""
    kit = kits.get(kit_name)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for sw, (d, g, s) in NETS.items():
        for u in range(units):
            lines.append(kit.spice_mos(f"{sw}{'abcdefgh'[u]}", d, g, s, "VSS", kit.NMOS, wf[sw] * nf, l, nf))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(params_path, out_gds) -> "db.Layout":
    prm = load_params(params_path)
    kit = kits.get(prm["kit"])
    make(kit, prm["l_nm"], prm["nf"], prm["wf_nm"], prm["units"], name=prm["cell"])
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(out))
    return kit.layout


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw the switching quad from a parameter file.")
    ap.add_argument("params")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        build(a.params, a.out)
    except (OSError, ValueError) as e:
        print(f"quad: {e}", file=sys.stderr)
        return 1
    print(f"quad: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
