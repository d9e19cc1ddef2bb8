"""The tuned load: both sides' R_L units interleaved in one resistor array, a tuning MIM under each side."""

from __future__ import annotations

from .._db import db
from .. import place
from ..primitives import resistors, ring

PORTS = ["RFP", "RFN", "LP", "LN", "VSS"]
KIND = "res_high_po"
SIDES = {"A": ("parallel", "RFP", "LP"), "B": ("parallel", "RFN", "LN")}

STRAP_W = 2000        # met4 from a track to its MIM or pin, carries a side's 2.2 mA
TAP_W = 4000          # via stack from a track up to its strap: 10 via2 and 10 via3 of 0.48 mA each
PIN_REACH = 1000      # LP and LN straps above the array
STACK_W = 2000        # via stack from a MIM's bottom plate to met1
STACK_H = 800
STACK_TO_ARRAY = 300
STACK_TO_CAPM = 500   # keeps the stack's via2 clear of capm.8
VSS_PIN_W = 2000


def nm(um: float) -> int:
    return int(round(um * 1000))


def pattern(units: int) -> str:
    """One row of `units` units a side between two dummies: the right half is the left half mirrored
    with the sides exchanged, so each side is the other's mirror image and both share one centroid."""
    if units < 4 or units % 4:
        raise place.PatternError(f"load: {units} units a side; mirror-image sides with one centroid "
                                 "need a multiple of 4")
    half = place.interdigitate(units // 2, units // 2)
    row = place.with_dummies(half + half[::-1].translate(str.maketrans("AB", "BA")))
    resistors.check_pattern(row, {"A": units, "B": units})
    return row


def draw(kit, sizes: dict, groups: list) -> "db.Cell":
    top = kit.new_cell("load")
    mirror = db.Trans.M90

    def both(role, box):
        kit.box(top, role, box.left, box.bottom, box.right, box.top)
        return kit.box(top, role, -box.right, box.bottom, -box.left, box.top)

    def place_cell(cell, x, y, mirrored=False):
        t = db.Trans(mirror, x, y) if mirrored else db.Trans(x, y)
        top.insert(db.CellInstArray(cell.cell_index(), t))

    # RESISTOR ARRAY, centred on x = 0
    units = int(sizes["rload_parallel"])
    w, l = nm(sizes["rload_w"]), nm(sizes["rload_l"])
    row = pattern(units)
    plan = resistors.route(kit, KIND, w, l, row, SIDES, [])
    local: list = []
    array = resistors.make(kit, KIND, w, l, row, SIDES, [], name="load_res", group="load_res", groups=local)
    head = plan.head("lower")
    span = (len(row) - 1) * plan.pitch + head.left + head.right
    if span % (2 * kit.GRID):
        raise ValueError(f"load: the array's centre {span / 2} nm is off the {kit.GRID} nm grid")
    axis = span // 2
    at = db.Trans(-axis, 0)
    top.insert(db.CellInstArray(array.cell_index(), at))
    for g in local:
        groups.append(ring.Group(g.name, g.box.transformed(at), g.devices, g.count, g.rings))
    outline = array.bbox().transformed(at)

    def track(side, net):
        x0, x1 = plan.span[side][net]
        y0, y1 = plan.track_y(side, net)
        return db.Box(x0 - axis, y0, x1 - axis, y1)

    tracks = {net: track(side, net) for side in ("lower", "upper") for net in plan.span[side]}

    # MIMS below the array, RFN's the mirror image of RFP's
    cw, cl = nm(sizes["ctune_w"]), nm(sizes["ctune_l"])
    mim = kit.mim(cw, cl)
    gap = -(-mim.params["gap"] // (2 * kit.GRID)) * 2 * kit.GRID
    stack_top = outline.bottom - STACK_TO_ARRAY
    stack_bottom = stack_top - STACK_H
    capm_top = stack_bottom - STACK_TO_CAPM
    capm_left = -gap // 2 - cw
    place_cell(mim.cell, capm_left, capm_top - cl)
    place_cell(mim.cell, -capm_left, capm_top - cl, mirrored=True)
    plate = mim.boxes("top", "met4")[0].moved(capm_left, capm_top - cl)

    # BOTTOM PLATES to the ring's lower strip (VSS) at the outer corners
    ring_band = db.Box(outline.left, outline.bottom, outline.right, min(t.bottom for t in tracks.values()))
    ring_met1 = (db.Region(array.begin_shapes_rec(kit.layer("met1"))).transformed(at) & db.Region(ring_band))
    strip = (ring_met1 & db.Region(db.Box(-VSS_PIN_W // 2, ring_band.bottom, VSS_PIN_W // 2, ring_band.top))).bbox()
    if strip.empty() or strip.width() != VSS_PIN_W:
        raise ValueError("load: no met1 strip of the array's ring under its centre")
    stack = kit.via_stack("met1", "met3", STACK_W, STACK_H)
    place_cell(stack.cell, capm_left, stack_bottom)
    place_cell(stack.cell, -capm_left, stack_bottom, mirrored=True)
    both("met3", db.Box(capm_left, capm_top, capm_left + STACK_W, stack_top))
    both("met1", db.Box(capm_left, stack_bottom, capm_left + STACK_W, strip.top))

    # STRAPS on met4 at the MIMs' inner edges: RFP down to its MIM, LP up to its pin. Each strap crosses
    # both tracks of its side, so RFP's and RFN's straps see the same metal. Each meets its track with
    # half of the net's units on either side, so no piece of met2 track carries more than half the
    # side's current (1.1 mA on 500 nm).
    lower = [tracks["RFP"], tracks["RFN"]]
    upper = [tracks["LP"], tracks["LN"]]
    sx1 = plate.right
    sx0 = sx1 - STRAP_W
    tap = (sx1 - TAP_W, sx1)
    for net, (x0, x1), k in (("RFP", tap, 0), ("LP", tap, 1), ("RFN", (-tap[1], -tap[0]), 0),
                             ("LN", (-tap[1], -tap[0]), 1)):
        if not tracks[net].left <= x0 < x1 <= tracks[net].right:
            raise ValueError(f"load: the {net} strap's via stack at x {x0}..{x1} nm misses its track")
        centres = [i * plan.pitch + (head.left + head.right) // 2 - axis
                   for i, nets in enumerate(plan.nets) if nets[k] == net]
        left = sum(c < (x0 + x1) // 2 for c in centres)
        if abs(2 * left - len(centres)) > 1:
            raise ValueError(f"load: the {net} strap meets its track with {left} of {len(centres)} units on its left")
    both("met4", db.Box(sx0, plate.top - STRAP_W, sx1, max(t.top for t in lower)))
    pin_top = outline.top + PIN_REACH
    both("met4", db.Box(sx0, min(t.bottom for t in upper), sx1, pin_top))
    for net, mirrored in (("RFP", False), ("RFN", True), ("LP", False), ("LN", True)):
        t = tracks[net]
        stack = kit.via_stack("met2", "met4", TAP_W, t.height())
        place_cell(stack.cell, -tap[0] if mirrored else tap[0], t.bottom, mirrored)

    # PINS
    kit.label(top, "met4", "RFP", plate)
    kit.label(top, "met4", "RFN", plate.transformed(mirror))
    pin = db.Box(sx0, outline.top, sx1, pin_top)
    kit.label(top, "met4", "LP", pin)
    kit.label(top, "met4", "LN", pin.transformed(mirror))
    kit.label(top, "met1", "VSS", kit.box(top, "met1", strip.left, strip.bottom, strip.right, strip.top))
    return top
