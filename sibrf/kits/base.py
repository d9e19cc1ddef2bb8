"""What every kit module gives: layers by role, rules as named numbers, and device makers.

A maker returns a Device: a cell and its named terminals, each a list of (role, Box) on metal, so
that primitives never name a layer number. Sizes are integers in database units (1 nm).
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .._db import db


class KitError(ValueError):
    """A size or request that the kit cannot draw; raised before anything is drawn."""


@dataclass
class Device:
    cell: "db.Cell"
    terminals: dict = field(default_factory=dict)  # name -> list of (role, db.Box)
    params: dict = field(default_factory=dict)

    def boxes(self, name, role=None):
        """The boxes of terminal `name`, optionally only those on layer role `role`."""
        if name not in self.terminals:
            raise KeyError(f"{self.cell.name} has no terminal {name!r}")
        return [b for (r, b) in self.terminals[name] if role is None or r == role]


def require(cond: bool, rule: str, what: str) -> None:
    """Raise KitError naming the rule when cond is false."""
    if not cond:
        raise KitError(f"{what} (rule {rule})")


def fit_cuts(length: int, cut: int, space: int, enclosure: int, grid: int) -> list[int]:
    """Lower edges of the cuts (size `cut`, spacing `space`) that fit in `length` with `enclosure`
    at both ends, centred and on the grid. Empty list when none fits."""
    room = length - 2 * enclosure
    if room < cut:
        return []
    n = (room + space) // (cut + space)
    span = n * cut + (n - 1) * space
    start = enclosure + ((room - span) // 2) // grid * grid
    return [start + i * (cut + space) for i in range(n)]


class Kit:
    """Base of the kit modules. Subclasses fill NAME, LAYERS, RULES and the makers."""

    NAME = ""
    GRID = 1
    LAYERS: dict = {}
    RULES: dict = {}

    def __init__(self, layout: "db.Layout | None" = None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        if abs(layout.dbu - 0.001) > 1e-12:
            raise KitError(f"sibrf draws in 1 nm database units, the layout has dbu {layout.dbu}")
        self.layout = layout
        self._cache: dict = {}

    # ---- layers and rules
    def layer(self, role: str) -> int:
        """Layer index in self.layout for a role such as 'diff', 'met1', 'met2.pin'."""
        if role not in self.LAYERS:
            raise KitError(f"kit {self.NAME} has no layer role {role!r}")
        ln, dt = self.LAYERS[role]
        return self.layout.layer(ln, dt)

    def rule(self, name: str) -> int:
        if name not in self.RULES:
            raise KitError(f"kit {self.NAME} has no rule {name!r}")
        return self.RULES[name][0]

    def on_grid(self, value: int, what: str) -> None:
        require(int(value) == value and value % self.GRID == 0, "grid",
                f"{what} = {value} nm is off the {self.GRID} nm grid of {self.NAME}")

    # ---- drawing helpers shared by all kits
    def box(self, cell, role: str, x1, y1, x2, y2) -> "db.Box":
        b = db.Box(int(min(x1, x2)), int(min(y1, y2)), int(max(x1, x2)), int(max(y1, y2)))
        cell.shapes(self.layer(role)).insert(b)
        return b

    def label(self, cell, role: str, text: str, box: "db.Box") -> None:
        """A pin: the pin shape on ROLE.pin and the text on ROLE.label, at the box's centre."""
        cell.shapes(self.layer(role + ".pin")).insert(box)
        c = box.center()
        cell.shapes(self.layer(role + ".label")).insert(db.Text(text, db.Trans(c.x, c.y)))

    def new_cell(self, name: str) -> "db.Cell":
        return self.layout.create_cell(name)

    # ---- makers each kit provides
    def mos(self, kind: str, w: int, l: int, nf: int) -> Device:  # pragma: no cover - abstract
        raise NotImplementedError

    def tap(self, kind: str, w: int, h: int) -> Device:  # pragma: no cover - abstract
        raise NotImplementedError

    def via_stack(self, bottom: str, top: str, w: int, h: int) -> Device:  # pragma: no cover
        raise NotImplementedError

    def resistor(self, kind: str, w: int, l: int) -> Device:
        raise KitError(f"kit {self.NAME}: resistors are not built yet (signoff/pending: "
                       f"sibrf:primitive:resistors-{self.NAME})")
