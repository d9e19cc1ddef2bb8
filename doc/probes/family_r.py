"""Probe: rerun one signoff run of the vi bench with the extracted resistance of some nets shorted."""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from sibrf.extracted import family


def short(cells: str, nets: set) -> str:
    out = []
    for line in cells.splitlines():
        w = line.split()
        if line.startswith("Rw") and family(w[1]) in nets:
            line = f"{w[0]} {w[1]} {w[2]} 0.001"
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="a run folder of `signoff sim ... vi` (run.sp, cells.spice)")
    ap.add_argument("out", help="scratch folder")
    ap.add_argument("--iref", type=float, default=1.0, help="scale of the bench's reference current")
    ap.add_argument("groups", nargs="+", help="net sets to short, comma-separated (none: as extracted)")
    a = ap.parse_args()
    src = Path(a.run)
    deck = (src / "run.sp").read_text()
    if a.iref != 1.0:
        if "Iref VDD IBIAS {i_ref}" not in deck:
            sys.exit("no reference current line in the deck")
        deck = deck.replace("Iref VDD IBIAS {i_ref}", f"Iref VDD IBIAS {{i_ref*{a.iref}}}")
    cells = (src / "cells.spice").read_text()
    print("| nets shorted | gm_88 (mS) | hd3 (dBc) | hd3_264 (dBc) | tail (mA) |")
    print("|---|---|---|---|---|")
    for g in a.groups:
        nets = set() if g == "none" else {n.lower() for n in g.split(",")}
        run = Path(a.out) / g.replace(",", "_")
        shutil.rmtree(run, ignore_errors=True)
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(short(cells, nets))
        (run / "run.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=(run / "run.log").open("w"),
                       stderr=subprocess.STDOUT, check=True)
        post = subprocess.run([sys.executable, "-m", "sibrf.bench.vi", str(run / "vi.dat"), "--bench", "vi"],
                              capture_output=True, text=True, check=True).stdout
        f = dict(line.split(" = ") for line in post.splitlines() if " = " in line)
        print(f"| {g} | {float(f['gm_88_ms']):.2f} | {float(f['hd3_dbc']):.1f} | {float(f['hd3_264_dbc']):.1f} "
              f"| {float(f['tail_ma']):.3f} |")


if __name__ == "__main__":
    main()
