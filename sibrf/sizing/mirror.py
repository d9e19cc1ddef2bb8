from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from sibrf import kits
from sibrf.primitives import array
from sibrf.primitives import mirror as mirror_cell
from sibrf.sizing import gmid, upmixer
from sibrf.sizing import pair as pair_hand

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_hot", "ff_cold")
VIEWS = ("schematic", "extracted", "magic")

# WIRING
# Typical values of the kits' Magic extraction rules: sheet resistance of the first and second
# metal (ohm/sq), each cut of the diffusion contact stack (ohm, from the diffusion up to the first
# metal) and the via from the first metal to the bus.
M1_SHEET = {"sky130": 0.125, "sg13g2": 0.110}
BUS_SHEET = {"sky130": 0.125, "sg13g2": 0.088}
CUTS = {"sky130": (("licon", 185.0), ("mcon", 9.3)), "sg13g2": (("cont", 17.0),)}
VIA_OHM = {"sky130": 4.5, "sg13g2": 9.0}

# ROW MARGINS
RATIO_MARGIN = {"sky130": 0.6, "sg13g2": 0.3}   # of the greatest hand ratio error, each way
MATCHED_FLOOR_PCT = 0.1                          # each way, beyond the wiring estimate
WIRING_FACTOR = 2.0                              # the wiring estimate may be this much larger
SIGMA_MARGIN = 1.5                               # over the greatest Pelgrom figure of the views
VREF_MARGIN_V = 0.04                             # each way, beyond the hand V(REF) of every view


class MirrorError(ValueError):
    """A parameter file, a size or an operating point that the hand figures cannot use."""


def read_params(path: Path | str) -> dict:
    """The test instance's parameter file, read as the generator reads it, with sizes of at least 1."""
    try:
        data = mirror_cell.load_params(path)
    except ValueError as e:
        raise MirrorError(str(e)) from None
    for key in ("l_nm", "nf", "wf_nm"):
        if data[key] < 1:
            raise MirrorError(f"mirror parameter file {path}: {key} = {data[key]} must be at least 1")
    return data


def params_path(kit: str) -> Path:
    return ROOT / "tests" / "cases" / f"mirror_1to4_{kit}" / "params.toml"


def unit_current(kit: str) -> float:
    """Current of one unit (A): the sizing's I1 over the units of the up-mixer's mirror M3."""
    d = upmixer.size(kit)
    return d.i_1 / d.devices["mirror"].units


def table_vds(kit: str) -> float:
    """Vds of the gm/Id table, half the nominal supply."""
    return gmid.corners(kit)[1] / 2


# GEOMETRY

def count_in(cell, layer: int, box) -> int:
    """Shapes of `layer` under `cell` whose centre lies inside `box`."""
    n = 0
    it = cell.begin_shapes_rec(layer)
    while not it.at_end():
        if box.contains(it.shape().bbox().transformed(it.trans()).center()):
            n += 1
        it.next()
    return n


def unit_geometry(kit: str, prm: dict) -> dict:
    """Pitch and source columns (um) of the drawn unit, and the resistance of one of its source or
    drain columns from the channel to the bus (ohm): its cuts in parallel, one via, and a third of its
    first-metal length, because the current enters that metal all along it."""
    k = kits.get(kit)
    dev = k.mos(k.NMOS, prm["wf_nm"], prm["l_nm"], prm["nf"])
    source, drain = dev.boxes("s", "met1"), dev.boxes("d", "met1")
    col = source[0]
    ohm = VIA_OHM[kit] + M1_SHEET[kit] * col.height() / col.width() / 3
    for role, per_cut in CUTS[kit]:
        cuts = count_in(dev.cell, k.layer(role), col)
        if cuts < 1:
            raise MirrorError(f"{kit}: no {role} in the unit's source column")
        ohm += per_cut / cuts
    return {
        "pitch": (dev.params["width"] + k.rule("diff_s")) / 1000,
        "source_x": [b.center().x / 1000 for b in source],
        "source_columns": len(source),
        "drain_columns": len(drain),
        "column_ohm": ohm,
        # Magic's resistance extraction gives a SKY130 column of 19.82 um about 97 ohm, but one of
        # 10 um 16 ohm: it can count one cut of each contact in a column, halved.
        "column_ohm_magic": (sum(per_cut for _, per_cut in CUTS[kit]) + VIA_OHM[kit]) / 2,
    }


def bus_potentials(taps: list, pin: float, ohm_per_um: float) -> list:
    """Potential (V) at each tap of a bus that carries the taps' currents to a pin on it: taps are
    (x um, current A into the bus). A tap sees the current of every tap beyond it on its side."""
    out = []
    for x, _ in taps:
        v = 0.0
        for xj, ij in taps:
            if (x - pin) * (xj - pin) > 0:
                v += ij * min(abs(x - pin), abs(xj - pin))
        out.append(ohm_per_um * v)
    return out


def source_bus(kit: str, prm: dict, geometry: dict, current: float) -> dict:
    """Mean source potential of the reference's units and of the output's (V) on the S bus of the
    drawn pattern, its pin at the bus centre, every source column a tap carrying its share."""
    pattern = mirror_cell.pattern_for(tuple(prm["ratio"]))
    unit_w = geometry["pitch"] - kits.get(kit).rule("diff_s") / 1000
    col_x, width = pair_hand.slot_x(kit, prm, pattern, unit_w)
    taps, owner = [], []
    for c, ch in enumerate(pattern):
        if ch in "AB":
            for x in geometry["source_x"]:
                taps.append((col_x[c] + x, current / len(geometry["source_x"])))
                owner.append(ch)
    v = bus_potentials(taps, width / 2, BUS_SHEET[kit] / (array.BUS_W / 1000))
    mean = {ch: sum(vi for vi, o in zip(v, owner) if o == ch) / owner.count(ch) for ch in "AB"}
    return {"pattern": pattern, "v_a": mean["A"], "v_b": mean["B"]}


# RATIO ERROR

def unit_currents(table: gmid.Table, corner: str, l_um: float, w_um: float, current: float, vds_table: float,
                  vout: float | None = None, r_s: float = 0.0, r_d: float = 0.0, v_a: float = 0.0,
                  v_b: float = 0.0) -> dict:
    """The reference unit carrying `current` and one output unit at the same gate, each with r_s and
    r_d in series, their sources on the bus at v_a and v_b, the output's drain pin at vout (None: at
    V(REF)). Id is taken as linear in Vds about the table's Vds with the table's gds there, so
    Id(Vgs, Vds) = Id_table(Vgs) (1 + gds/Id (Vds - Vds_table)), and the output's Vgs, a few mV off
    the reference's, moves its current by gm/Id."""
    if not (w_um > 0 and current > 0 and r_s >= 0 and r_d >= 0):
        raise MirrorError(f"W = {w_um} um, I = {current} A, r_s = {r_s} ohm, r_d = {r_d} ohm")

    def at(vgs, vds):
        p = table.point(corner, "nfet", l_um, vgs)
        scale = 1 + p["gds"] / p["id"] * (vds - vds_table)
        if not scale > 0:
            raise MirrorError(f"gds/Id = {p['gds'] / p['id']:g} /V cannot be carried to Vds = {vds:.3f} V")
        return p, scale

    # reference: its drain is its gate less the drop on r_d
    vgs = table.vgs_for_id(corner, "nfet", l_um, current / w_um)
    for _ in range(50):
        _, scale = at(vgs, vgs - current * r_d)
        new = table.vgs_for_id(corner, "nfet", l_um, current / w_um / scale)
        settled = abs(new - vgs) < 1e-8
        vgs = new
        if settled:
            break
    else:
        raise MirrorError(f"the reference's Vgs did not settle at {corner}")
    p, _ = at(vgs, vgs - current * r_d)
    vref = v_a + vgs + current * r_s
    drain = vref if vout is None else vout

    # output unit
    i_out = current
    for _ in range(50):
        vgs_b = vref - v_b - i_out * r_s
        vds_b = drain - v_b - i_out * (r_s + r_d)
        new = w_um * p["id"] * (1 + p["gm_id"] * (vgs_b - vgs)) * (1 + p["gds"] / p["id"] * (vds_b - vds_table))
        settled = abs(new - i_out) < 1e-12 * current
        i_out = new
        if settled:
            break
    else:
        raise MirrorError(f"the output current did not settle at {corner}")
    return {"vgs": vgs, "vref": vref, "gm_id": p["gm_id"], "gds_id": p["gds"] / p["id"], "vdsat": p["vdsat"],
            "err": i_out / current - 1}


# MISMATCH

def ratio_sigma(kit: str, prm: dict, gm_id: float, view: str, degeneration: float = 0.0) -> float:
    """Sigma of the ratio error (fraction) by Pelgrom: each unit's current moves by gm/Id dVt and
    d(beta)/beta, both divided by 1 + degeneration (gm/Id I r_s); the output averages ratio[1]
    units, the reference ratio[0]. Extracted: one instance per finger; schematic: one per unit."""
    kd = upmixer.kit_design(kit)
    wf = prm["wf_nm"] / 1000
    instances = prm["nf"] if view != "schematic" else 1
    w = prm["nf"] * wf
    l_um = prm["l_nm"] / 1000
    unit = math.hypot(gm_id * upmixer.sigma_vt(kd, "nfet", w, l_um, instances), upmixer.sigma_beta(kd, "nfet", w, l_um))
    n_ref, n_out = prm["ratio"]
    return unit / (1 + degeneration) * math.sqrt(1 / n_ref + 1 / n_out)


# FIGURES

def hand_figures(kit: str, prm: dict, table: gmid.Table | None = None) -> dict:
    """The bench's figures by hand at each corner, in three views: the schematic (no wiring), the
    extracted cell with its contacts and S bus by hand, and the same with Magic's column resistance."""
    t = table or gmid.load(kit)
    if prm["kit"] != kit:
        raise MirrorError(f"the parameter file is for kit {prm['kit']}, not {kit}")
    l_um = prm["l_nm"] / 1000
    w_um = prm["nf"] * prm["wf_nm"] / 1000
    current = unit_current(kit)
    vds = table_vds(kit)
    geo = unit_geometry(kit, prm)
    bus = source_bus(kit, prm, geo, current)
    wiring = {
        "schematic": {},
        "extracted": {"r_s": geo["column_ohm"] / geo["source_columns"], "r_d": geo["column_ohm"] / geo["drain_columns"],
                      "v_a": bus["v_a"], "v_b": bus["v_b"]},
        "magic": {"r_s": geo["column_ohm_magic"] / geo["source_columns"],
                  "r_d": geo["column_ohm_magic"] / geo["drain_columns"], "v_a": bus["v_a"], "v_b": bus["v_b"]},
    }
    out = {}
    for corner in CORNERS:
        row = {}
        for view, wire in wiring.items():
            at_table = unit_currents(t, corner, l_um, w_um, current, vds, vds, **wire)
            matched = unit_currents(t, corner, l_um, w_um, current, vds, None, **wire)
            degeneration = at_table["gm_id"] * current * wire.get("r_s", 0.0)
            row[view] = {
                "vref": at_table["vref"], "gm_id": at_table["gm_id"], "gds_id": at_table["gds_id"],
                "ratio_err_pct": 100 * at_table["err"], "matched_pct": 100 * matched["err"],
                "sigma_pct": 100 * ratio_sigma(kit, prm, at_table["gm_id"], view, degeneration),
            }
        out[corner] = row
    return {"current": current, "vds": vds, "geometry": geo, "bus": bus, "corners": out}


def row_limits(kit: str, corners: dict) -> dict:
    """Limits of the rows from the hand figures of every corner and view: windows about the least
    and greatest V(REF), ratio error and matched ratio error, and the sigma at tt."""
    if "tt" not in corners:
        raise MirrorError("no corner tt for the mismatch row")
    views = [v for c in corners.values() for v in c.values()]
    if not views:
        raise MirrorError("no views")
    errs = [v["ratio_err_pct"] for v in views]
    spread = RATIO_MARGIN[kit] * max(abs(e) for e in errs)
    matched = [v["matched_pct"] for v in views]
    vref = [v["vref"] for v in views]
    return {
        "vref": (min(vref) - VREF_MARGIN_V, max(vref) + VREF_MARGIN_V),
        "ratio_err": (min(errs) - spread, max(errs) + spread),
        "matched": (WIRING_FACTOR * min(min(matched), 0.0) - MATCHED_FLOOR_PCT,
                    WIRING_FACTOR * max(max(matched), 0.0) + MATCHED_FLOOR_PCT),
        "sigma": SIGMA_MARGIN * max(v["sigma_pct"] for v in corners["tt"].values()),
    }


def report(kit: str, figures: dict) -> str:
    g, b = figures["geometry"], figures["bus"]
    lines = [f"mirror hand figures, {kit}: unit current {1e6 * figures['current']:.2f} uA, output at "
             f"{figures['vds']:g} V (the table's Vds) or at V(REF), reference at Vds = Vgs",
             f"wiring: pattern {b['pattern']}, pitch {g['pitch']:.3f} um, {g['source_columns']} source and "
             f"{g['drain_columns']} drain columns per unit of {g['column_ohm']:.1f} ohm each by hand "
             f"({g['column_ohm_magic']:.1f} ohm as Magic may give them); S bus at the reference's sources "
             f"{1e3 * b['v_a']:.4f} mV, at the output's {1e3 * b['v_b']:.4f} mV",
             "",
             "| corner | view | vref (V) | gm/Id (/V) | gds/Id (/V) | ratio_err (%) | ratio_err_matched (%) | sigma (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, row in figures["corners"].items():
        for view, v in row.items():
            lines.append(f"| {name} | {view} | {v['vref']:.4f} | {v['gm_id']:.2f} | {v['gds_id']:.4f} | "
                         f"{v['ratio_err_pct']:.3f} | {v['matched_pct']:.3f} | {v['sigma_pct']:.3f} |")
    lim = row_limits(kit, figures["corners"])
    lines += ["",
              f"rows: vref {lim['vref'][0]:.3f} to {lim['vref'][1]:.3f} V, ratio_err {lim['ratio_err'][0]:.3f} "
              f"to {lim['ratio_err'][1]:.3f} %, ratio_err_matched {lim['matched'][0]:.3f} to {lim['matched'][1]:.3f} %, "
              f"sigma at tt at most {lim['sigma']:.3f} %"]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sibrf.sizing.mirror",
                                 description="Hand figures of the current mirror's test instance.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--params", type=Path, help="params.toml of the test instance")
    a = ap.parse_args(argv)
    try:
        upmixer.kit_design(a.kit)
        prm = read_params(a.params or params_path(a.kit))
        print(report(a.kit, hand_figures(a.kit, prm)))
    except (ValueError, OSError, RuntimeError) as e:
        print(f"mirror: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
