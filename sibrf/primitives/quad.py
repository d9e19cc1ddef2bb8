"""The Gilbert cell's switching quartet, M11..M14, in a cross-quad (pattern PATTERN)."""

from __future__ import annotations

import sys

from .. import kits, place
from ..kits.base import KitError
from . import array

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


def load_params(path) -> dict:
    """Read a test instance's parameter file; a missing, garbled or incomplete file raises."""
    data = array.read_params(path, "quad", {"kit": str, "cell": str, "l_nm": int, "nf": int, "units": int,
                                            "wf_nm": dict})
    for sw in NETS:
        v = data["wf_nm"].get(sw)
        if not isinstance(v, int) or isinstance(v, bool):
            raise ValueError(f"quad parameter file {path}: wf_nm.{sw} = {v!r} is missing or no integer")
    extra = set(data["wf_nm"]) - set(NETS)
    if extra:
        raise ValueError(f"quad parameter file {path}: wf_nm has unknown switches {sorted(extra)}")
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


def make(kit, l: int, nf: int, wf: dict, units: int = 2, pattern: str = PATTERN,
         name: str = "quad", groups: list | None = None) -> "db.Cell":
    """Draw the quad into kit.layout and return its top cell. `wf` maps M11..M14 to finger widths
    (nm). Every size is checked by the kit before anything is drawn."""
    for sw in NETS:
        if sw not in wf:
            raise KitError(f"quad: no finger width for {sw}")
    _check(pattern, units)
    return array.draw(kit, name, pattern, {ch: NETS[sw] for ch, sw in SYMBOLS.items()},
                      {ch: wf[sw] for ch, sw in SYMBOLS.items()}, l, nf, GATE_BUSES, SD_BUSES, PORTS,
                      group="quad", groups=groups)


def netlist(kit_name: str, l: int, nf: int, wf: dict, units: int = 2, name: str = "quad") -> str:
    """The SPICE that the layout must match, from the same parameters (one instance per unit;
    the dummies, shorted to VSS, are left out)."""
    kit = kits.get(kit_name)
    return array.spice(kit, name, PORTS, [(f"{sw}{'abcdefgh'[u]}", d, g, s, wf[sw], l, nf)
                                          for sw, (d, g, s) in NETS.items() for u in range(units)])


def build(params_path, out_gds):
    return array.build(params_path, out_gds, load_params,
                       lambda kit, p, groups: make(kit, p["l_nm"], p["nf"], p["wf_nm"], p["units"], name=p["cell"],
                                                   groups=groups))


def main(argv=None):
    return array.main(argv, "quad", build)


if __name__ == "__main__":
    sys.exit(main())
