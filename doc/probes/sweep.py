import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sibrf import kits  # noqa: E402
from sibrf.primitives import mirror, pair, quad  # noqa: E402
from sibrf.sizing import mirror as mirror_hand  # noqa: E402
from sibrf.sizing import pair as pair_hand  # noqa: E402
from sibrf.sizing import upmixer  # noqa: E402

USAGE = """usage: python doc/probes/sweep.py OUT [sky130|sg13g2] [quad|pair|mirror|fingers]
       python doc/probes/sweep.py OUT [sky130|sg13g2] table RUN   (after signoff run and sim of OUT/sweep.toml)"""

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


# FINGER SWEEP
# fingers per unit of each group; unit W, L and units come from the sizing's sizes.spice
FINGERS = {
    "sky130": {"input": (1, 2, 5, 10), "mirror": (1, 2, 4)},
    "sg13g2": {"input": (8, 9, 12, 16, 18, 24), "mirror": (4, 8)},
}
PRIMITIVE = {"input": "pair", "mirror": "mirror"}
MIRROR_RATIO = (1, 4)
HEADER = "group,nf,wf_um,figure,extracted,hand,error_pct,run"


def finger_points(kit):
    """(cell, group, L nm, nf, finger width nm, units) of every point; a W that nf fingers cannot
    split on the kit's grid raises."""
    sizes = upmixer.read_sizes(ROOT / "designs" / "upmixer" / kit / "sizes.spice")
    grid = kits.get(kit).GRID
    points = []
    for group, counts in FINGERS[kit].items():
        l = round(1000 * sizes[f"{group}_l"])
        w = round(1000 * sizes[f"{group}_wf"] * sizes[f"{group}_nf"])
        units = round(sizes[f"{group}_units"]) if group == "input" else None
        for nf in counts:
            if w % nf or (w // nf) % grid:
                raise ValueError(f"{kit} {group}: W = {w} nm in {nf} fingers is off the {grid} nm grid")
            points.append((f"{PRIMITIVE[group]}_{kit}_nf{nf}", group, l, nf, w // nf, units))
    return points


def draw_point(kit, point):
    cell, group, l, nf, wf, units = point
    k = kits.get(kit)
    if group == "input":
        pair.make(k, l, nf, wf, units, name=cell)
        return k, pair.netlist(kit, l, nf, wf, units, name=cell)
    mirror.make(k, l, nf, wf, MIRROR_RATIO, name=cell)
    return k, mirror.netlist(kit, l, nf, wf, MIRROR_RATIO, name=cell)


def bench_deck(kit, group, cell):
    """The test instance's bench with the point's cell in its place."""
    deck = (ROOT / "benches" / kit / f"{PRIMITIVE[group]}.sp").read_text()
    instance = f"pair_1_{kit}" if group == "input" else f"mirror_1to4_{kit}"
    include = f".include ../../tests/cases/{instance}/{instance}.spice"
    if include not in deck:
        raise ValueError(f"benches/{kit}/{PRIMITIVE[group]}.sp no longer includes {instance}")
    return deck.replace(include, f".include {cell}.spice").replace(instance, cell)


def fingers(out, kit):
    points = finger_points(kit)
    drawn = []
    for point in points:
        cell, group = point[:2]
        (out / f"{cell}.refused").unlink(missing_ok=True)
        try:
            k, spice = draw_point(kit, point)
        except ValueError as e:
            (out / f"{cell}.refused").write_text(f"{e}\n")
            print(f"{cell}: not drawn: {e}")
            continue
        k.layout.write(str(out / f"{cell}.gds"))
        (out / f"{cell}.spice").write_text(spice)
        (out / f"{cell}.sp").write_text(bench_deck(kit, group, cell))
        drawn.append(cell)
    benches = "".join(f'\n[[bench]]\nname = "{c}"\ndeck = "{out}/{c}.sp"\n' for c in drawn)
    (out / "sweep.toml").write_text(
        f'include = "signoff/primitives-{kit}.limits.toml"\nname = "sweep-fingers-{kit}"\n'
        f'[library]\ncells = {drawn!r}\nlayout = "{out}/{{cell}}.gds"\n'
        f'schematic = "{out}/{{cell}}.spice"\nparasitics = "rc"\n'.replace("'", '"') + benches)
    print(f"wrote {len(drawn)} of {len(points)} points and {out / 'sweep.toml'}")


def sim_figures(path):
    """{bench: {figure: value}} from the printout of signoff sim at tt."""
    if not path.is_file():
        raise ValueError(f"{path} is missing; save the printout of signoff sim there")
    text = path.read_text()
    if "Extracted netlists" not in text:
        raise ValueError(f"{path} is no printout of signoff sim on the extracted netlists")
    out = {}
    for line in text.splitlines():
        head, _, rest = line.partition(" tt: ")
        if rest and " " not in head:
            out[head] = {k: float(v) for k, v in (w.split("=") for w in rest.split(", "))}
    return out


def check_status(report, cell):
    """drc, lvs and pex of `cell` in a signoff report, each 'pass', 'fail' or 'not run'."""
    status = []
    for check in ("drc", "lvs", "pex"):
        items = {i["name"]: i["status"] for i in report["checks"].get(check, {}).get("items", [])}
        status.append(items.get(cell, "not run"))
    return status


def hand(kit, group, l, nf, wf, units):
    """Hand figures at tt: gm (mS) and wiring offset (mV) of the pair, ratio errors (%) and V(REF)
    of the mirror in its extracted view (contacts, columns and S bus by hand)."""
    prm = {"kit": kit, "l_nm": l, "nf": nf, "wf_nm": wf}
    if group == "input":
        tt = pair_hand.hand_figures(kit, {**prm, "units": units})["corners"]["tt"]
        return {"gm_ms": 1e3 * tt["gm"], "vos_mv": 1e3 * tt["wiring"]["straps"]["total"]}
    tt = mirror_hand.hand_figures(kit, {**prm, "ratio": list(MIRROR_RATIO)})["corners"]["tt"]["extracted"]
    return {"ratio_err_pct": tt["ratio_err_pct"], "ratio_err_matched_pct": tt["matched_pct"], "vref_v": tt["vref"]}


def table(out, kit, run):
    """designs/upmixer/K/fingers.csv from the run of OUT/sweep.toml and the printout of its sim in
    OUT/sim.log; a point that was not drawn or did not pass drc, lvs and pex is a comment line."""
    report = json.loads(Path(f"build/signoff/sweep-fingers-{kit}/report.json").read_text())
    figures = sim_figures(out / "sim.log")
    lines = [f"# generated by `python doc/probes/sweep.py OUT {kit} table RUN` from the finger sweep", HEADER]
    for cell, group, l, nf, wf, units in finger_points(kit):
        refused = out / f"{cell}.refused"
        if refused.is_file():
            lines.append(f"# {group} nf {nf}: not drawn, {refused.read_text().strip()}")
            continue
        status = check_status(report, cell)
        if status != ["pass"] * 3:
            lines.append(f"# {group} nf {nf}: drc/lvs/pex {'/'.join(status)}")
            continue
        figure = "gm_ms" if group == "input" else "ratio_err_pct"
        if figure not in figures.get(cell, {}):
            raise ValueError(f"{cell}: no {figure} in {out / 'sim.log'}")
        h = hand(kit, group, l, nf, wf, units)
        x, y = figures[cell][figure], h[figure]
        error = 100 * (x - y) / y if group == "input" else x - y
        lines.append(f"{group},{nf},{wf / 1000:g},{figure},{x:.5g},{y:.5g},{error:.3f},{run}")
        print(f"| {group} | {nf} | {wf / 1000:g} um | {'/'.join(status)} | "
              + " | ".join(f"{k} {v:.5g} (hand {h[k]:.5g})" for k, v in figures[cell].items() if k in h) + " |")
    path = ROOT / "designs" / "upmixer" / kit / "fingers.csv"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main(out, kit="sky130", mode="quad", *run):
    out = Path(out)
    if mode == "table":
        return table(out, kit, *run)
    out.mkdir(parents=True, exist_ok=True)
    if mode == "fingers":
        return fingers(out, kit)
    sizes = SIZES[(mode, kit)]
    for name, size in sizes.items():
        k, spice = draw(mode, kit, name, size)
        k.layout.write(str(out / f"{name}.gds"))
        (out / f"{name}.spice").write_text(spice)
    (out / "sweep.toml").write_text(
        f'include = "signoff/primitives-{kit}.limits.toml"\nname = "sweep-{mode}-{kit}"\n'
        f'[library]\ncells = {list(sizes)!r}\nlayout = "{out}/{{cell}}.gds"\n'
        f'schematic = "{out}/{{cell}}.spice"\nparasitics = "rc"\n'.replace("'", '"'))
    print(f"wrote {len(sizes)} layouts and {out / 'sweep.toml'}")


if __name__ == "__main__":
    args = sys.argv[1:] + ["sky130", "quad"][len(sys.argv) - 2:]
    if not 2 <= len(sys.argv) <= 5 or args[1] not in kits.KNOWN \
            or args[2] not in {m for m, _ in SIZES} | {"fingers", "table"} or (len(args) == 4) != (args[2] == "table"):
        sys.exit(USAGE)
    try:
        main(*args)
    except (OSError, ValueError) as e:
        sys.exit(f"sweep: {e}")
