"""SG13G2 (ihp-sg13g2): layers, rules and device drawing, directly in klayout.db.

The transistors are drawn here from the rules, not taken from the kit's SG13_dev PCells. The PCells
load only inside `klayout -zz`, while sibrf's primitives, tests and sizing run in any Python with
klayout.db. Drawing them also gives both kits one terminal geometry (source and drain columns in
Metal1, the gates joined in a contacted poly bar above the diffusion), which the primitives route
without knowing the kit. What the kit's extraction needs is only this: Activ crossed by GatPoly,
outside pSD, NWell and ThickGateOx, is an sg13_lv_nmos.

Each rule is a number in nm (or nm^2 for areas) with the name and section that the "SG13G2 Layout
Rules" give it. Where a rule has an endcap variant (M1.c1, V1.c1, M2.c1, V2.c1, M3.c1), the drawing
meets the endcap value on every side.
"""

from __future__ import annotations

import math

from .base import Device, Kit, KitError, fit_cuts

# GDS layer/datatype by role (the kit's layer map, sg13g2.map, and its KLayout layer properties).
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),      # Activ
    "tap": (1, 0),       # Activ; p+ where pSD covers it
    "psd": (14, 0),
    "poly": (5, 0),      # GatPoly
    "res": (24, 0),      # RES, resistor definition
    "polyres": (128, 0), # PolyRes, which the kit's KLayout LVS reads as the resistor body
    "res_marker": (24, 0),  # RES again: the ring check finds a resistor body as poly AND res_marker
    "extblock": (111, 0),
    "cont": (6, 0),
    "met1": (8, 0),
    "met1.pin": (8, 2),
    "met1.label": (8, 25),
    "via": (19, 0),      # Via1
    "met2": (10, 0),
    "met2.pin": (10, 2),
    "met2.label": (10, 25),
    "via2": (29, 0),
    "met3": (30, 0),
    "met3.pin": (30, 2),
    "met3.label": (30, 25),
    "topmetal1": (126, 0),
    "topmetal1.pin": (126, 2),
    "topmetal1.label": (126, 25),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "topmetal2.pin": (134, 2),
    "topmetal2.label": (134, 25),
    "ind": (27, 0),      # IND, the inductor marker
    "boundary": (189, 4),
}

# name -> (value, rule); lengths in nm, areas in nm^2.
RULES = {
    "grid": (5, "grid: manufacturing grid 0.005 um"),
    "diff_w": (150, "Act.a: min Activ width (5.5)"),
    "gate_w": (300, "Cnt.a + 2 Cnt.c: the narrowest finger that holds a contact (5.14)"),
    "diff_s": (210, "Act.b: min Activ space or notch (5.5)"),
    "diff_ext": (230, "Act.c: min Activ drain/source extension (5.5)"),
    "poly_w": (130, "Gat.a1: min GatPoly width for the channel length of the 1.2 V NFET (5.8)"),
    "poly_s": (180, "Gat.b: min GatPoly space or notch (5.8)"),
    "poly_endcap": (180, "Gat.c: min GatPoly extension over Activ, end cap (5.8)"),
    "poly_diff_s": (70, "Gat.d: min GatPoly space to Activ (5.8)"),
    "cont": (160, "Cnt.a: Cont width, min and max (5.14)"),
    "cont_s": (180, "Cnt.b: min Cont space (5.14)"),
    "cont_diff_enc": (70, "Cnt.c: min Activ enclosure of Cont (5.14)"),
    "cont_poly_enc": (70, "Cnt.d: min GatPoly enclosure of Cont (5.14)"),
    "polycont_diff_s": (140, "Cnt.e: min Cont on GatPoly space to Activ (5.14)"),
    "cont_gate_s": (110, "Cnt.f: min Cont on Activ space to GatPoly (5.14)"),
    "psd_cont_enc": (90, "Cnt.g2: min pSD overlap of Cont on pSD-Activ (5.14)"),
    "psd_w": (310, "pSD.a: min pSD width (5.10)"),
    "psd_enc": (30, "pSD.c1: min pSD enclosure of P+Activ in PWell (5.10)"),
    "nwell_w": (620, "NW.a: min NWell width (5.1)"),
    "nwell_tap_enc": (240, "NW.e: min NWell enclosure of an NWell tie in N+Activ (5.1)"),
    "tap_w": (300, "Cnt.c: tie short side, Cont 160 nm enclosed by Activ 70 nm on each side (5.14)"),
    "m1_w": (160, "M1.a: min Metal1 width (5.16)"),
    "m1_s": (180, "M1.b: min Metal1 space or notch (5.16)"),
    "m1_s_wide": (220, "M1.e: min Metal1 space where a line is wider than 0.3 um over 1 um (5.16)"),
    "m1_cont_enc1": (50, "M1.c1: min Metal1 endcap enclosure of Cont (5.16)"),
    "m1_area": (90000, "M1.d: min Metal1 area, nm^2 (5.16)"),
    "via": (190, "V1.a: Via1 width, min and max (5.19)"),
    "via_s": (220, "V1.b: min Via1 space (5.19)"),
    "via_s_array": (290, "V1.b1: min Via1 space in an array of more than 3 by 3, one direction (5.19)"),
    "m1_via_enc1": (50, "V1.c1: min Metal1 endcap enclosure of Via1 (5.19)"),
    "m2_w": (200, "M2.a: min Metal2 width (5.17)"),
    "m2_s": (210, "M2.b: min Metal2 space or notch (5.17)"),
    "m2_via_enc1": (50, "M2.c1: min Metal2 endcap enclosure of Via1 (5.17)"),
    "m2_area": (144000, "M2.d: min Metal2 area, nm^2 (5.17)"),
    "via2": (190, "V2.a: Via2 width, min and max (5.20)"),
    "via2_s": (220, "V2.b: min Via2 space (5.20)"),
    "via2_s_array": (290, "V2.b1: min Via2 space in an array of more than 3 by 3, one direction (5.20)"),
    "m2_via2_enc1": (50, "V2.c1: min Metal2 endcap enclosure of Via2 (5.20)"),
    "m3_w": (200, "M3.a: min Metal3 width (5.17)"),
    "m3_s": (210, "M3.b: min Metal3 space or notch (5.17)"),
    "m3_via2_enc1": (50, "M3.c1: min Metal3 endcap enclosure of Via2 (5.17)"),
    "m3_area": (144000, "M3.d: min Metal3 area, nm^2 (5.17)"),
    # rings
    "ptap_nwell_s": (240, "NW.f: min NWell space to substrate tie in P+Activ (5.1)"),
    "psd_ntap_s": (30, "pSD.d1: min pSD space to N+Activ in NWell (5.10)"),
    # resistors
    "res_w": (500, "Rsil.a: min GatPoly width of rsil (6.2)"),
    "res_cont_s": (120, "Rsil.b: min RES space to Cont (6.2)"),
    "res_ext": (0, "Rsil.c: RES extension over GatPoly, drawn flush with the body's sides (6.2)"),
    "res_psd_s": (180, "Rsil.d: min pSD space to GatPoly (6.2)"),
    "res_extblock_enc": (180, "Rsil.e: min EXTBlock enclosure of GatPoly (6.2)"),
    "res_l": (500, "Rsil.f: min RES length (6.2)"),
    "extblock_s": (310, "EXTB.b: min EXTBlock space or notch (5.12)"),
    "extblock_psd_s": (310, "EXTB.c: min EXTBlock space to pSD (5.12)"),
}

# Metal stack from Metal1 upwards and its cuts (Kit.CUTS). V1.b1 and V2.b1 ask the wider spacing
# only past 3 by 3 cuts (Kit.ARRAY_FREE).
STACK = ["met1", "met2", "met3"]
CUTS = {
    ("met1", "met2"): ("via", "via", "via_s", "via_s_array", "m1_via_enc1", "m2_via_enc1"),
    ("met2", "met3"): ("via2", "via2", "via2_s", "via2_s_array", "m2_via2_enc1", "m3_via2_enc1"),
}

MOS_KINDS = {"sg13_lv_nmos": "sg13_lv_nmos"}
RES_KINDS = {"rsil": "rsil"}

# rsil of the SG13G2 resistor model library (subcircuit rsil, r3_cmc model rmod_rsil), which signoff
# simulates. R = (rsh l / weff + 2 rzspec / w) (1 + tc1 dT + tc2 dT^2) with dT = T - tnom and
# weff = w + 0.02 um (weff = w + 0.01u in the subcircuit, xw = 0.01 in the model). The heads take the
# body's temperature coefficients (tc1rc, tc2rc) and keep rzspec at every corner. The depletion
# factor (dfinf, dp) cancels at zero bias.
RES_SHEET = {"typical": 7.0, "bcs": 6.02, "wcs": 7.98}  # ohm/sq, rsh_rsil of res_typ, res_bcs, res_wcs
RES_HEAD = 4.5            # ohm um at each end, rzspec
RES_DW = 20               # nm, weff - w
RES_DW_MISMATCH = 10      # nm, the subcircuit's weff - w, which the mismatch is scaled by
RES_TC = (3100e-6, 0.3e-6, 27.0)  # tc1, tc2 of rmod_rsil; tnom, the r3_cmc default
RES_MISMATCH = (1.2e-2, 0.01, 0.01)  # smm_rsh (fraction um), smm_w and smm_l (um^1.5)


class Sg13g2(Kit):
    NAME = "sg13g2"
    GRID = 5
    LAYERS = LAYERS
    RULES = RULES
    MOS_KINDS = MOS_KINDS
    RES_KINDS = RES_KINDS
    NMOS = "sg13_lv_nmos"
    TAP_METALS = ("met1",)
    # tap kind -> (roles ANDed, roles taken away): what the ring check reads as each kind of ring
    RING_TAPS = {"ptap": (("tap", "psd"), ("nwell", "poly")), "ntap": (("tap", "nwell"), ("psd", "poly"))}
    RING_CONTACT = ("cont", "met1")  # the cut on a tie and the metal above it
    RING_GAP = (("psd_enc", "psd_ntap_s"),)  # sums that part a ptap ring from an ntap ring
    STACK = STACK
    CUTS = CUTS

    M1_COLUMN = 260  # source and drain columns: a Via1 of the primitive fits with its endcap on each side

    def r(self, name):
        return self.RULES[name][0]

    # ------------------------------------------------------------------ implants and netlist
    def n_implant(self, cell, box) -> None:
        """N+ is wherever pSD is not: an nMOS row needs no implant shape."""

    def spice_mos(self, name: str, d: str, g: str, s: str, b: str, kind: str, w: int, l: int,
                  nf: int) -> str:
        """One instance line: total width w and length l in nm, nf gates (the model's w and ng)."""
        return f"X{name} {d} {g} {s} {b} {self.model(kind)} w={w / 1000:g}u l={l / 1000:g}u ng={nf}"

    # ------------------------------------------------------------------ transistor
    def mos(self, kind: str, w: int, l: int, nf: int) -> Device:
        """A multi-finger transistor: nf gates of length l over one Activ of finger width w.

        Activ bottom at y = 0, left at x = 0. Contact columns alternate source, drain, source...
        (column 0 is a source), each under a Metal1 column (terminals 's' and 'd'), which the
        primitive extends to its buses. The gates join in a GatPoly bar above the Activ, contacted
        to a Metal1 strip (terminal 'g').
        """
        self.check_mos(kind, w, l, nf)
        key = ("mos", kind, w, l, nf)
        if key in self._cache:
            return self._cache[key]
        r = self.r
        cont, sg, e1 = r("cont"), r("cont_gate_s"), r("cont_diff_enc")
        pitch = cont + 2 * sg + l
        cell = self.new_cell(f"sibrf_{kind}_w{w}_l{l}_nf{nf}")
        wd = 2 * e1 + cont + nf * pitch
        diff = self.box(cell, "diff", 0, 0, wd, w)

        # source and drain columns
        ys = fit_cuts(w, cont, r("cont_s"), r("cont_diff_enc"), self.GRID)
        c_bot, c_top = ys[0], ys[-1] + cont
        enc = r("m1_cont_enc1")
        m1w = self.M1_COLUMN
        mb, mt = c_bot - enc, c_top + enc
        hmin = -(-r("m1_area") // m1w)
        if mt - mb < hmin:
            mb = mt - -(-hmin // self.GRID) * self.GRID
        s_cols, d_cols = [], []
        for i in range(nf + 1):
            x0 = e1 + i * pitch
            for y in ys:
                self.box(cell, "cont", x0, y, x0 + cont, y + cont)
            xc = x0 + cont // 2
            col = self.box(cell, "met1", xc - m1w // 2, mb, xc + m1w // 2, mt)
            (s_cols if i % 2 == 0 else d_cols).append(("met1", col))

        # gates and the contacted bar above the Activ
        gx = [e1 + cont + sg + j * pitch for j in range(nf)]
        pe = r("cont_poly_enc")
        bar_b = w + r("poly_endcap")  # poly contacts at w + 250 >= Cnt.e (140) from Activ
        bar_t = bar_b + cont + 2 * pe
        for x in gx:
            self.box(cell, "poly", x, -r("poly_endcap"), x + l, bar_t)
        cx = wd // 2
        bx0, bx1 = min(gx[0], cx - cont // 2 - pe), max(gx[-1] + l, cx + cont // 2 + pe)
        bx0, bx1 = bx0 // self.GRID * self.GRID, -(-bx1 // self.GRID) * self.GRID
        self.box(cell, "poly", bx0, bar_b, bx1, bar_t)
        gxs = fit_cuts(bx1 - bx0, cont, r("cont_s"), pe, self.GRID)
        cy = bar_b + pe
        for x in gxs:
            self.box(cell, "cont", bx0 + x, cy, bx0 + x + cont, cy + cont)
        gm = self.box(cell, "met1", bx0 + gxs[0] - enc, cy - enc, bx0 + gxs[-1] + cont + enc, cy + cont + enc)
        dev = Device(cell, {"s": s_cols, "d": d_cols, "g": [("met1", gm)], "diff": [("diff", diff)]},
                     {"kind": kind, "model": MOS_KINDS[kind], "w": w, "l": l, "nf": nf,
                      "width": wd, "gate_top": gm.top})
        self._cache[key] = dev
        return dev

    # ------------------------------------------------------------------ tap
    def tap(self, kind: str, w: int, h: int) -> Device:
        """A substrate tie ('ptap': Activ under pSD in the substrate) or well tie ('ntap': Activ in
        NWell), w by h nm of Activ at the origin, contacted along its longer side, Metal1 over it
        (terminal 'tap', met1)."""
        self.check_tap(kind, w, h)
        r = self.r
        short, long_ = min(w, h), max(w, h)
        key = ("tap", kind, w, h)
        if key in self._cache:
            return self._cache[key]
        cell = self.new_cell(f"sibrf_{kind}_{w}x{h}")
        self.box(cell, "tap", 0, 0, w, h)
        if kind == "ptap":
            e = r("psd_enc")
            self.box(cell, "psd", -e, -e, w + e, h + e)
        else:
            n = r("nwell_tap_enc")
            grow = max(n, (r("nwell_w") - short + 1) // 2)
            grow = -(-grow // self.GRID) * self.GRID
            self.box(cell, "nwell", -grow, -grow, w + grow, h + grow)
        cont, enc = r("cont"), r("m1_cont_enc1")
        along = fit_cuts(long_, cont, r("cont_s"), r("cont_diff_enc"), self.GRID)
        across = (short - cont) // 2 // self.GRID * self.GRID
        horiz = w >= h

        def rect(a0, a1, c0, c1, role):  # along-axis a, across-axis c
            return self.box(cell, role, a0, c0, a1, c1) if horiz else self.box(cell, role, c0, a0, c1, a1)

        for a in along:
            rect(a, a + cont, across, across + cont, "cont")
        m = rect(along[0] - enc, along[-1] + cont + enc, across - enc, across + cont + enc, "met1")
        dev = Device(cell, {"tap": [("met1", m)]}, {"kind": kind, "w": w, "h": h})
        self._cache[key] = dev
        return dev

    # ------------------------------------------------------------------ resistor
    def check_res(self, kind: str, w: int, l: int) -> None:
        if kind not in self.RES_KINDS:
            raise KitError(f"kit {self.NAME} has no resistor kind {kind!r}; known: {sorted(self.RES_KINDS)}")
        self.check_sizes(((w, "res_w", "resistor width w"), (l, "res_l", "resistor length l")))

    def resistor(self, kind: str, w: int, l: int) -> Device:
        """An rsil: one GatPoly strip whose body (x 0..w, y 0..l) lies under RES and PolyRes, with a
        contacted head below and above it (terminals 'a' and 'b'). EXTBlock covers the strip. Magic
        and the kit's LVS both read w and l as drawn.

        Units at the pitch share one merged EXTBlock, which the kit allows. Keep is measured to a
        tap's Activ and includes the tap's own pSD enclosure, so the pSD of a ptap at keep sits at
        EXTB.c from the EXTBlock."""
        self.check_res(kind, w, l)
        key = ("res", kind, w, l)
        if key in self._cache:
            return self._cache[key]
        r = self.r
        cont, pe, enc = r("cont"), r("cont_poly_enc"), r("m1_cont_enc1")
        head = r("res_cont_s") + cont + pe
        ext = r("res_extblock_enc")
        cell = self.new_cell(f"sibrf_{kind}_w{w}_l{l}")
        self.box(cell, "poly", 0, -head, w, l + head)
        body = self.box(cell, "polyres", 0, 0, w, l)
        self.box(cell, "res", -r("res_ext"), 0, w + r("res_ext"), l)
        self.box(cell, "extblock", -ext, -head - ext, w + ext, l + head + ext)

        # heads: Metal1 from the Cont row outwards, tall enough for a Via1 at the outer end
        xs = fit_cuts(w, cont, r("cont_s"), pe, self.GRID)
        m1_h = max(cont + 2 * enc, r("via") + 2 * r("m1_via_enc1"))
        inset = pe - enc
        terminals = {}
        for name, c0, outwards in (("a", -r("res_cont_s") - cont, -1), ("b", l + r("res_cont_s"), 1)):
            for x in xs:
                self.box(cell, "cont", x, c0, x + cont, c0 + cont)
            inner = c0 - enc if outwards > 0 else c0 + cont + enc
            m1 = self.box(cell, "met1", inset, inner, w - inset, inner + outwards * m1_h)
            terminals[name] = [("met1", m1)]

        # pitch: Gat.b between strips, M1.e between the heads' Metal1 and the stubs the array adds
        pitch = w + max(r("poly_s"), r("m1_s_wide") - 2 * inset)
        keep = r("extblock_psd_s") + r("psd_enc")
        dev = Device(cell, terminals, {"kind": kind, "model": self.RES_KINDS[kind], "w": w, "l": l,
                                       "bbox": cell.bbox(), "body": body, "pitch": pitch, "keep": keep})
        self._cache[key] = dev
        return dev

    def spice_res(self, name: str, a: str, b: str, body: str, kind: str, w: int, l: int) -> str:
        """One instance line of the kit's subcircuit: drawn w and l, the substrate under the body last."""
        self.check_res(kind, w, l)
        return f"X{name} {a} {b} {body} {self.RES_KINDS[kind]} w={_um(w)}u l={_um(l)}u"

    def res_ohm(self, kind: str, w: int, l: int, corner: str = "typical", temp: float = 27.0) -> float:
        self.check_res(kind, w, l)
        if corner not in RES_SHEET:
            raise KitError(f"kit {self.NAME} has no resistor corner {corner!r}; known: {sorted(RES_SHEET)}")
        tc1, tc2, tnom = RES_TC
        dt = temp - tnom
        ohm = RES_SHEET[corner] * l / (w + RES_DW) + 2 * RES_HEAD * 1000 / w
        return ohm * (1 + tc1 * dt + tc2 * dt * dt)

    def res_mismatch(self, kind: str, w: int, l: int) -> float:
        """The model's local variation of rsh, w and l, each on the body alone; the heads do not vary."""
        self.check_res(kind, w, l)
        s_rsh, s_w, s_l = RES_MISMATCH
        l_um, w_model, w_eff = l / 1000, (w + RES_DW_MISMATCH) / 1000, (w + RES_DW) / 1000
        body = RES_SHEET["typical"] * l_um / w_eff
        share = body / (body + 2 * RES_HEAD / (w / 1000))
        return share * math.hypot(s_rsh / math.sqrt(l_um * w_model), s_w / (math.sqrt(l_um) * w_eff),
                                  s_l / (math.sqrt(w_model) * l_um))


def _um(nm: int) -> str:
    """nm as um in SPICE, exact to the nm."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
