"""Probe: the quad generator at six other sizes, for a scratch run of signoff's layout checks.

Writes OUT/qv1..qv6.gds, the SPICE that each must match (from sibrf.primitives.quad.netlist, so
this checks drawing against the generator's own intent, not a hand-written schematic) and
OUT/sweep.toml, a configuration for `signoff run OUT/sweep.toml --only drc,lvs,pex`, run from the
repository root. Not part of CI; doc/quad-sky130.md and doc/quad-sg13g2.md give its results.
Run: python doc/probes/quad_sweep.py OUT [sky130|sg13g2]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sibrf import kits  # noqa: E402
from sibrf.primitives import quad  # noqa: E402

# kit: name: (L nm, fingers per unit, finger width nm of M11, M13, M14, finger width nm of M12)
SIZES = {
    "sky130": {
        "qv1": (150, 1, 420, 420), "qv2": (150, 2, 420, 420), "qv3": (180, 3, 700, 700),
        "qv4": (500, 2, 2000, 1000), "qv5": (150, 6, 1500, 750), "qv6": (150, 1, 840, 420),
    },
    "sg13g2": {
        "qv1": (130, 1, 300, 300), "qv2": (130, 2, 300, 300), "qv3": (160, 3, 700, 700),
        "qv4": (500, 2, 2000, 1000), "qv5": (130, 6, 1500, 750), "qv6": (130, 1, 600, 300),
        "qv7": (135, 5, 305, 305), "qv8": (130, 3, 5000, 2500),
    },
}


def main(out, kit="sky130"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = SIZES[kit]
    for name, (l, nf, wf, w12) in sizes.items():
        k = kits.get(kit)
        w = {"M11": wf, "M12": w12, "M13": wf, "M14": wf}
        quad.make(k, l, nf, w, name=name)
        k.layout.write(str(out / f"{name}.gds"))
        (out / f"{name}.spice").write_text(quad.netlist(kit, l, nf, w, name=name))
    (out / "sweep.toml").write_text(
        f'include = "signoff/primitives-{kit}.limits.toml"\nname = "primitives-{kit}"\n'
        f'[library]\ncells = {list(sizes)!r}\nlayout = "{out}/{{cell}}.gds"\n'
        f'schematic = "{out}/{{cell}}.spice"\nparasitics = "rc"\n'.replace("'", '"'))
    print(f"wrote {len(sizes)} layouts and {out / 'sweep.toml'}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] and sys.argv[2] not in SIZES:
        sys.exit("usage: python doc/probes/quad_sweep.py OUT [sky130|sg13g2]")
    main(*sys.argv[1:])
