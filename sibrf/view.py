"""A picture of a layout for the docs: `python -m sibrf.view GDS PNG [--size W H]`.

All hierarchy levels shown, zoomed to fit, the default layer colours of KLayout. A missing or
unreadable GDS fails (exit 1) and writes nothing.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path


def render(gds, png, width: int = 1000, height: int = 760) -> None:
    import klayout.lay as lay  # the klayout package from PyPI carries the view classes

    g = Path(gds)
    if not g.is_file():
        raise FileNotFoundError(f"view: layout {g} is missing")
    lv = lay.LayoutView()
    lv.load_layout(str(g), True)
    if lv.cellviews() == 0 or lv.active_cellview().cell is None:
        raise ValueError(f"view: {g} holds no top cell")
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(str(png), width, height)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--size", nargs=2, type=int, default=(1000, 760))
    a = ap.parse_args(argv)
    try:
        render(a.gds, a.png, *a.size)
    except Exception as e:  # noqa: BLE001 - any failure of reading or drawing fails the command
        print(f"view: {e}", file=sys.stderr)
        return 1
    print(f"view: wrote {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
