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
    MOS_KINDS: dict = {}    # transistor kind -> SPICE model
    TAP_KINDS: tuple = ("ptap", "ntap")
    NMOS = ""               # kind of the kit's core nMOS, for mos()
    PMOS = ""               # and its pMOS, where the kit draws one
    TAP_METALS: tuple = ()  # metals a tap strip carries, lowest first, which a ring joins at its corners
    # Metal stack, lowest first, and the cut between each pair: (lower, upper) -> (cut role, size
    # rule, spacing rule, spacing rule of arrays over ARRAY_FREE by ARRAY_FREE cuts or None,
    # enclosure rule below or None, enclosure rule above)
    STACK: list = []
    CUTS: dict = {}
    PLATE_CUTS: dict = {}   # cut role -> capacitor layer role: over it the cut lands on a top plate
    ARRAY_FREE = 3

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

    # ---- transistor requests, checked alike on every kit
    def model(self, kind: str) -> str:
        """The SPICE model of a transistor kind; KitError for a kind the kit does not have."""
        if kind not in self.MOS_KINDS:
            raise KitError(f"kit {self.NAME} has no transistor kind {kind!r}; known: {sorted(self.MOS_KINDS)}")
        return self.MOS_KINDS[kind]

    def check_mos(self, kind: str, w: int, l: int, nf: int) -> None:
        """Raise KitError on a transistor the kit cannot draw: an unknown kind, no finger, a size off
        the grid, a finger width under rule gate_w or a gate length under rule poly_w."""
        self.model(kind)
        require(isinstance(nf, int) and nf >= 1, "nf", f"nf = {nf}: at least one finger")
        self.check_sizes(((w, "gate_w", "finger width w"), (l, "poly_w", "gate length l")))

    def check_sizes(self, sizes) -> None:
        """Raise KitError on a size (value, rule, what) that is no whole number of nm, is off the grid,
        or lies under its rule; a rule of None asks only the first two."""
        for v, rule, what in sizes:
            require(int(v) == v, "grid", f"{what} = {v} nm is not a whole number of nm")
            self.on_grid(v, what)
            if rule is not None:
                name, text = self.RULES[rule][1].split(":", 1)
                require(v >= self.rule(rule), name, f"{what} = {v} nm is under {self.rule(rule)} nm:{text}")

    def check_tap(self, kind: str, w: int, h: int) -> None:
        """Raise KitError on a tap the kit cannot draw: an unknown kind, a size off the grid, or a
        short side under rule tap_w."""
        if kind not in self.TAP_KINDS:
            raise KitError(f"kit {self.NAME} has no tap kind {kind!r}; known: {list(self.TAP_KINDS)}")
        for v, what in ((w, "tap width"), (h, "tap height")):
            self.on_grid(v, what)
        name, text = self.RULES["tap_w"][1].split(":", 1)
        require(min(w, h) >= self.rule("tap_w"), name,
                f"tap {w} x {h} nm: the short side is under {self.rule('tap_w')} nm:{text}")

    # ---- makers each kit provides
    def n_implant(self, cell, box: "db.Box") -> None:  # pragma: no cover - abstract
        """Draw what makes the diffusion inside `box` n+ (nMOS source and drain)."""
        raise NotImplementedError

    def implant(self, cell, box: "db.Box", kind: str) -> None:
        """Draw the source and drain implant of transistor `kind` over the diffusion in `box`."""
        if kind != self.NMOS:
            raise KitError(f"kit {self.NAME} draws no implant for {kind!r}")
        self.n_implant(cell, box)

    def body_tap(self, kind: str) -> str:
        """The tap kind ('ptap' or 'ntap') that ties the body of transistor `kind`."""
        if kind != self.NMOS:
            raise KitError(f"kit {self.NAME} has no body tap for {kind!r}")
        return "ptap"

    def spice_mos(self, name: str, d: str, g: str, s: str, b: str, kind: str, w: int, l: int,
                  nf: int) -> str:  # pragma: no cover - abstract
        """One SPICE instance line of the kit's transistor model, total width w and length l in nm."""
        raise NotImplementedError

    def mos(self, kind: str, w: int, l: int, nf: int) -> Device:  # pragma: no cover - abstract
        raise NotImplementedError

    def tap(self, kind: str, w: int, h: int) -> Device:  # pragma: no cover - abstract
        raise NotImplementedError

    def via_stack(self, bottom: str, top: str, w: int, h: int) -> Device:
        """Cuts from metal `bottom` up to `top` filling a w x h nm pad on every layer, each cut
        enclosed on all sides by the larger of its two enclosures. Past ARRAY_FREE by ARRAY_FREE
        cuts, the columns take the array spacing where the kit has one."""
        st = self.STACK
        if bottom not in st or top not in st or st.index(bottom) >= st.index(top):
            raise KitError(f"kit {self.NAME} via_stack: {bottom!r} to {top!r} is not a climb of {st}")
        self.on_grid(w, "via stack width")
        self.on_grid(h, "via stack height")
        key = ("via", bottom, top, w, h)
        if key in self._cache:
            return self._cache[key]
        r = self.rule
        plan = []
        layers = st[st.index(bottom):st.index(top) + 1]
        for lo, hi in zip(layers, layers[1:]):
            cut, size, space, space_array, enc_lo, enc_hi = self.CUTS[(lo, hi)]
            enc = max(r(enc_lo) if enc_lo else 0, r(enc_hi))
            xs = fit_cuts(w, r(size), r(space), enc, self.GRID)
            ys = fit_cuts(h, r(size), r(space), enc, self.GRID)
            require(bool(xs) and bool(ys), self.RULES[enc_hi][1].split(":")[0],
                    f"via stack {w} x {h} nm holds no {cut} between {lo} and {hi} "
                    f"(cut {r(size)} nm, enclosure {enc} nm)")
            if space_array and len(xs) > self.ARRAY_FREE and len(ys) > self.ARRAY_FREE:
                xs = fit_cuts(w, r(size), r(space_array), enc, self.GRID)
            plan.append((cut, r(size), xs, ys))
        cell = self.new_cell(f"sibrf_via_{bottom}_{top}_{w}x{h}")
        for m in layers:
            self.box(cell, m, 0, 0, w, h)
        for cut, size, xs, ys in plan:
            for x in xs:
                for y in ys:
                    self.box(cell, cut, x, y, x + size, y + size)
        dev = Device(cell, {m: [(m, db.Box(0, 0, w, h))] for m in layers}, {"w": w, "h": h})
        self._cache[key] = dev
        return dev

    # ---- resistors: one body of w x l nm along y, a contacted head at each end
    RES_KINDS: dict = {}    # resistor kind -> SPICE model (or its name with {w} for a fixed width)

    def check_res(self, kind: str, w: int, l: int) -> None:  # pragma: no cover - abstract
        """Raise KitError on a resistor the kit cannot draw: an unknown kind, a width the kind does
        not come in, a length under the kind's least, a size off the grid."""
        raise KitError(f"kit {self.NAME} draws no resistor")

    def resistor(self, kind: str, w: int, l: int) -> Device:  # pragma: no cover - abstract
        """One resistor: body x 0..w, y 0..l (the w and l that extraction reads), heads below and
        above it. Terminals 'a' (lower head) and 'b' (upper head), each [('met1', Box)]. Params:
        kind, model, w, l, bbox (every shape of the cell), pitch (least x distance between the
        origins of two units side by side) and keep (least distance from bbox to a diffusion or
        tap that the kit asks)."""
        raise KitError(f"kit {self.NAME} draws no resistor")

    def spice_res(self, name: str, a: str, b: str, body: str, kind: str, w: int,
                  l: int) -> str:  # pragma: no cover - abstract
        """One SPICE instance line of the resistor as a schematic writes it for LVS."""
        raise KitError(f"kit {self.NAME} draws no resistor")

    def res_ohm(self, kind: str, w: int, l: int, corner: str = "typical",
                temp: float = 27.0) -> float:  # pragma: no cover - abstract
        """Hand value of one resistor in ohm, from the model card's formula and constants, at a
        resistor corner of the kit ('typical' or the limits file's res value) and temperature."""
        raise KitError(f"kit {self.NAME} draws no resistor")

    def res_mismatch(self, kind: str, w: int, l: int) -> float:  # pragma: no cover - abstract
        """Hand sigma of (R - mean) / mean of one resistor from the model's mismatch, a fraction."""
        raise KitError(f"kit {self.NAME} draws no resistor")

    # ---- MIM capacitors: a capm box of w x l nm over a metal bottom plate
    def mim(self, w: int, l: int) -> Device:  # pragma: no cover - abstract
        """One MIM: the capacitor box x 0..w, y 0..l (the W and L that extraction reads). Terminals
        'top' and 'bottom', each [(metal role, Box)]. Params: model, w, l, keep (least distance from
        the box to other metal of the bottom plate's layer) and gap (least distance to another MIM's box)."""
        raise KitError(f"kit {self.NAME} draws no MIM")

    def spice_mim(self, name: str, top: str, bottom: str, w: int,
                  l: int) -> str:  # pragma: no cover - abstract
        """One SPICE instance line of the MIM as a schematic writes it for LVS, top plate first."""
        raise KitError(f"kit {self.NAME} draws no MIM")

    def mim_farad(self, w: int, l: int, corner: str = "typical") -> float:  # pragma: no cover - abstract
        """Hand value of one MIM in F from the model card, at a capacitor corner of the kit."""
        raise KitError(f"kit {self.NAME} draws no MIM")
