"""The up-mixer's cells, drawn from the design's sizes.spice with sibrf's primitives."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import kits
from ..primitives import ring
from ..sizing.upmixer import read_sizes

CELLS = ("vi_converter", "load")


def draw(kit, cell: str, sizes: dict, groups: list):
    if cell == "vi_converter":
        from .vi_converter import draw as draw_cell
    elif cell == "load":
        from .load import draw as draw_cell
    else:
        raise ValueError(f"up-mixer has no cell {cell!r}; known: {', '.join(CELLS)}")
    return draw_cell(kit, sizes, groups)


def build(kit_name: str, cell: str, out, sizes_path=None) -> Path:
    """Draw one cell into its own GDS and write its ring manifest beside it."""
    sizes_path = Path(sizes_path or f"designs/upmixer/{kit_name}/sizes.spice")
    sizes = read_sizes(sizes_path)
    kit = kits.get(kit_name)
    groups: list = []
    top = draw(kit, cell, sizes, groups)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(out))
    ring.write_manifest(ring.manifest_path(out), kit.NAME, top.name, groups, kit.layout.dbu)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Draw a cell of the up-mixer from the design's sizes.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell", required=True, choices=CELLS)
    ap.add_argument("--sizes", help="sizes.spice (default designs/upmixer/KIT/sizes.spice)")
    ap.add_argument("--out", help="GDS (default build/gds/upmixer-KIT/CELL.gds)")
    a = ap.parse_args(argv)
    out = a.out or f"build/gds/upmixer-{a.kit}/{a.cell}.gds"
    try:
        build(a.kit, a.cell, out, a.sizes)
    except (OSError, ValueError) as e:
        print(f"upmixer: {e}", file=sys.stderr)
        return 1
    print(f"upmixer: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
