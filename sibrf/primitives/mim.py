"""One MIM capacitor, its top plate and a tab of its bottom plate labelled as pins."""

from __future__ import annotations

import sys
from pathlib import Path

from .._db import db
from .. import kits
from . import array

PORTS = ["TOP", "BOT"]
TAB_W = 2000  # bottom plate's tab, left of the plate, which carries the BOT pin


def make(kit, w: int, l: int, name: str = "cap_mim") -> "db.Cell":
    """Draw the MIM of capm w x l nm into kit.layout and return its top cell. No substrate tie: the
    plates are on met3 and met4, and the bottom plate is the one that faces the substrate."""
    dev = kit.mim(w, l)
    top = kit.new_cell(name)
    top.insert(db.CellInstArray(dev.cell.cell_index(), db.Trans()))
    (top_role, plate), = dev.terminals["top"]
    (bottom_role, bottom), = dev.terminals["bottom"]
    tab = kit.box(top, bottom_role, bottom.left - TAB_W, bottom.bottom, bottom.left, bottom.top)
    kit.label(top, top_role, "TOP", plate)
    kit.label(top, bottom_role, "BOT", tab)
    return top


def netlist(kit_name: str, w: int, l: int, name: str = "cap_mim") -> str:
    """The SPICE that the layout must match."""
    kit = kits.get(kit_name)
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", kit.spice_mim("C1", "TOP", "BOT", w, l),
                      f".ends {name}"]) + "\n"


def load_params(path) -> dict:
    return array.read_params(path, "MIM", {"kit": str, "cell": str, "w_nm": int, "l_nm": int})


def build(params_path, out_gds) -> "db.Layout":
    """Read the parameters, draw the MIM and write the GDS. A MIM needs no ring, so no manifest is written."""
    p = load_params(params_path)
    kit = kits.get(p["kit"])
    make(kit, p["w_nm"], p["l_nm"], name=p["cell"])
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(out))
    return kit.layout


def main(argv=None):
    return array.main(argv, "MIM", build)


if __name__ == "__main__":
    sys.exit(main())
