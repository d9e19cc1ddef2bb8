"""The planar spiral: sibrf's own square spiral on SKY130 met5 over met4, the kit's inductor2 on SG13G2."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from .._db import db
from .. import kits, spiral_model
from ..kits.base import KitError, fit_cuts, require
from . import array, ring

PORTS = ["P1", "P2", "SUB"]
RING_GAP = 2000  # spiral metal to the ring's tap, nm
RES_MODEL = "sky130_fd_pr__res_generic_m5"


def kit_name(kit) -> str:
    return kit if isinstance(kit, str) else kit.NAME


def record(kit, params: dict) -> spiral_model.Record:
    """The model record of the spiral that `params` (n, w, s, d in um) asks for, validated."""
    name = kit_name(kit)
    if params.get("kit", name) != name:
        raise KitError(f"spiral parameters are for kit {params['kit']!r}, asked for {name!r}")
    process = spiral_model.kit_process(name)
    sizes = []
    for key in ("w", "s", "d"):
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"spiral {key} = {value!r} um: must be a number")
        sizes.append(float(value))
    return spiral_model.validate(spiral_model.Record(name, process.shape, process.metal, process.underpass,
                                                     params.get("n"), *sizes))


def to_nm(value: float, what: str) -> int:
    v = round(value * 1000)
    if abs(v - value * 1000) > 1e-6:
        raise KitError(f"{what} = {value} um is not a whole number of nm")
    return v


@dataclass
class Plan:
    """The SKY130 spiral in nm about its centre. Turn k (0 innermost) has its inner edge at a[k] on
    every side. Below the centre, right of the -y axis, jog k joins turn k to turn k - 1 at x =
    jog[k]..jog[k] + w. The inner end's pad lies at jog[0], the outer end's at jog[n]. Both leads run
    down on met4 to y = -reach."""
    n: int
    w: int
    s: int
    d: int
    a: list
    jog: list
    reach: int

    @property
    def outer(self) -> int:
        return self.a[-1] + self.w

    def pads(self) -> tuple["db.Box", "db.Box"]:
        """(outer end, inner end): the plain met5 at each end of the winding."""
        w, a, jog = self.w, self.a, self.jog
        return (db.Box(jog[-1], -a[-1] - w, jog[-1] + w, -a[-1]),
                db.Box(jog[0], -a[0] - w, jog[0] + w, -a[0]))

    def leads(self) -> tuple["db.Box", "db.Box"]:
        """(P1, P2) on met4: from the outer pad, and the underpass from the inner pad."""
        outer_pad, inner_pad = self.pads()
        return (db.Box(outer_pad.left, -self.reach, outer_pad.right, outer_pad.top),
                db.Box(inner_pad.left, -self.reach, inner_pad.right, inner_pad.top))

    def winding(self) -> "db.Region":
        w, a, jog = self.w, self.a, self.jog
        region = db.Region()
        for k in range(self.n):
            o = a[k] + w
            region.insert(db.Box(jog[k + 1], -o, o, -a[k]))   # bottom, from the jog in
            region.insert(db.Box(a[k], -o, o, o))             # right
            region.insert(db.Box(-o, a[k], o, o))             # top
            region.insert(db.Box(-o, -o, -a[k], o))           # left
            region.insert(db.Box(-o, -o, jog[k] + w, -a[k]))  # bottom, to the jog out
            if k:
                region.insert(db.Box(jog[k], -o, jog[k] + w, -a[k - 1]))
        return region.merged()


def check(kit, n: int, w: int, s: int, d: int) -> None:
    """Raise KitError on a SKY130 spiral that the kit's rules or the drawing do not allow."""
    require(isinstance(n, int) and not isinstance(n, bool) and n >= 1, "n",
            f"turns n = {n!r}: a whole number of at least 1")
    kit.check_sizes(((w, "m5_w", "spiral width w"), (s, "m5_s", "spiral spacing s"), (d, None, "inner size d")))
    g = kit.GRID
    require(d % (2 * g) == 0, "x.1", f"inner size d = {d} nm: d/2, the inner edge from the centre, is off the {g} nm grid")
    room = d // 2 - (w + s) - w
    space = kit.rule("m5_s")
    require(room >= 2 * space, "m5.2",
            f"inner size d = {d} nm leaves {room} nm beside the jog from turn 1 to turn 0. The jogs keep "
            f"one met5 spacing ({space} nm) from the -y axis and from the inner turn's corner, so d must "
            f"be at least {2 * (2 * w + s + 2 * space)} nm")


def plan(kit, n: int, w: int, s: int, d: int) -> Plan:
    check(kit, n, w, s, d)
    g = kit.GRID
    a = [d // 2 + k * (w + s) for k in range(n)]
    j0 = (d // 2 - (w + s) - w) // 2 // g * g
    jog = [j0 + k * (w + s) for k in range(n + 1)]
    # one pitch past the outer turn's centre line
    reach = a[-1] + w // 2 + w + s
    reach = -(-reach // g) * g
    return Plan(n, w, s, d, a, jog, reach)


def make(kit, n: int, w: int, s: int, d: int, name: str = "spiral") -> "db.Cell":
    """Draw the spiral (sizes in nm) and its p+ ring into kit.layout and return its top cell, ports
    P1 (outer end), P2 (inner end, through the underpass) and SUB (the ring)."""
    if kit.NAME == "sg13g2":
        record(kit, {"n": n, "w": w / 1000, "s": s / 1000, "d": d / 1000})
        from . import inductor2
        return inductor2.make(kit, n, w, s, d, name)
    pl = plan(kit, n, w, s, d)
    record(kit, {"n": n, "w": w / 1000, "s": s / 1000, "d": d / 1000})
    top = kit.new_cell(name)

    # WINDING
    winding = pl.winding()
    pads = db.Region()
    for pad in pl.pads():
        pads.insert(pad)
    top.shapes(kit.layer("met5")).insert(winding)
    top.shapes(kit.layer("met5_res")).insert(winding - pads)

    # LEADS AND VIAS
    r = kit.rule
    for pad, lead in zip(pl.pads(), pl.leads()):
        kit.box(top, "met4", lead.left, lead.bottom, lead.right, lead.top)
        cuts = fit_cuts(w, r("via4"), r("via4_s"), max(r("m5_via4_enc"), r("m4_via4_enc")), kit.GRID)
        for x in cuts:
            for y in cuts:
                kit.box(top, "via4", pad.left + x, pad.bottom + y, pad.left + x + r("via4"), pad.bottom + y + r("via4"))

    # RING
    o, gap = pl.outer, RING_GAP
    m1 = ring.draw(kit, top, "ptap", db.Box(-o - gap, -pl.reach - gap, o + gap, o + gap))

    # PINS
    for port, lead in zip(PORTS, pl.leads()):
        kit.label(top, "met4", port, db.Box(lead.left, lead.bottom, lead.right, lead.bottom + w))
    kit.label(top, "met1", "SUB", m1[0])
    return top


def body_length(n: int, w: int, s: int, d: int) -> int:
    """Centre line of the met5 under the resistor marker, nm: n concentric turns (the model's
    winding length), less the pitch that the ends lie apart on the bottom side, less the two pads."""
    centre_line = 4 * n * (d + w + (n - 1) * (w + s))
    return centre_line - (w + s) - w


def netlist(kit, n: int, w: int, s: int, d: int, name: str = "spiral") -> str:
    """The SPICE that the layout must match (sizes in nm)."""
    kname = kit_name(kit)
    if kname == "sg13g2":
        from . import inductor2
        return inductor2.netlist(kname, n, w, s, d, name)
    if kname != "sky130":
        raise KitError(f"kit {kname} draws no spiral")
    check(kits.get(kname), n, w, s, d)
    line = f"R1 P1 P2 {RES_MODEL} W={w / 1000:g} L={body_length(n, w, s, d) / 1000:g} m=1"
    return f".subckt {name} {' '.join(PORTS)}\n{line}\n.ends {name}\n"


def load_params(path) -> dict:
    data = array.read_params(path, "spiral", {"kit": str, "cell": str, "n": int})
    for key in ("w", "s", "d"):
        v = data.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"spiral parameter file {path}: {key} = {v!r} is missing or no number (um)")
    return data


def build(params_path, out_gds) -> Path:
    """Draw the spiral of a parameter file into out_gds and write its model record beside it."""
    params = load_params(params_path)
    rec = record(params["kit"], params)
    if rec.kit == "sg13g2":
        from . import inductor2
        return inductor2.build(params_path, out_gds)
    kit = kits.get(params["kit"])
    make(kit, rec.n, to_nm(rec.w, "w"), to_nm(rec.s, "s"), to_nm(rec.d, "d"), params["cell"])
    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(out))
    spiral_model.write_drawn_record(out, kit.NAME, rec, source=str(params_path))
    return out


def main(argv=None) -> int:
    return array.main(argv, "spiral", build)


if __name__ == "__main__":
    sys.exit(main())
