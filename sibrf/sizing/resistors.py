"""Hand figures of a resistor array's test instance: each letter's resistance at the locked corners
and temperatures, the ratio of two letters and its sigma from the kit's mismatch of one unit."""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from pathlib import Path

from sibrf import kits, place
from sibrf.kits import sg13g2 as sg13g2_kit
from sibrf.primitives import resistors as res_cell

ROOT = Path(__file__).resolve().parents[2]
VIEWS = ("schematic", "extracted")

# WIRING
# Magic's typical extraction values (the kits' Magic tech files, extract section): sheet resistance
# of met1, met2 and met3 (ohm/sq), ohm per cut of via (met1 to met2) and via2, the cut in each head
# whose resistance Magic writes (SKY130 mcon from li to met1; SG13G2 Cont on the poly), and whether
# the extracted netlist drops the model's own heads (SG13G2: signoff writes postsim=1 on rsil).
WIRING = {
    "sky130": {"met1": 0.125, "met2": 0.125, "met3": 0.047, "via": 4.5, "via2": 3.41,
               "head_cut": ("mcon", 9.3), "drops_head": False},
    "sg13g2": {"met1": 0.110, "met2": 0.088, "met3": 0.088, "via": 9.0, "via2": 9.0,
               "head_cut": ("cont", 15.0), "drops_head": True},
}


class ResistorError(ValueError):
    """A parameter or limits file, or a letter, that the hand figures cannot use."""


def corners(kit: str, limits: Path | None = None) -> dict:
    """name -> (resistor corner, temperature) of the primitives' locked corners; a corner without
    `res` is the kit's typical one."""
    path = limits or ROOT / "signoff" / f"primitives-{kit}.limits.toml"
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ResistorError(f"limits file {path}: {e}") from None
    out = {}
    for c in data.get("corner", []):
        if "name" not in c or "temp" not in c:
            raise ResistorError(f"limits file {path}: a corner without name or temp")
        out[c["name"]] = (c.get("res", "typical"), float(c["temp"]))
    if not out:
        raise ResistorError(f"limits file {path} has no corner")
    return out


def units_of(prm: dict) -> dict:
    """letter -> (connect, units)."""
    counts = place.counts(prm["pattern"])
    return {ch: (spec[0], counts[ch]) for ch, spec in prm["letters"].items()}


def letter_ohm(kit, prm: dict, letter: str, corner: str = "typical", temp: float = 27.0,
               view: str = "schematic") -> float:
    """Resistance between a letter's two ends: its units in series or in parallel. In the
    schematic view the kit's model alone; in the extracted view also the wiring that Magic writes
    (wiring_of), which does not follow the temperature."""
    if letter not in prm["letters"]:
        raise ResistorError(f"{prm['cell']} has no resistor {letter!r}")
    if view not in VIEWS:
        raise ResistorError(f"view {view!r} is none of {VIEWS}")
    connect, n = units_of(prm)[letter]
    r = kit.res_ohm(prm["kind"], prm["w_nm"], prm["l_nm"], corner, temp)
    if view == "schematic":
        return n * r if connect == "series" else r / n
    w = wiring_of(kit, prm, letter)
    r += w["unit"] - (model_heads(kit, prm, corner, temp) if WIRING[kit.NAME]["drops_head"] else 0.0)
    if connect == "series":
        return n * r + w["series"]
    return 1 / sum(1 / (r + b) for b in w["branches"])


def model_heads(kit, prm: dict, corner: str, temp: float) -> float:
    """Both heads of one SG13G2 rsil unit as its model has them (rzspec over w, with the body's
    temperature coefficients), which the extracted netlist drops."""
    if kit.NAME != "sg13g2":
        raise ResistorError(f"kit {kit.NAME}: the extracted netlist keeps the model's heads")
    tc1, tc2, tnom = sg13g2_kit.RES_TC
    dt = temp - tnom
    return 2 * sg13g2_kit.RES_HEAD * 1000 / prm["w_nm"] * (1 + tc1 * dt + tc2 * dt * dt)


def _cuts(cell, layer, box=None) -> int:
    return sum(1 for s in cell.shapes(layer).each() if box is None or box.contains(s.bbox().center()))


def wiring_of(kit, prm: dict, letter: str) -> dict:
    """The extracted view's wiring of a letter, in ohm, from the generator's own plan
    (resistors.route): 'unit', the two head cuts of one unit; 'series', the stubs, vias and met2
    of the whole chain with its two ends' tracks to their pins; 'branches', for a parallel letter,
    the same for each unit alone. A stub carries its current from the head's middle to the via, a
    track from via to via or to the pin's middle. Left out: li spreading in the SKY130 heads, the
    met3 strap of a net on both sides, and the sharing of a parallel letter's tracks."""
    c = WIRING[kit.NAME]
    rt = res_cell.route(kit, prm["kind"], prm["w_nm"], prm["l_nm"], prm["pattern"], prm["letters"], prm["ports"])
    cut_role, cut_ohm = c["head_cut"]
    head_cuts = _cuts(rt.dev.cell, kit.layer(cut_role), rt.head("lower"))
    if head_cuts < 1:
        raise ResistorError(f"{prm['cell']}: no {cut_role} in a head of the unit")
    via = kit.via_stack("met1", "met2", rt.head("lower").width(), res_cell.TRACK_W)
    vias = _cuts(via.cell, kit.layer("via"))
    tw = res_cell.TRACK_W

    def head(side, net):
        h = rt.head(side)
        y0, y1 = rt.track_y(side, net)
        return c["met1"] * abs(h.center().y - (y0 + y1) / 2) / h.width() + c["via"] / vias

    def x_of(i, side):
        return i * rt.pitch + rt.head(side).center().x

    def pin(side, net):
        x0, x1 = rt.span[side][net]
        return (x0 + x1) / 2

    def to_pin(i, side, net):
        return c["met2"] * abs(pin(side, net) - x_of(i, side)) / tw

    connect, e1, e2 = prm["letters"][letter]
    slots = [i for i, ch in enumerate(rt.row) if ch == letter]
    out = {"unit": 2 * cut_ohm / head_cuts, "series": 0.0, "branches": []}
    if connect == "parallel":
        for i in slots:
            out["branches"].append(head("lower", e1) + head("upper", e2)
                                   + to_pin(i, "lower", e1) + to_pin(i, "upper", e2))
        return out
    total = 0.0
    for j, i in enumerate(slots):
        lo, hi = rt.nets[i]
        total += head("lower", lo) + head("upper", hi)
        if j + 1 < len(slots):
            k = slots[j + 1]
            side = "lower" if rt.nets[k][0] == lo else "upper"
            total += c["met2"] * abs(x_of(k, side) - x_of(i, side)) / tw
    first, last = slots[0], slots[-1]
    total += to_pin(first, "lower", e1)
    end_side = "lower" if rt.nets[last][0] == e2 else "upper"
    total += to_pin(last, end_side, e2)
    out["series"] = total
    return out


def ratio_sigma(kit, prm: dict, num: str, den: str) -> float:
    """Sigma of (R_num / R_den) / mean - 1, a fraction: each unit varies alone with the kit's
    sigma, so a letter of n units, in series or in parallel alike, varies by sigma / sqrt(n)."""
    s = kit.res_mismatch(prm["kind"], prm["w_nm"], prm["l_nm"])
    u = units_of(prm)
    return s * math.sqrt(1 / u[num][1] + 1 / u[den][1])


def hand_figures(kit_name: str, prm: dict, limits: Path | None = None) -> dict:
    """Each letter's resistance at the locked corners in both views, and for two letters the ratio
    of the larger over the smaller (schematic view) with its sigma."""
    kit = kits.get(kit_name)
    out = {"corners": {}, "ratio": None}
    for name, (rc, temp) in corners(kit_name, limits).items():
        out["corners"][name] = {ch: {v: letter_ohm(kit, prm, ch, rc, temp, v) for v in VIEWS}
                                for ch in prm["letters"]}
    if len(prm["letters"]) == 2:
        den, num = sorted(prm["letters"], key=lambda ch: letter_ohm(kit, prm, ch))
        ext = {ch: letter_ohm(kit, prm, ch, view="extracted") for ch in (num, den)}
        out["ratio"] = {"num": num, "den": den,
                        "value": letter_ohm(kit, prm, num) / letter_ohm(kit, prm, den),
                        "extracted": ext[num] / ext[den],
                        "sigma": ratio_sigma(kit, prm, num, den)}
    return out


def report(kit: str, prm: dict, fig: dict) -> str:
    lines = [f"{prm['cell']}: {prm['kind']} W {prm['w_nm'] / 1000:g} um L {prm['l_nm'] / 1000:g} um, "
             f"pattern {prm['pattern']}; ohm, schematic / extracted"]
    for name, vals in fig["corners"].items():
        lines.append(f"  {name:8s} " + "  ".join(f"R_{ch} {v['schematic']:.3f} / {v['extracted']:.3f}"
                                                 for ch, v in vals.items()))
    if fig["ratio"]:
        r = fig["ratio"]
        lines.append(f"  ratio R_{r['num']} / R_{r['den']} {r['value']:.5f} / {r['extracted']:.5f}, "
                     f"sigma {100 * r['sigma']:.4f} %")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sibrf.sizing.resistors",
                                 description="Hand figures of a resistor array's test instance.")
    ap.add_argument("params", type=Path, help="params.toml of the test instance")
    a = ap.parse_args(argv)
    try:
        prm = res_cell.load_params(a.params)
        print(report(prm["kit"], prm, hand_figures(prm["kit"], prm)))
    except (ValueError, OSError) as e:
        print(f"resistors: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
