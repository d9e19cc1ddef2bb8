"""Probe: a primitive's generator at other sizes, for a scratch run of signoff's layout checks.

Writes OUT/NAME.gds for each size, the SPICE that each must match (from the primitive's own
netlist function, so this checks drawing against the generator's intent, not a hand-written
schematic) and OUT/sweep.toml, a configuration for `signoff run OUT/sweep.toml --only drc,lvs,pex`,
run from the repository root. Not part of CI; the datasheet notes give its results.
Run: python doc/probes/sweep.py OUT [sky130|sg13g2] [quad|pair|mirror]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sibrf import kits  # noqa: E402
from sibrf.primitives import mirror, pair, quad  # noqa: E402

# quad: (L nm, fingers per unit, finger width nm of M11, M13, M14, finger width nm of M12)
# pair: (L nm, fingers per unit, finger width nm, units of each device, rows, common source)
# mirror: (L nm, fingers per unit, finger width nm, ratio, mult, reference diode-connected)
SIZES = {
    ("quad", "sky130"): {
        "qv1": (150, 1, 420, 420), "qv2": (150, 2, 420, 420), "qv3": (180, 3, 700, 700),
        "qv4": (500, 2, 2000, 1000), "qv5": (150, 6, 1500, 750), "qv6": (150, 1, 840, 420),
    },
    ("quad", "sg13g2"): {
        "qv1": (130, 1, 300, 300), "qv2": (130, 2, 300, 300), "qv3": (160, 3, 700, 700),
        "qv4": (500, 2, 2000, 1000), "qv5": (130, 6, 1500, 750), "qv6": (130, 1, 600, 300),
        "qv7": (135, 5, 305, 305), "qv8": (130, 3, 5000, 2500),
    },
    ("pair", "sky130"): {
        "pv1": (150, 1, 420, 2, 2, True), "pv2": (150, 1, 420, 4, 1, True), "pv3": (500, 2, 1000, 4, 2, False),
        "pv4": (180, 3, 700, 2, 1, False), "pv5": (1000, 1, 5000, 6, 2, True),
    },
    ("pair", "sg13g2"): {
        "pv1": (130, 1, 300, 2, 2, True), "pv2": (130, 1, 300, 4, 1, True), "pv3": (500, 2, 1000, 4, 2, False),
        "pv4": (160, 3, 700, 2, 1, False), "pv5": (1000, 1, 5000, 6, 2, True),
    },
    ("mirror", "sky130"): {
        "mv1": (150, 1, 420, (1, 1), None, True), "mv2": (500, 2, 1000, (2, 3), None, True),
        "mv3": (150, 1, 420, (1, 4), None, False), "mv4": (1000, 4, 2000, (4, 8), None, True),
        "mv5": (180, 3, 700, (3, 2), None, False), "mv6": (150, 1, 420, (1, 2), 2, True),
    },
    ("mirror", "sg13g2"): {
        "mv1": (130, 1, 300, (1, 1), None, True), "mv2": (500, 2, 1000, (2, 3), None, True),
        "mv3": (130, 1, 300, (1, 4), None, False), "mv4": (1000, 4, 2000, (4, 8), None, True),
        "mv5": (160, 3, 700, (3, 2), None, False), "mv6": (130, 1, 300, (1, 2), 2, True),
    },
}


def draw(primitive, kit, name, size):
    k = kits.get(kit)
    if primitive == "quad":
        l, nf, wf, w12 = size
        w = {"M11": wf, "M12": w12, "M13": wf, "M14": wf}
        quad.make(k, l, nf, w, name=name)
        return k, quad.netlist(kit, l, nf, w, name=name)
    if primitive == "pair":
        l, nf, wf, units, rows, common = size
        pair.make(k, l, nf, wf, units, rows, common_source=common, name=name)
        return k, pair.netlist(kit, l, nf, wf, units, common, name=name)
    l, nf, wf, ratio, mult, diode = size
    mirror.make(k, l, nf, wf, ratio, mult, diode=diode, name=name)
    return k, mirror.netlist(kit, l, nf, wf, ratio, mult, diode, name=name)


def main(out, kit="sky130", primitive="quad"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = SIZES[(primitive, kit)]
    for name, size in sizes.items():
        k, spice = draw(primitive, kit, name, size)
        k.layout.write(str(out / f"{name}.gds"))
        (out / f"{name}.spice").write_text(spice)
    (out / "sweep.toml").write_text(
        f'include = "signoff/primitives-{kit}.limits.toml"\nname = "primitives-{kit}"\n'
        f'[library]\ncells = {list(sizes)!r}\nlayout = "{out}/{{cell}}.gds"\n'
        f'schematic = "{out}/{{cell}}.spice"\nparasitics = "rc"\n'.replace("'", '"'))
    print(f"wrote {len(sizes)} layouts and {out / 'sweep.toml'}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4) or (tuple(sys.argv[3:4] or ["quad"]) + tuple(sys.argv[2:3] or ["sky130"])) \
            not in SIZES:
        sys.exit("usage: python doc/probes/sweep.py OUT [sky130|sg13g2] [quad|pair|mirror]")
    main(*sys.argv[1:])
