"""One path's VI converter: the input pair in deep n-well, the source pMOS, the mirrors and the degeneration."""

from __future__ import annotations

from dataclasses import dataclass, field

from .._db import db
from .. import place, route
from ..primitives import array, resistors, ring

PORTS = ["BBP", "BBN", "S1", "S2", "VBP", "VDD", "VSS"]
SIGNALS = ["XP", "XN", "AP", "AN"]      # the loop's nets, carried in channels on both sides
SUPPLIES = ["VDD", "VSS"]

HOLE_GAP = 1200        # ring to ring between p-wells: 130 + nwell 840 + 130, rounded up
PWELL_MARGIN = 130     # p-well beyond a hole's ptap ring (difftap.11)
GROUP_GAP = 2000
SIDE = 1500            # widest group to the first channel
RISER_W = 500
RISER_STEP = 1300      # riser to riser inside a hole
PORT_REACH = 2000      # S1 and S2 above the mirror's ring, VBP beyond the last channel


def nm(um: float) -> int:
    return int(round(um * 1000))


@dataclass
class Placed:
    cell: "db.Cell"
    trans: "db.Trans"
    buses: dict = field(default_factory=dict)   # net -> [(role, Box)] in the converter's frame

    @property
    def box(self) -> "db.Box":
        return self.cell.bbox().transformed(self.trans)

    def bus(self, net: str, role: str = "met2", k: int = 0) -> "db.Box":
        return [b for r, b in self.buses[net] if r == role][k]


def alternate(n: int) -> str:
    """Two rows of n units each of A and B, alternating, the upper row starting with B: one centroid
    in x for both, and in y too when n is even."""
    row = "".join("AB"[i % 2] for i in range(n))
    return place.with_dummies(row + "/" + row.translate(str.maketrans("AB", "BA")))


def mirror_pattern(ref: int, out: int) -> str:
    """Two rows holding ref units of M3 (A) and M4 (C), out of M7 (B) and M8 (D): each side's
    mirror interdigitated, the sides interleaved, the upper row the lower one reversed, so every
    device has its centroid at the array's centre."""
    if ref % 2 or out % 2:
        raise place.PatternError(f"mirror {ref}:{out}: two rows need even unit counts")
    p = place.interdigitate(ref // 2, out // 2, "A", "B")
    n = p.translate(str.maketrans("AB", "CD"))
    row = "".join(a + b for a, b in zip(p, n))
    return place.with_dummies(row + "/" + row[::-1])


def place_at(top, cell, x_centre: int, y_bottom: int, mirror: bool = False) -> "db.Trans":
    bb = cell.bbox()
    if mirror:
        t = db.Trans(db.Trans.M90, x_centre + (bb.left + bb.right) // 2, y_bottom - bb.bottom)
    else:
        t = db.Trans(x_centre - (bb.left + bb.right) // 2, y_bottom - bb.bottom)
    top.insert(db.CellInstArray(cell.cell_index(), t))
    return t


def moved(buses: dict, t: "db.Trans") -> dict:
    return {n: [(r, b.transformed(t)) for r, b in v] for n, v in buses.items()}


def draw(kit, sizes: dict, groups: list) -> "db.Cell":
    nmos, pmos = kit.NMOS, kit.PMOS
    top = kit.new_cell("vi_converter")
    grid = kit.GRID

    # INPUT PAIR: one deep n-well, four p-wells M1 M2 M2 M1, each its source's own body
    units = int(sizes["input_units"])
    if units % 2:
        raise place.PatternError(f"input pair: {units} units cannot split into two p-wells each")
    wf, l, nf = nm(sizes["input_wf"]), nm(sizes["input_l"]), int(sizes["input_nf"])
    sides = {"A": ("XP", "BBP", "AP"), "B": ("XN", "BBN", "AN")}
    holes = []
    hole_groups: list = []
    for i, side in enumerate("ABBA"):
        d, g, s = sides[side]
        b: dict = {}
        local: list = []
        c = array.draw(kit, f"vi_input_{i}", place.with_dummies("A" * (units // 2)), {"A": (d, g, s)},
                       {"A": wf}, l, nf, [g], [s, d], [], rings=[("ptap", s)], group=f"input_{'M1' if side == 'A' else 'M2'}_{i}",
                       groups=local, kind=nmos, buses_out=b)
        holes.append((c, b, s))
        hole_groups.append(local[0])
    incell = kit.new_cell("vi_input")
    x = 0
    pwells, hole_trans = [], []
    for c, b, s in holes:
        bb = c.bbox()
        t = db.Trans(x - bb.left, -bb.bottom)
        incell.insert(db.CellInstArray(c.cell_index(), t))
        hole_trans.append(t)
        pwells.append(bb.transformed(t).enlarged(PWELL_MARGIN, PWELL_MARGIN))
        x += bb.width() + HOLE_GAP
    ring_box = kit.deep_nwell(incell, pwells)
    dnw_ring = ring.draw(kit, incell, "ntap", ring_box)

    # BASEBAND TRUNKS at the bottom, the input pair above them
    bb_y = route.tracks(0, [route.BUS_W, route.BUS_W], 300)
    y = bb_y[-1][1] + GROUP_GAP
    t_in = place_at(top, incell, 0, y)
    inp = Placed(incell, t_in)
    dnw_top = inp.box.top - kit.rule("nwell_dnwell_out")
    hole_buses = [moved(b, t_in * t) for (c, b, s), t in zip(holes, hole_trans)]
    for gr, t in zip(hole_groups, hole_trans):
        groups.append(ring.Group(gr.name, gr.box.transformed(t_in * t), gr.devices, gr.count,
                                 gr.rings + [("ntap", "VDD")]))

    # LOOP TRUNKS above the deep n-well
    t1 = dict(zip(SIGNALS, route.tracks(inp.box.top + GROUP_GAP, [route.BUS_W] * 4, 300)))
    y = t1["AN"][1] + GROUP_GAP

    # DEGENERATION: the parallel units between AP (lower track) and AN (upper track)
    if int(sizes["rdeg_series"]) != 1:
        raise place.PatternError("degeneration: the layout draws parallel units only (rdeg_series = 1)")
    rpat = place.with_dummies("A" * int(sizes["rdeg_parallel"]))
    rw, rl = nm(sizes["rdeg_w"]), nm(sizes["rdeg_l"])
    letters = {"A": ("parallel", "AP", "AN")}
    local = []
    rcell = resistors.make(kit, "res_high_po", rw, rl, rpat, letters, [], name="vi_rdeg", group="rdeg", groups=local)
    plan = resistors.route(kit, "res_high_po", rw, rl, rpat, letters, [])
    t_r = place_at(top, rcell, 0, y)
    rdeg = Placed(rcell, t_r)
    for side, net in (("lower", "AP"), ("upper", "AN")):
        x0, x1 = plan.span[side][net]
        y0, y1 = plan.track_y(side, net)
        rdeg.buses[net] = [("met2", db.Box(x0, y0, x1, y1).transformed(t_r))]
    groups.append(ring.Group("rdeg", local[0].box.transformed(t_r), "res", local[0].count, local[0].rings))
    y = rdeg.box.top + GROUP_GAP

    # SOURCE PMOS MP1 MP2, clear of the deep n-well by nwell.7
    n = int(sizes["source_units"])
    wf, l, nf = nm(sizes["source_wf"]), nm(sizes["source_l"]), int(sizes["source_nf"])
    b = {}
    local = []
    pcell = array.draw(kit, "vi_source", alternate(n), {"A": ("XP", "VBP", "VDD"), "B": ("XN", "VBP", "VDD")},
                       {"A": wf, "B": wf}, l, nf, ["VBP"], [["VDD", "XP", "XN"], ["VDD", "XN", "XP"]], [],
                       rings=[("ntap", "VDD")], group="source_pmos", groups=local, kind=pmos, buses_out=b)
    y = max(y, dnw_top + kit.rule("dnwell_nwell_s") + GROUP_GAP)
    t_p = place_at(top, pcell, 0, y)
    src = Placed(pcell, t_p, moved(b, t_p))
    groups.append(ring.Group("source_pmos", local[0].box.transformed(t_p), "mos", local[0].count, local[0].rings))
    y = src.box.top + GROUP_GAP

    # MIRRORS M3:M7 and M4:M8
    ref, out = int(sizes["mirror_units"]), int(sizes["output_units"])
    if nm(sizes["mirror_wf"]) != nm(sizes["output_wf"]) or nm(sizes["mirror_l"]) != nm(sizes["output_l"]) \
            or int(sizes["mirror_nf"]) != int(sizes["output_nf"]):
        raise place.PatternError("mirrors: M3 and M7 must share one unit to be drawn in one array")
    wf, l, nf = nm(sizes["mirror_wf"]), nm(sizes["mirror_l"]), int(sizes["mirror_nf"])
    b = {}
    local = []
    mcell = array.draw(kit, "vi_mirror", mirror_pattern(ref, out),
                       {"A": ("AP", "XP", "VSS"), "B": ("S1", "XP", "VSS"), "C": ("AN", "XN", "VSS"),
                        "D": ("S2", "XN", "VSS")},
                       {k: wf for k in "ABCD"}, l, nf, ["XP", "XN"],
                       [["VSS", "AP", "AN", "S1", "S2"], ["VSS", "AN", "AP", "S2", "S1"]], [],
                       rings=[("ptap", "VSS")], group="mirror", groups=local, kind=nmos, buses_out=b)
    t_m = place_at(top, mcell, 0, y)
    mir = Placed(mcell, t_m, moved(b, t_m))
    groups.append(ring.Group("mirror", local[0].box.transformed(t_m), "mos", local[0].count, local[0].rings))

    # CHANNELS: the P side's loop nets on the left, the N side's their mirror image on the right,
    # the supplies outside on both sides
    half = max(max(-p.box.left, p.box.right) for p in (inp, rdeg, src, mir))
    widths = [route.SIGNAL_W] * (len(SIGNALS) // 2) + [route.SUPPLY_W] * len(SUPPLIES)
    left = route.tracks(-half - SIDE, widths, route.CHANNEL_S, step=-1)
    right = [(-x1, -x0) for x0, x1 in left]
    chan_x = {"XP": [left[0]], "AP": [left[1]], "XN": [right[0]], "AN": [right[1]]}
    for i, net in enumerate(SUPPLIES):
        chan_x[net] = [left[2 + i], right[2 + i]]
    nets = SIGNALS + SUPPLIES
    reach: dict = {net: [] for net in nets}   # y spans that each channel must cover

    def to_both(net, bus):
        for x0, x1 in chan_x[net]:
            route.to_channel(kit, top, bus, db.Box(x0, bus.bottom, x1, bus.top))
        reach[net].append((bus.bottom, bus.top))

    # loop trunks from the holes to their channel, each named by a label without a pin (probes, ring check)
    span = (chan_x["VSS"][0][0], chan_x["VSS"][1][1])
    for net, (y0, y1) in t1.items():
        x0, x1 = span
        if net.endswith("P"):
            x1 = inp.box.right
        else:
            x0 = inp.box.left
        trunk = route.wire(kit, top, "bus", db.Box(x0, y0, x1, y1))
        to_both(net, trunk)
        top.shapes(kit.layer(route.metal(kit, "bus") + ".label")).insert(db.Text(net, db.Trans(0, trunk.center().y)))
    # each group's buses out to the channels
    for net in ("AP", "AN"):
        to_both(net, rdeg.bus(net))
    for net in ("XP", "XN", "VDD"):
        to_both(net, src.bus(net))
    for net in ("XP", "XN", "AP", "AN", "VSS"):
        to_both(net, mir.bus(net))

    # rings without a bus of their own to their supply channels
    strap = route.STRAP_W
    ring_straps = [(m.transformed(t_in), "VDD") for m in dnw_ring[2:]]
    rb = rdeg.box
    rstrip = kit.rule("tap_w")
    ring_straps += [(db.Box(rb.left, rb.bottom, rb.left + rstrip, rb.top), "VSS"),
                    (db.Box(rb.right - rstrip, rb.bottom, rb.right, rb.top), "VSS")]
    for k, (m, net) in enumerate(ring_straps):
        yc = (m.bottom + m.top) // 2 // grid * grid
        ch = chan_x[net][k % 2]
        x0, x1 = (ch[0], m.right - 100) if k % 2 == 0 else (m.left + 100, ch[1])
        route.wire(kit, top, "ring", db.Box(x0, yc - strap // 2, x1, yc + strap // 2))
        route.via(kit, top, "ring", "channel", db.Box(ch[0], yc - strap // 2, ch[1], yc + strap // 2))
        reach[net].append((yc - strap // 2, yc + strap // 2))

    # INPUT RISERS: sources and drains up to the loop trunks, gates down to the baseband trunks
    bb_trunk = {}
    x_all = (chan_x["VSS"][0][0], chan_x["VSS"][1][1])
    for net, (y0, y1) in zip(("BBP", "BBN"), bb_y):
        bb_trunk[net] = route.wire(kit, top, "bus", db.Box(x_all[0], y0, x_all[1], y1))
    for i, (hb, (c, b, s)) in enumerate(zip(hole_buses, holes)):
        d, g, _ = sides["ABBA"[i]]
        gate_bus = [bx for r, bx in hb[g] if r == "met2"][0]
        xc = (gate_bus.left + gate_bus.right) // 2 // grid * grid
        sign = -1 if i < 2 else 1
        for net, off, to in ((g, -RISER_STEP, bb_trunk[g]), (s, 0, None), (d, RISER_STEP, None)):
            x0 = xc + sign * off - RISER_W // 2
            frm = [bx for r, bx in hb[net] if r == "met2"][0]
            dest = to or db.Box(frm.left, t1[net][0], frm.right, t1[net][1])
            route.riser(kit, top, x0, x0 + RISER_W, frm, db.Box(x0, dest.bottom, x0 + RISER_W, dest.top))

    # channels themselves
    for net in nets:
        y0 = min(a for a, _ in reach[net])
        y1 = max(b for _, b in reach[net])
        for k, (x0, x1) in enumerate(chan_x[net]):
            box = route.wire(kit, top, "channel", db.Box(x0, y0, x1, y1))
            if k == 0 and net in PORTS:
                kit.label(top, route.metal(kit, "channel"), net, box)

    # PORTS
    for net in ("BBP", "BBN"):
        kit.label(top, route.metal(kit, "bus"), net, bb_trunk[net])
    vbp = src.bus("VBP")
    stub = route.wire(kit, top, "bus", db.Box(x_all[0] - PORT_REACH, vbp.bottom, vbp.right, vbp.top))
    kit.label(top, route.metal(kit, "bus"), "VBP", db.Box(stub.left, stub.bottom, stub.left + RISER_W, stub.top))
    for net, sign in (("S1", -1), ("S2", 1)):
        bus = mir.bus(net, k=1)
        x0 = sign * RISER_STEP - RISER_W // 2
        end = db.Box(x0, mir.box.top + PORT_REACH - RISER_W, x0 + RISER_W, mir.box.top + PORT_REACH)
        route.riser(kit, top, x0, x0 + RISER_W, bus, end, role_to="riser")
        kit.label(top, route.metal(kit, "riser"), net, end)
    return top
