"""Hand figures of a resistor array's test instance: each letter's resistance at the locked corners
and temperatures, the ratio of two letters and its sigma from the kit's mismatch of one unit."""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from pathlib import Path

from sibrf import kits, place
from sibrf.primitives import resistors as res_cell

ROOT = Path(__file__).resolve().parents[2]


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


def letter_ohm(kit, prm: dict, letter: str, corner: str = "typical", temp: float = 27.0) -> float:
    """Resistance between a letter's two ends: its units in series or in parallel. The heads' met1
    stubs and met2 tracks are left out (below 0.1 % for the test instances, doc/resistors.md)."""
    if letter not in prm["letters"]:
        raise ResistorError(f"{prm['cell']} has no resistor {letter!r}")
    connect, n = units_of(prm)[letter]
    r = kit.res_ohm(prm["kind"], prm["w_nm"], prm["l_nm"], corner, temp)
    return n * r if connect == "series" else r / n


def ratio_sigma(kit, prm: dict, num: str, den: str) -> float:
    """Sigma of (R_num / R_den) / mean - 1, a fraction: each unit varies alone with the kit's
    sigma, so a letter of n units, in series or in parallel alike, varies by sigma / sqrt(n)."""
    s = kit.res_mismatch(prm["kind"], prm["w_nm"], prm["l_nm"])
    u = units_of(prm)
    return s * math.sqrt(1 / u[num][1] + 1 / u[den][1])


def hand_figures(kit_name: str, prm: dict, limits: Path | None = None) -> dict:
    kit = kits.get(kit_name)
    out = {"corners": {}, "ratio": None}
    for name, (rc, temp) in corners(kit_name, limits).items():
        out["corners"][name] = {ch: letter_ohm(kit, prm, ch, rc, temp) for ch in prm["letters"]}
    if len(prm["letters"]) == 2:
        den, num = sorted(prm["letters"], key=lambda ch: letter_ohm(kit, prm, ch))
        out["ratio"] = {"num": num, "den": den,
                        "value": letter_ohm(kit, prm, num) / letter_ohm(kit, prm, den),
                        "sigma": ratio_sigma(kit, prm, num, den)}
    return out


def report(kit: str, prm: dict, fig: dict) -> str:
    lines = [f"{prm['cell']}: {prm['kind']} W {prm['w_nm'] / 1000:g} um L {prm['l_nm'] / 1000:g} um, "
             f"pattern {prm['pattern']}"]
    for name, vals in fig["corners"].items():
        lines.append(f"  {name:8s} " + "  ".join(f"R_{ch} {v:.2f} ohm" for ch, v in vals.items()))
    if fig["ratio"]:
        r = fig["ratio"]
        lines.append(f"  ratio R_{r['num']} / R_{r['den']} {r['value']:.4f}, "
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
