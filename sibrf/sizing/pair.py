from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sibrf import kits, place
from sibrf.primitives import pair as pair_cell
from sibrf.sizing import gmid, switch, upmixer

ROOT = Path(__file__).resolve().parents[2]

PATTERN = "xABABx/xBABAx"
DEVICES = {"A": "M1", "B": "M2"}
NETS = {"M1": ("D1", "S"), "M2": ("D2", "S")}  # drain, source
# S/D buses of the lower and the upper row, nearest the row first: each drain's bus lies nearer the
# row in one row and farther in the other, as sibrf.primitives.pair draws them
BUS_ORDER = (("S", "D1", "D2"), ("S", "D2", "D1"))

# dln Id / dln x of one drawn instance in saturation at the bench's tt point, for x = the kit's
# current factor, W and L. SG13G2: ngspice op of one finger (w 9.72 um, l 0.5 um, Vgs 0.336 V,
# Vds 0.6 V) with factuo 1.01, w + 4 nm and l + 2 nm gave 0.995, 1.367 and -0.072, and one unit
# (ng 8) the same. The pocket implant leaves Id nearly flat in L at 0.5 um. SKY130 draws none of
# the three, so its entries are never used.
SENSITIVITY = {"sky130": (1.0, 1.0, -1.0), "sg13g2": (0.995, 1.367, -0.072)}


# The wiring that the hand figure of the systematic offset assumes: each row has its own D1, D2 and
# S buses on the second metal, joined by third-metal straps at both sides of the array, the pins at
# the centre of the left straps; the upper row's units are the lower's mirrored in y. The straps lie
# outwards in the lower row's bus order (S nearest the array). Sheet resistances are the typical
# values of the kit's Magic extraction rules.
@dataclass(frozen=True)
class Wiring:
    column_sheet: float   # ohm/sq, first metal from the row down to the buses
    bus_sheet: float      # ohm/sq, second metal
    strap_sheet: float    # ohm/sq, third metal
    column_w: float = 0.26    # um
    bus_w: float = 0.5
    bus_pitch: float = 0.8
    row_to_bus: float = 0.4   # diffusion to the first bus
    row_to_mirror: float = 1.5  # top of the diffusion to the mirror line between the rows
    array_to_strap: float = 0.6   # array edge to the first strap, then one strap pitch per net
    strap_w: float = 0.5
    strap_pitch: float = 0.8


WIRING = {
    "sky130": Wiring(column_sheet=0.125, bus_sheet=0.125, strap_sheet=0.047),
    "sg13g2": Wiring(column_sheet=0.110, bus_sheet=0.088, strap_sheet=0.088),
}


class PairError(ValueError):
    """A pair parameter file or a wiring that the hand figures cannot use."""


def read_params(path: Path | str) -> dict:
    """The test instance's parameter file, read as the generator reads it, with sizes of at least 1
    and units that two rows can halve."""
    data = pair_cell.load_params(path)
    for key in ("l_nm", "nf", "wf_nm", "units"):
        if data[key] < 1:
            raise PairError(f"pair parameter file {path}: {key} = {data[key]} must be at least 1")
    if data["units"] % 2:
        raise PairError(f"pair parameter file {path}: units = {data['units']} cannot be halved between two rows")
    return data


def params_path(kit: str) -> Path:
    return ROOT / "tests" / "cases" / f"pair_1_{kit}" / "params.toml"


def views(prm: dict) -> dict:
    """Instances per device and the width of each (um) as Magic extracts the layout (one instance
    per finger on both kits) and as the schematic writes it (one instance per unit)."""
    wf = prm["wf_nm"] / 1000
    return {"extracted": (prm["units"] * prm["nf"], wf), "schematic": (prm["units"], wf * prm["nf"])}


# GAIN

def gm_hand(table: gmid.Table, corner: str, l_um: float, w_um: float, current: float) -> dict:
    """Operating point of one device of total W carrying `current` at the table's Vds and Vsb = 0."""
    vgs = table.vgs_for_id(corner, "nfet", l_um, current / w_um)
    p = table.point(corner, "nfet", l_um, vgs)
    return {"vgs": vgs, "gm": p["gm"] * w_um, "gm_id": p["gm_id"], "gds": p["gds"] * w_um, "vdsat": p["vdsat"]}


# MISMATCH

def offset_sigma(kit: str, prm: dict, gm_id: float, view: str) -> dict:
    """Sigma (V) of the pair's input offset by Pelgrom, from each device's Vt, current factor, W
    and L as the kit's model draws them for each instance of the view."""
    kd = upmixer.kit_design(kit)
    ks = switch.kit_sweep(kit)
    s_beta, s_w, s_l = SENSITIVITY[kit]
    instances, wi = views(prm)[view]
    l_um = prm["l_nm"] / 1000
    w = instances * wi
    if not gm_id > 0:
        raise PairError(f"gm/Id = {gm_id} /V")
    parts = {
        "vt": upmixer.sigma_vt(kd, "nfet", w, l_um, instances),
        "beta": s_beta * upmixer.sigma_beta(kd, "nfet", w, l_um) / gm_id,
        "w": s_w * ks.sigma_dw_um / wi / math.sqrt(instances) / gm_id,
        "l": s_l * ks.sigma_dl_um / l_um / math.sqrt(instances) / gm_id,
    }
    device = math.sqrt(sum(v * v for v in parts.values()))
    return {"parts": {k: abs(v) for k, v in parts.items()}, "device": device, "pair": math.sqrt(2) * device}


# WIRING

def node_voltages(resistors: list, injections: dict, ground) -> dict:
    """Node voltages of a resistor network: resistors (a, b, ohm), currents (A) flowing into
    nodes, one node held at 0 V. A node that no path joins to ground raises."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} | set(injections), key=str)
    if ground not in nodes:
        raise PairError(f"ground node {ground!r} is in no resistor")
    free = [n for n in nodes if n != ground]
    index = {n: i for i, n in enumerate(free)}
    g = np.zeros((len(free), len(free)))
    for a, b, r in resistors:
        if not r > 0:
            raise PairError(f"resistor {a}-{b} of {r} ohm")
        for x, y in ((a, b), (b, a)):
            if x in index:
                g[index[x], index[x]] += 1 / r
                if y in index:
                    g[index[x], index[y]] -= 1 / r
    i = np.array([injections.get(n, 0.0) for n in free])
    if np.linalg.matrix_rank(g) < len(free):
        raise PairError("a node of the network has no path to ground")
    v = np.linalg.solve(g, i)
    return {ground: 0.0, **{n: float(v[index[n]]) for n in free}}


def unit_columns(kit: str, prm: dict) -> tuple[float, float, dict]:
    """Unit width and pitch (um), and the x (um, from the unit's left edge) and finger count of each
    source and drain column of a unit, from the kit layer's drawn device."""
    k = kits.get(kit)
    dev = k.mos(k.NMOS, prm["wf_nm"], prm["l_nm"], prm["nf"])
    width = dev.params["width"] / 1000
    pitch = width + k.rule("diff_s") / 1000
    # contact columns alternate s, d, s...: an outer column serves one finger, an inner one two
    columns = sorted((b.center().x / 1000, term) for term in ("s", "d") for b in dev.boxes(term, "met1"))
    if len(columns) != prm["nf"] + 1:
        raise PairError(f"the kit's unit has {len(columns)} contact columns for nf = {prm['nf']}")
    fingers = [1 if j in (0, len(columns) - 1) else 2 for j in range(len(columns))]
    return width, pitch, {t: [(x, f) for (x, term), f in zip(columns, fingers) if term == t] for t in ("s", "d")}


def slot_x(kit: str, prm: dict, row: str, unit_w: float) -> tuple[list, float]:
    """Left edge (um) of each slot of a row and the row's width, as the unit array draws it: a
    dummy is one finger of the unit's finger width and length."""
    k = kits.get(kit)
    dummy_w = k.mos(k.NMOS, prm["wf_nm"], prm["l_nm"], 1).params["width"] / 1000
    xs, x = [], 0.0
    for ch in row:
        xs.append(x)
        x += (dummy_w if ch == place.DUMMY else unit_w) + k.rule("diff_s") / 1000
    return xs, x - k.rule("diff_s") / 1000


def wiring_offset(kit: str, prm: dict, current: float, gds_over_gm: float, feed: str = "straps",
                  pattern: str = PATTERN, bus_order: tuple = BUS_ORDER) -> dict:
    """Systematic input offset (V, V(G1) - V(G2) at equal drain currents) from the wiring.

    Every source and drain column is a tap on its net's bus in its row, through its first-metal
    column; each finger carries current / (units nf). 'straps': both rows' buses of a net are joined
    by straps at both sides, and the pin is the centre of the left strap, as the array generator
    draws it. 'ends': no straps; the lower row's buses are fed at their left end and the upper
    row's at their right end, and the upper row's units are turned by 180 degrees, as in a layout
    that is point-symmetric in its wiring too.

    A rise on a device's source taps raises the gate voltage it needs one for one and, as the drains
    are held from the source pin, by gds / gm more; a drop on its drain taps lowers Vds and needs
    gds / gm of it. Each is weighted by the tap's current."""
    if feed not in ("straps", "ends"):
        raise PairError(f"feed {feed!r}: 'straps' or 'ends'")
    rows = place.parse(pattern)
    if len(rows) != 2 or set(place.counts(pattern)) != set(DEVICES):
        raise PairError(f"pattern {pattern!r}: two rows of units A and B")
    wr = WIRING[kit]
    unit_w, pitch, cols = unit_columns(kit, prm)
    col_x, width = slot_x(kit, prm, rows[0], unit_w)
    finger_current = current / (place.counts(pattern)["A"] * prm["nf"])
    wf = prm["wf_nm"] / 1000

    if len(bus_order) != 2 or any(sorted(order) != ["D1", "D2", "S"] for order in bus_order):
        raise PairError(f"bus order {bus_order!r}: D1, D2 and S for each of the two rows")

    def bus_y(net, r):  # distance of a bus's centre below (lower row) or above (upper row) its row
        return wr.row_to_bus + bus_order[r].index(net) * wr.bus_pitch + wr.bus_w / 2

    result = {}
    for term, label in (("s", "source"), ("d", "drain")):
        nets = sorted({NETS[DEVICES[ch]][0 if term == "d" else 1] for ch in DEVICES})
        weighted = {dev: 0.0 for dev in NETS}
        total = {dev: 0.0 for dev in NETS}
        for net in nets:
            res, inj, taps = [], {}, []
            gap = wr.array_to_strap + bus_order[0].index(net) * wr.strap_pitch + wr.strap_w / 2
            x_left, x_right = -gap, width + gap
            for r, row in enumerate(rows):
                points = {x_left, x_right}
                for c, ch in enumerate(row):
                    dev = DEVICES.get(ch)
                    if dev is None or NETS[dev][0 if term == "d" else 1] != net:
                        continue
                    for x, fingers in cols[term]:
                        rotated = feed == "ends" and r == 1
                        xc = col_x[c] + (unit_w - x if rotated else x)
                        tap = (net, r, "tap", xc)
                        length = bus_y(net, r) + wf / 2  # from the middle of the finger
                        res.append((tap, (net, r, "bus", xc), wr.column_sheet * length / wr.column_w))
                        inj[tap] = fingers * finger_current
                        taps.append((dev, tap, fingers * finger_current))
                        points.add(xc)
                xs = sorted(points)
                for a, b in zip(xs, xs[1:]):
                    res.append(((net, r, "bus", a), (net, r, "bus", b), wr.bus_sheet * (b - a) / wr.bus_w))
                if feed == "straps":
                    # the strap spans the net's two buses and its pin is the strap's centre
                    span = 2 * (wf + wr.row_to_mirror) + bus_y(net, 0) + bus_y(net, 1)
                    half = wr.strap_sheet * span / 2 / wr.bus_w
                    res.append(((net, r, "bus", x_left), (net, "strap", "left"), half))
                    res.append(((net, r, "bus", x_right), (net, "strap", "right"), half))
                else:
                    end = x_left if r == 0 else x_right
                    res.append(((net, r, "bus", end), (net, "pin"), 1e-6))
            ground = (net, "strap", "left") if feed == "straps" else (net, "pin")
            # source taps lie above the pin, drain taps below it by as much
            v = node_voltages(res, inj, ground)
            for dev, tap, i in taps:
                weighted[dev] += i * v[tap]
                total[dev] += i
        drop = {dev: weighted[dev] / total[dev] for dev in NETS}
        scale = 1.0 + gds_over_gm if term == "s" else gds_over_gm
        result[label] = scale * (drop["M1"] - drop["M2"])
    result["total"] = result["source"] + result["drain"]
    return result


# REPORT

def micro(v: float, digits: int) -> str:
    """V as signed uV, with a nil that prints as +0."""
    x = round(1e6 * v, digits)
    return f"{x if x else 0.0:+.{digits}f}"


def hand_figures(kit: str, prm: dict | None = None, table: gmid.Table | None = None,
                 current: float | None = None) -> dict:
    """gm, gm/Id and the offsets of the pair at each tabled corner."""
    prm = prm or read_params(params_path(kit))
    if prm["kit"] != kit:
        raise PairError(f"parameter file of kit {prm['kit']!r}, not {kit!r}")
    t = table or gmid.load(kit)
    i1 = current if current is not None else upmixer.size(kit, t).i_1
    l_um = prm["l_nm"] / 1000
    w_um = prm["units"] * prm["nf"] * prm["wf_nm"] / 1000
    out = {"i1": i1, "w_um": w_um, "l_um": l_um, "corners": {}}
    for corner in t.corners:
        op = gm_hand(t, corner, l_um, w_um, i1)
        op["sigma"] = {view: offset_sigma(kit, prm, op["gm_id"], view) for view in ("extracted", "schematic")}
        op["wiring"] = {feed: wiring_offset(kit, prm, i1, op["gds"] / op["gm"], feed) for feed in ("straps", "ends")}
        out["corners"][corner] = op
    return out


def report(kit: str) -> str:
    f = hand_figures(kit)
    lines = [f"pair_1_{kit}: W = {f['w_um']:g} um, L = {f['l_um']:g} um per device, I1 = {1e3 * f['i1']:.4g} mA",
             "",
             "| corner | Vgs (V) | gm (mS) | gm/Id (1/V) | gds (mS) | sigma(vos) extracted (mV) | "
             "sigma(vos) schematic (mV) | vos, straps (uV) | vos, ends (uV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, op in f["corners"].items():
        lines.append(f"| {corner} | {op['vgs']:.4f} | {1e3 * op['gm']:.3f} | {op['gm_id']:.2f} | "
                     f"{1e3 * op['gds']:.4f} | {1e3 * op['sigma']['extracted']['pair']:.4f} | "
                     f"{1e3 * op['sigma']['schematic']['pair']:.4f} | "
                     f"{micro(op['wiring']['straps']['total'], 2)} | {micro(op['wiring']['ends']['total'], 1)} |")
    lines += ["", "Parts of one device's offset sigma at tt (mV):", "",
              "| view | Vt | current factor | W | L | device | pair |", "|---|---|---|---|---|---|---|"]
    tt = f["corners"]["tt"]
    for view, s in tt["sigma"].items():
        p = s["parts"]
        lines.append(f"| {view} | {1e3 * p['vt']:.4f} | {1e3 * p['beta']:.4f} | {1e3 * p['w']:.5f} | "
                     f"{1e3 * p['l']:.5f} | {1e3 * s['device']:.4f} | {1e3 * s['pair']:.4f} |")
    lines += ["", "Systematic offset at tt, source and drain wiring (uV):", "",
              "| feed | source | drain | total |", "|---|---|---|---|"]
    for feed, w in tt["wiring"].items():
        lines.append(f"| {feed} | {micro(w['source'], 3)} | {micro(w['drain'], 3)} | {micro(w['total'], 3)} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sibrf.sizing.pair",
                                 description="Hand figures of the pair test instance: gm, offset sigma, wiring offset.")
    ap.add_argument("--kit", required=True)
    a = ap.parse_args(argv)
    try:
        print(report(a.kit))
    except (ValueError, OSError, KeyError) as e:
        print(f"pair: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
