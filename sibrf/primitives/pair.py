"""Two matched transistors M1, M2 of equal units in a common-centroid pattern (letters A, B)."""

from __future__ import annotations

import sys

from .. import kits, place
from . import array

PORTS = ["G1", "G2", "D1", "D2", "S", "VSS"]
PORTS_SPLIT = ["G1", "G2", "D1", "D2", "S1", "S2", "VSS"]
SWAP = {"D1": "D2", "D2": "D1", "S1": "S2", "S2": "S1", "S": "S"}


def pattern_for(units: int, rows: int = 2) -> str:
    """`units` units of each device with a dummy at each row end: in two rows the upper row is the
    lower reversed (xABABx/xBABAx), in one row a mirror-symmetric interdigitation (xBAABx)."""
    if rows == 2:
        return place.with_dummies(place.cross_rows(units, units))
    if rows == 1:
        return place.with_dummies(place.interdigitate(units, units))
    raise place.PatternError(f"pair: rows = {rows}; a pair is drawn in one or two rows")


def check_pattern(pattern: str, units: int) -> None:
    place.check_units("pair", pattern, {"A": units, "B": units}, "one or two rows", (1, 2))


def nets(common_source: bool = True) -> dict:
    s1, s2 = ("S", "S") if common_source else ("S1", "S2")
    return {"A": ("D1", "G1", s1), "B": ("D2", "G2", s2)}


def ports(common_source: bool = True, rings=array.RINGS) -> list:
    """The pins in order: the pair's own, then the nets of rings outside the p+ ring on VSS."""
    own = PORTS if common_source else PORTS_SPLIT
    return own + [n for _, n in rings if n not in own]


def make(kit, l: int, nf: int, wf: int, units: int = 4, rows: int = 2, pattern: str | None = None,
         common_source: bool = True, name: str = "pair", rings=array.RINGS,
         groups: list | None = None) -> "db.Cell":
    """Draw the pair into kit.layout and return its top cell: M1 (A) and M2 (B), `units` units of
    nf fingers of width wf each. With two rows, each device's buses lie nearer the row in one row
    and farther in the other, so the routing is alike for both. `rings` are (kind, net) from
    inside out; `groups` collects the ring group for the manifest."""
    pattern = pattern or pattern_for(units, rows)
    check_pattern(pattern, units)
    n = nets(common_source)
    sources = ["S"] if common_source else ["S1", "S2"]
    lower = sources + ["D1", "D2"]
    sd = [lower, [SWAP[x] for x in lower]] if len(place.parse(pattern)) == 2 else lower
    return array.draw(kit, name, pattern, n, {"A": wf, "B": wf}, l, nf, ["G1", "G2"], sd,
                      ports(common_source, rings), rings, "pair", groups)


def netlist(kit_name: str, l: int, nf: int, wf: int, units: int = 4, common_source: bool = True,
            name: str = "pair", rings=array.RINGS) -> str:
    """The SPICE that the layout must match, one instance per unit (dummies left out)."""
    kit = kits.get(kit_name)
    units_list = [(f"{dev}{'abcdefghijklmnop'[u]}", *nets(common_source)[ch], wf, l, nf)
                  for ch, dev in (("A", "M1"), ("B", "M2")) for u in range(units)]
    return array.spice(kit, name, ports(common_source, rings), units_list)


def load_params(path) -> dict:
    data = array.read_params(path, "pair", {"kit": str, "cell": str, "l_nm": int, "nf": int, "wf_nm": int,
                                            "units": int})
    data["rings"] = array.read_rings(data, path, "pair")
    return data


def build(params_path, out_gds):
    return array.build(params_path, out_gds, load_params,
                       lambda kit, p, groups: make(kit, p["l_nm"], p["nf"], p["wf_nm"], p["units"], name=p["cell"],
                                                   rings=p["rings"], groups=groups))


def main(argv=None):
    return array.main(argv, "pair", build)


if __name__ == "__main__":
    sys.exit(main())
