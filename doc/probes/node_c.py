"""Probe: the converter's node X and the load's RF node, hand device capacitance against extracted wiring."""
import argparse
import math

from sibrf import extracted
from sibrf.sizing import gmid, upmixer


def x_parts(d, t, corner):
    """Device capacitance at X (F) as the sizing's pole counts it: mirror gates, M1 and MP1 drains."""
    dv = d.devices
    m1, m3, m7, mp = dv["input"], dv["mirror"], dv["output"], dv["source"]
    n = upmixer.converter_nodes(d, t, corner, d.i_1)
    p3 = t.point(corner, "nfet", m3.l, n["G"])
    p1 = t.point(corner, "nfet", m1.l, t.vgs_for_id(corner, "nfet", m1.l, d.i_1 / m1.w))
    pp = t.point(corner, "pfet", mp.l, t.vgs_for_id(corner, "pfet", mp.l, d.i_1 / mp.w))
    return {"mirror gates": (m3.w + m7.w) * p3["cgg"], "drains": m1.w * p1["cgd"] + mp.w * pp["cdd"]}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--kit", default="sky130")
    ap.add_argument("--vi", required=True, help="extracted netlist of vi_converter")
    ap.add_argument("--load", help="extracted netlist of load")
    a = ap.parse_args()
    d = upmixer.size(a.kit)
    t = gmid.load(a.kit)
    wiring = extracted.net_capacitance(extracted.capacitors(a.vi), ["XP", "XN", "AP", "AN", "S1", "S2"])
    print("| net | wiring (fF) |")
    print("|---|---|")
    for n, c in wiring.items():
        print(f"| {n} | {c * 1e15:.1f} |")
    print()
    print("| corner | X devices (fF) | X wiring, worse side (fF) | f_x hand (MHz) | f_x with wiring (MHz) |")
    print("|---|---|---|---|---|")
    cw = max(wiring["XP"], wiring["XN"])
    for corner in upmixer.conditions(a.kit)["corners"]:
        parts = x_parts(d, t, corner)
        cx = sum(parts.values())
        f_x = upmixer.converter_pole(d, t, corner)["f_x"]
        print(f"| {corner} | {cx * 1e15:.0f} | {cw * 1e15:.0f} | {f_x / 1e6:.0f} | {f_x * cx / (cx + cw) / 1e6:.0f} |")
    if a.load:
        rf = extracted.net_capacitance(extracted.capacitors(a.load), ["RFP", "RFN"])
        budget = upmixer.kit_design(a.kit).wire_c
        print()
        print(f"load: RFP {rf['RFP'] * 1e15:.1f} fF, RFN {rf['RFN'] * 1e15:.1f} fF of extracted capacitance "
              f"(the MIM's own included where Magic extracts it as a capacitor); wiring estimate "
              f"{budget * 1e15:.0f} fF per side")
    if not math.isfinite(cw):
        raise SystemExit("no wiring at X")


if __name__ == "__main__":
    main()
