"""Straps, via stacks and buses by role, so that a block's cell names metals only through these roles."""

from __future__ import annotations

from ._db import db

# metal of each routing role, per kit; a block asks for the role
ROLES = {
    "sky130": {"ring": "met1", "bus": "met2", "riser": "met3", "channel": "met3", "plate": "met4"},
    "sg13g2": {"ring": "Metal1", "bus": "Metal2", "riser": "Metal3", "channel": "Metal3", "plate": "Metal4"},
}

# widths and spaces, nm
BUS_W = 500
SIGNAL_W = 800         # a channel of one signal net
SUPPLY_W = 2000        # a channel of VDD or VSS
CHANNEL_S = 400
STRAP_W = 1000         # met1 strap from a ring to its supply channel


def metal(kit, role: str) -> str:
    """The metal of a routing role on this kit."""
    if kit.NAME not in ROLES or role not in ROLES[kit.NAME]:
        raise KeyError(f"no routing role {role!r} on kit {kit.NAME}")
    return ROLES[kit.NAME][role]


def wire(kit, cell, role: str, box: "db.Box") -> "db.Box":
    """A rectangle on the metal of `role`."""
    return kit.box(cell, metal(kit, role), box.left, box.bottom, box.right, box.top)


def via(kit, cell, lower: str, upper: str, box: "db.Box") -> None:
    """Cuts from the metal of role `lower` up to that of `upper`, filling `box` (on the kit's grid)."""
    lo, hi = metal(kit, lower), metal(kit, upper)
    if lo == hi:
        return
    stack = kit.via_stack(lo, hi, box.width(), box.height())
    cell.insert(db.CellInstArray(stack.cell.cell_index(), db.Trans(box.left, box.bottom)))


def tracks(start: int, widths: list, space: int, step: int = 1) -> list:
    """(lo, hi) of tracks of the given widths laid side by side from `start`, `space` apart, upwards
    (step 1) or downwards (step -1)."""
    out, at = [], start
    for w in widths:
        lo, hi = (at, at + w) if step > 0 else (at - w, at)
        out.append((lo, hi))
        at = hi + space if step > 0 else lo - space
    return out


def to_channel(kit, cell, bus: "db.Box", channel: "db.Box", role: str = "bus") -> "db.Box":
    """Carry a horizontal bus (on the metal of `role`) sideways onto a vertical channel and drop cuts
    where they cross. Returns the bus's extension."""
    x0 = min(bus.left, channel.left)
    x1 = max(bus.right, channel.right)
    ext = wire(kit, cell, role, db.Box(x0, bus.bottom, x1, bus.top))
    via(kit, cell, role, "channel", db.Box(channel.left, bus.bottom, channel.right, bus.top))
    return ext


def riser(kit, cell, x0: int, x1: int, frm: "db.Box", to: "db.Box", role_from: str = "bus",
          role_to: str = "bus") -> "db.Box":
    """A vertical riser on the riser metal from bus `frm` to bus `to`, x0 to x1 wide, with cuts onto
    both."""
    y0 = min(frm.bottom, to.bottom)
    y1 = max(frm.top, to.top)
    r = wire(kit, cell, "riser", db.Box(x0, y0, x1, y1))
    via(kit, cell, role_from, "riser", db.Box(x0, frm.bottom, x1, frm.top))
    via(kit, cell, role_to, "riser", db.Box(x0, to.bottom, x1, to.top))
    return r
