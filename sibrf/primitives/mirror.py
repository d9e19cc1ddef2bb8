"""A current mirror of ratio n:m from unit transistors, interdigitated about its centre (letters A, B)."""

from __future__ import annotations

import sys

from .. import kits, place
from . import array

PORTS = ["REF", "OUT", "S", "VSS"]            # reference diode-connected: its gate is REF
PORTS_GATE = ["G", "REF", "OUT", "S", "VSS"]  # gate apart from the reference drain


def units_for(ratio, mult: int | None = None) -> tuple[int, int]:
    """Unit counts of the reference and the output for `ratio` (n, m): each times `mult`, or, when
    mult is None, the smallest of 1 and 2 that one row can centre."""
    if (not isinstance(ratio, (list, tuple)) or len(ratio) != 2
            or any(not isinstance(v, int) or isinstance(v, bool) or v < 1 for v in ratio)):
        raise place.PatternError(f"mirror ratio {ratio!r}: give two whole numbers of at least 1")
    n, m = ratio
    if mult is None:
        mult = 2 if n % 2 and m % 2 else 1
    if not isinstance(mult, int) or isinstance(mult, bool) or mult < 1:
        raise place.PatternError(f"mirror: mult = {mult!r} is no whole number of at least 1")
    return n * mult, m * mult


def pattern_for(ratio, mult: int | None = None) -> str:
    n, m = units_for(ratio, mult)
    return place.with_dummies(place.interdigitate(n, m))


def check_pattern(pattern: str, n: int, m: int) -> None:
    place.check_units("mirror", pattern, {"A": n, "B": m}, "one row", (1,))


def nets(diode: bool = True) -> dict:
    g = "REF" if diode else "G"
    return {"A": ("REF", g, "S"), "B": ("OUT", g, "S")}


def make(kit, l: int, nf: int, wf: int, ratio=(1, 4), mult: int | None = None, pattern: str | None = None,
         diode: bool = True, name: str = "mirror", groups: list | None = None) -> "db.Cell":
    """Draw the mirror into kit.layout and return its top cell: MA (A, the reference) and MB (B,
    the output), units of nf fingers of width wf. With `diode`, MA's drain and the gate bus are
    one net REF, joined by straps at both sides."""
    n, m = units_for(ratio, mult)
    pattern = pattern or place.with_dummies(place.interdigitate(n, m))
    check_pattern(pattern, n, m)
    g = "REF" if diode else "G"
    return array.draw(kit, name, pattern, nets(diode), {"A": wf, "B": wf}, l, nf, [g], ["S", "REF", "OUT"],
                      PORTS if diode else PORTS_GATE, group="mirror", groups=groups)


def netlist(kit_name: str, l: int, nf: int, wf: int, ratio=(1, 4), mult: int | None = None,
            diode: bool = True, name: str = "mirror") -> str:
    """The SPICE that the layout must match, one instance per unit (dummies left out)."""
    kit = kits.get(kit_name)
    n, m = units_for(ratio, mult)
    units_list = [(f"{dev}{u}", *nets(diode)[ch], wf, l, nf)
                  for ch, dev, k in (("A", "MA", n), ("B", "MB", m)) for u in range(k)]
    return array.spice(kit, name, PORTS if diode else PORTS_GATE, units_list)


def load_params(path) -> dict:
    data = array.read_params(path, "mirror", {"kit": str, "cell": str, "l_nm": int, "nf": int, "wf_nm": int,
                                              "ratio": list})
    units_for(data["ratio"])
    return data


def build(params_path, out_gds):
    return array.build(params_path, out_gds, load_params,
                       lambda kit, p, groups: make(kit, p["l_nm"], p["nf"], p["wf_nm"], tuple(p["ratio"]),
                                                   name=p["cell"], groups=groups))


def main(argv=None):
    return array.main(argv, "mirror", build)


if __name__ == "__main__":
    sys.exit(main())
