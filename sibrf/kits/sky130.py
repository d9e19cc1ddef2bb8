"""SKY130 (sky130A): layers, rules and device drawing, directly in klayout.db.

The kit's KLayout PCell library does not load here, so every device is drawn from the rules below.
Each rule is a number in nm (or nm^2 for areas) with the name that the SkyWater SKY130 periphery
design rules give it ("SKY130 PDK documentation, Periphery Rules"). Where a rule has a one-direction
variant (licon.5c, licon.8a, li.5, m1.5, via.5a, via2.5, via3.5), the drawing meets the larger value in
the direction named in the comment.
"""

from __future__ import annotations

from .._db import db
from .base import Device, Kit, KitError, fit_cuts, require

# GDS layer/datatype by role (SKY130 PDK documentation, "GDS Layers Information").
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.pin": (67, 16),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.pin": (72, 16),
    "met5.label": (72, 5),
    "met5_res": (72, 13),  # Magic reads met5 under it as sky130_fd_pr__res_generic_m5
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "polyres": (66, 13),
    "res_marker": (66, 13),  # polyres again: the ring check finds a resistor body as poly AND res_marker
    "rpm": (86, 20),
    "boundary": (235, 4),
}

# name -> (value, rule); lengths in nm, areas in nm^2.
RULES = {
    "grid": (5, "x.1: manufacturing grid 0.005 um"),
    "diff_w": (150, "difftap.1: min width of diff or tap"),
    "gate_w": (420, "difftap.2: min width of diff under a gate (transistor width)"),
    "diff_s": (270, "difftap.3: min spacing of diff or tap"),
    "poly_w": (150, "poly.1a: min width of poly (gate length of nfet_01v8)"),
    "poly_s": (210, "poly.2: min spacing of poly"),
    "poly_diff_s": (75, "poly.4: min spacing of field poly to diff"),
    "diff_ext": (250, "poly.7: min extension of diff beyond gate"),
    "poly_endcap": (130, "poly.8: min extension of poly beyond diff"),
    "licon": (170, "licon.1: licon size"),
    "licon_s": (170, "licon.2: min spacing of licon"),
    "licon_diff_enc": (40, "licon.5a: min enclosure of licon by diff"),
    "licon_diff_enc1": (60, "licon.5c: enclosure of licon by diff in one direction (x here)"),
    "licon_tap_enc1": (120, "licon.7: enclosure of licon by tap in one direction (across the strip)"),
    "licon_poly_enc": (50, "licon.8: min enclosure of poly licon by poly"),
    "licon_poly_enc1": (80, "licon.8a: enclosure of poly licon by poly in one direction (x here)"),
    "licon_gate_s": (55, "licon.11: min spacing of diff licon to gate"),
    "licon_npc_s": (90, "licon.13: min spacing of diff licon to npc"),
    "polylicon_diff_s": (190, "licon.14: min spacing of poly licon to diff"),
    "npc_enc": (100, "licon.15: min enclosure of poly licon by npc"),
    "npc_w": (270, "npc.1: min width of npc"),
    "li_w": (170, "li.1: min width of li"),
    "li_s": (170, "li.3: min spacing of li"),
    "li_enc1": (80, "li.5: enclosure of licon by li on two opposite sides"),
    "li_area": (56100, "li.6: min area of li, nm^2"),
    "mcon": (170, "ct.1: mcon size"),
    "mcon_s": (190, "ct.2: min spacing of mcon"),
    "m1_w": (140, "m1.1: min width of met1"),
    "m1_s": (140, "m1.2: min spacing of met1"),
    "m1_mcon_enc": (30, "m1.4: min enclosure of mcon by met1"),
    "m1_mcon_enc1": (60, "m1.5: enclosure of mcon by met1 on two opposite sides"),
    "m1_area": (83000, "m1.6: min area of met1, nm^2"),
    "via": (150, "via.1a: via size"),
    "via_s": (170, "via.2: min spacing of via"),
    "m1_via_enc": (55, "via.4a: min enclosure of via by met1"),
    "m1_via_enc1": (85, "via.5a: enclosure of via by met1 on two opposite sides"),
    "m2_w": (140, "m2.1: min width of met2"),
    "m2_s": (140, "m2.2: min spacing of met2"),
    "m2_via_enc": (55, "m2.4: min enclosure of via by met2"),
    "m2_via_enc1": (85, "m2.5: enclosure of via by met2 on two opposite sides"),
    "m2_area": (67600, "m2.6: min area of met2, nm^2"),
    "via2": (200, "via2.1a: via2 size"),
    "via2_s": (200, "via2.2: min spacing of via2"),
    "m2_via2_enc": (40, "via2.4: min enclosure of via2 by met2"),
    "m2_via2_enc1": (85, "via2.5: enclosure of via2 by met2 on two opposite sides"),
    "m3_w": (300, "m3.1: min width of met3"),
    "m3_s": (300, "m3.2: min spacing of met3"),
    "m3_via2_enc": (65, "m3.4: min enclosure of via2 by met3"),
    "m3_area": (240000, "m3.6: min area of met3, nm^2"),
    "m3_wide_s": (400, "m3.3cd: min spacing of met3 wider than 3 um to met3"),
    "via3": (200, "via3.1: via3 size"),
    "via3_s": (200, "via3.2: min spacing of via3"),
    "m3_via3_enc": (60, "via3.4: min enclosure of via3 by met3"),
    "m3_via3_enc1": (90, "via3.5: enclosure of via3 by met3 on two adjacent sides"),
    "m4_via3_enc": (65, "m4.3: min enclosure of via3 by met4"),
    "m4_w": (300, "m4.1: min width of met4"),
    "m4_s": (300, "m4.2: min spacing of met4"),
    "m4_area": (240000, "m4.4a: min area of met4, nm^2"),
    "m4_wide_s": (400, "m4.5ab: min spacing of met4 wider than 3 um to met4"),
    "via4": (800, "via4.1: via4 size"),
    "via4_s": (800, "via4.2: min spacing of via4"),
    "m4_via4_enc": (190, "via4.4: min enclosure of via4 by met4"),
    # MIM capacitor: capm over a met3 bottom plate, the top plate through via3 to met4
    "capm_w": (1000, "capm.1: min width of capm"),
    "capm_s": (840, "capm.2a: min spacing of capm"),
    "capm_bottom_s": (1200, "capm.2b: min spacing of MIM bottom plates, and of one to other met3"),
    "m3_capm_enc": (140, "capm.3: min enclosure of capm by met3"),
    "capm_via3_enc": (140, "capm.4: min enclosure of via3 by capm"),
    "capm_via3_s": (140, "capm.5: min spacing of capm to via3"),
    "capm_via2_s": (140, "capm.8: min spacing of capm to via2"),
    "capm_m3_s": (1340, "capm.11: min spacing of capm to other met3 as Magic checks it (capm.2b + capm.3)"),
    "m5_w": (1600, "m5.1: min width of met5"),
    "m5_s": (1600, "m5.2: min spacing of met5"),
    "m5_via4_enc": (310, "m5.3: min enclosure of via4 by met5"),
    "m5_area": (4000000, "m5.4: min area of met5, nm^2"),
    "sdm_enc": (125, "nsd.5a / psd.5a: min enclosure of diff or tap by its implant"),
    "sdm_w": (380, "nsd.1 / psd.1: min width of nsdm, psdm"),
    "nwell_tap_enc": (180, "difftap.10: min enclosure of (n+) tap by nwell"),
    "tap_w": (410, "licon.7: tap short side, licon 170 nm enclosed by tap 120 nm across the strip"),
    # rings
    "nwell_w": (840, "nwell.1: min width of nwell"),
    "ptap_nwell_s": (130, "difftap.11: min spacing of p+ tap to nwell"),
    "sdm_opposite_s": (130, "n/psd.7: min spacing of nsdm or psdm to diff or tap of the opposite implant"),
    # deep n-well
    "dnwell_w": (3000, "dnwell.2: min width of deep nwell"),
    "dnwell_nwell_s": (4500, "nwell.7: min spacing of deep nwell to nwell outside it"),
    "nwell_dnwell_out": (400, "nwell.5a: nwell over the deep nwell's edge, outside it"),
    "nwell_dnwell_in": (1030, "nwell.5a / nwell.6: nwell over the deep nwell's edge, inside it (the hole's enclosure by deep nwell)"),
    # resistors
    "res_w_0p35": (350, "rpm.1b: min and max width of prec_resistor xhrpoly_0p35"),
    "res_w_0p69": (690, "rpm.1c: min and max width of prec_resistor xhrpoly_0p69"),
    "res_w_1p41": (1410, "rpm.1d: min and max width of prec_resistor xhrpoly_1p41"),
    "res_w_2p85": (2850, "rpm.1e: min and max width of prec_resistor xhrpoly_2p85"),
    "res_w_5p73": (5730, "rpm.1f: min and max width of prec_resistor xhrpoly_5p73"),
    "res_licons_0p35": (1, "rpm.1g: licons in each terminal of xhrpoly_0p35, a count"),
    "res_licons_0p69": (1, "rpm.1h: licons in each terminal of xhrpoly_0p69, a count"),
    "res_licons_1p41": (2, "rpm.1i: licons in each terminal of xhrpoly_1p41, a count"),
    "res_licons_2p85": (4, "rpm.1j: licons in each terminal of xhrpoly_2p85, a count"),
    "res_licons_5p73": (8, "rpm.1k: licons in each terminal of xhrpoly_5p73, a count"),
    "res_l": (510, "P+ poly.1a: Magic's least xhrpoly of 350 nm, which it reads as l less 80 nm at each head"),
    "rpm_w": (1270, "rpm.1a: min width of rpm"),
    "rpm_s": (840, "rpm.2: min spacing of rpm"),
    "rpm_enc": (200, "rpm.3: min enclosure of prec_resistor by rpm"),
    "res_psdm_enc": (110, "rpm.4: min enclosure of prec_resistor by psdm"),
    "res_npc_enc": (95, "rpm.5 / npc.5: enclosure of prec_resistor by npc, min and max at the slotted licons"),
    "rpm_nsdm_s": (200, "rpm.6: min spacing of rpm to nsdm"),
    "rpm_poly_s": (200, "rpm.7: min spacing of rpm to poly"),
    "res_poly_s": (480, "poly.9: min spacing of poly resistor to poly or to diff or tap"),
    "res_licon_w": (190, "licon.1b: width of licon in prec_resistor"),
    "res_licon_l": (2000, "licon.1c: length of licon in prec_resistor"),
    "res_licon_s": (510, "licon.2c: min spacing of slotted licons side by side"),
    "res_licon_enc": (80, "licon.8a / li.5: enclosure of the slotted licon by poly and by li"),
    "res_sdm_s": (380, "n/psd.2: min spacing of nsdm, psdm"),
    "res_npc_s": (270, "npc.2: min spacing of npc"),
}

# Metal stack from li upwards and its cuts (Kit.CUTS), with the larger one-direction enclosures.
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    ("li", "met1"): ("mcon", "mcon", "mcon_s", None, None, "m1_mcon_enc1"),
    ("met1", "met2"): ("via", "via", "via_s", None, "m1_via_enc1", "m2_via_enc1"),
    ("met2", "met3"): ("via2", "via2", "via2_s", None, "m2_via2_enc1", "m3_via2_enc"),
    ("met3", "met4"): ("via3", "via3", "via3_s", None, "m3_via3_enc1", "m4_via3_enc"),
}

MOS_KINDS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
# the implant of each kind's source and drain, and the tap kind of its body
MOS_IMPLANT = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm"}
MOS_BODY_TAP = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}
RES_KINDS = {"res_high_po": "sky130_fd_pr__res_high_po_{w}"}

# sky130_fd_pr__res_high_po of the SKY130 continuous model library, which signoff simulates (the
# fixed-width cells only set its w). R = rhead_ps h / (weff + 0.1558) + rsh leff / weff (1 + tc1 dT +
# tc2 dT^2) with dT = T - tnom, weff = w + rbody_dw - 0.0672 max(0.69 - w, 0), rbody_dw = -0.001 +
# 2 sw_polycd, leff = l + 0.247 (um). The head has no temperature coefficient.
RES_HEAD = 345.8312       # ohm um, rhead_ps
RES_HEAD_DW = 155.8       # nm added to weff in the head
RES_DL = 247              # nm, leff - l
RES_DW = -1               # nm, rbody_dw without poly CD
RES_NARROW = (0.0672, 690)  # weff falls by 0.0672 (690 nm - w) under 690 nm
RES_TC = (0.514e-3, 0.122e-5, 30.0)   # tc1sky130_fd_pr__res_generic_pobody, tc2..., tnom of rbody_model
RES_SHEET = {"typical": 325.0, "high": 370.0, "low": 277.0}   # ohm/sq, sw_sky130_fd_pr__res_high_po_rs
RES_HEAD_FACTOR = {"typical": 1.0, "high": 1.125, "low": 0.875}  # sw_poly_head_res
RES_POLYCD = {"tt": 0.0, "sf": 0.0, "fs": 0.0, "ss": 5.5, "ff": -5.5}  # nm, sw_polycd of each fet corner
RES_PROCESS = {"typical": "tt", "high": "ss", "low": "ff"}  # the process each res corner comes with
RES_MISMATCH = (2.060e-2, 6.300e-2)  # sw_mm_sky130_fd_pr__res_high_po, sw_mm_..._res_generic_po_head

# sky130_fd_pr__cap_mim_m3_1 of the SKY130 continuous model library, which signoff simulates:
# C = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw), w and l the capm box in um. The dw acts
# as a perimeter term of sw_cap_mim_ca dw / 2 per um of edge (0.15 fF/um at tt).
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA = {"typical": 2.00e-15, "high": 2.23e-15, "low": 1.78e-15}  # F/um^2, sw_cap_mim_ca
MIM_DW = {"typical": 150, "high": 245, "low": 55}                   # nm, sw_cap_mim_dw


class Sky130(Kit):
    NAME = "sky130"
    GRID = 5
    LAYERS = LAYERS
    RULES = RULES
    MOS_KINDS = MOS_KINDS
    RES_KINDS = RES_KINDS
    NMOS = "nfet_01v8"
    PMOS = "pfet_01v8"
    TAP_METALS = ("li", "met1")
    # tap kind -> (roles ANDed, roles taken away): what the ring check reads as each kind of ring
    RING_TAPS = {"ptap": (("tap", "psdm"), ("nwell",)), "ntap": (("tap", "nsdm", "nwell"), ())}
    RING_CONTACT = ("licon", "li")  # the cut on a tap and the metal above it
    RING_GAP = (("sdm_enc", "sdm_opposite_s"),)  # sums that part a ptap ring from an ntap ring
    STACK = STACK
    CUTS = CUTS
    PLATE_CUTS = {"via3": "capm"}

    # gap kept between a diff licon column and the gate (>= licon.11)
    SG = 75

    def r(self, name):
        return self.RULES[name][0]

    def _rule_text(self, name):
        return self.RULES[name][1]

    # ------------------------------------------------------------------ implants and netlist
    def n_implant(self, cell, box) -> None:
        """nsdm over the box, grown by its enclosure of diff."""
        self.implant(cell, box, self.NMOS)

    def implant(self, cell, box, kind: str) -> None:
        """The source and drain implant of transistor `kind` over the box, grown by its enclosure of diff."""
        e = self.r("sdm_enc")
        self.box(cell, MOS_IMPLANT[kind], box.left - e, box.bottom - e, box.right + e, box.top + e)

    def body_tap(self, kind: str) -> str:
        """The tap kind that ties the body of transistor `kind`."""
        self.model(kind)
        return MOS_BODY_TAP[kind]

    def deep_nwell(self, cell, holes, ring_gap: int = 300) -> "db.Box":
        """Deep n-well under the p-well boxes `holes`, each an isolated p-well: nwell over the deep
        n-well's edge (0.4 um out, 1.03 um in) and between the holes. Returns the box inside which an
        ntap ring on the nwell must lie (`ring_gap` outside the holes' hull), so the caller draws it."""
        hull = db.Box()
        for h in holes:
            hull += h
        edge = self.r("nwell_dnwell_in")
        dnw = hull.enlarged(edge, edge)
        require(min(dnw.width(), dnw.height()) >= self.r("dnwell_w"), "dnwell.2",
                f"deep n-well {dnw.width()} x {dnw.height()} nm is under {self.r('dnwell_w')} nm")
        for a in holes:
            for b in holes:
                if a != b and a.overlaps(b.enlarged(self.r("nwell_w"), self.r("nwell_w"))):
                    raise KitError(f"p-wells {a} and {b} leave less than {self.r('nwell_w')} nm of nwell "
                                   f"between them (rule nwell.1)")
        self.box(cell, "dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
        out = self.r("nwell_dnwell_out")
        well = db.Region(dnw.enlarged(out, out)) - db.Region([db.Polygon(h) for h in holes])
        cell.shapes(self.layer("nwell")).insert(well)
        return hull.enlarged(ring_gap, ring_gap)

    def spice_mos(self, name: str, d: str, g: str, s: str, b: str, kind: str, w: int, l: int,
                  nf: int) -> str:
        """One instance line: total width W and length L in um, nf fingers."""
        return f"X{name} {d} {g} {s} {b} {self.model(kind)} L={l / 1000:g} W={w / 1000:g} nf={nf}"

    # ------------------------------------------------------------------ transistor
    def mos(self, kind: str, w: int, l: int, nf: int) -> Device:
        """A multi-finger transistor: nf gates of length l over one diffusion of finger width w.

        Diffusion bottom at y = 0, left at x = 0. Contact columns alternate source, drain, source...
        (column 0 is a source). Gates join in a poly bar above the diffusion, contacted to a met1
        strip (terminal 'g'). Each source and drain column carries li and a met1 column
        (terminals 's' and 'd'), which the primitive extends to its buses.
        """
        self.check_mos(kind, w, l, nf)
        key = ("mos", kind, w, l, nf)
        if key in self._cache:
            return self._cache[key]
        r = self.r
        lic, sg = r("licon"), self.SG
        e1 = r("licon_diff_enc1")
        pitch = lic + 2 * sg + l
        cell = self.new_cell(f"sibrf_{kind}_w{w}_l{l}_nf{nf}")
        wd = 2 * e1 + lic + nf * pitch
        diff = self.box(cell, "diff", 0, 0, wd, w)
        e = r("sdm_enc")
        self.box(cell, MOS_IMPLANT[kind], -e, -e, wd + e, w + e)
        # contact columns
        ys = fit_cuts(w, lic, r("licon_s"), r("licon_diff_enc"), self.GRID)
        require(len(ys) > 0, "licon.5a", f"finger width {w} nm holds no diff licon")
        lic_bot, lic_top = ys[0], ys[-1] + lic
        ms = fit_cuts(lic_top - lic_bot, r("mcon"), r("mcon_s"), 0, self.GRID)
        m1w = 260  # met1 column: mcon enclosed >= 30 across, via of the primitive enclosed 55 across
        s_cols, d_cols = [], []
        for i in range(nf + 1):
            x0 = e1 + i * pitch
            for y in ys:
                self.box(cell, "licon", x0, y, x0 + lic, y + lic)
            self.box(cell, "li", x0, lic_bot - r("li_enc1"), x0 + lic, lic_top + r("li_enc1"))
            for y in ms:
                self.box(cell, "mcon", x0, lic_bot + y, x0 + lic, lic_bot + y + r("mcon"))
            mb = lic_bot + ms[0] - r("m1_mcon_enc1")
            mt = lic_bot + ms[-1] + r("mcon") + r("m1_mcon_enc1")
            hmin = -(-r("m1_area") // m1w)
            if mt - mb < hmin:
                mb = mt - ((hmin + self.GRID - 1) // self.GRID) * self.GRID
            xc = x0 + lic // 2
            col = self.box(cell, "met1", xc - m1w // 2, mb, xc + m1w // 2, mt)
            (s_cols if i % 2 == 0 else d_cols).append(("met1", col))
        # gates and the poly bar above the diffusion
        gx = [e1 + lic + sg + j * pitch for j in range(nf)]
        bar_b = w + 200  # poly licon bottom at w + 250 >= licon.14 (190) from diff
        pe, pe1 = r("licon_poly_enc"), r("licon_poly_enc1")
        bar_t = bar_b + lic + 2 * pe
        for x in gx:
            self.box(cell, "poly", x, -r("poly_endcap"), x + l, bar_t)
        cx = wd // 2
        bx0, bx1 = min(gx[0], cx - lic // 2 - pe1), max(gx[-1] + l, cx + lic // 2 + pe1)
        bx0, bx1 = bx0 // self.GRID * self.GRID, -(-bx1 // self.GRID) * self.GRID
        self.box(cell, "poly", bx0, bar_b, bx1, bar_t)
        gxs = fit_cuts(bx1 - bx0, lic, r("licon_s"), pe1, self.GRID)
        ly0 = bar_b + pe
        for x in gxs:
            self.box(cell, "licon", bx0 + x, ly0, bx0 + x + lic, ly0 + lic)
        gl0, gl1 = bx0 + gxs[0] - r("li_enc1"), bx0 + gxs[-1] + lic + r("li_enc1")
        self.box(cell, "li", gl0, ly0, gl1, ly0 + lic)
        ne = r("npc_enc")
        self.box(cell, "npc", bx0 + gxs[0] - ne, ly0 - ne, bx0 + gxs[-1] + lic + ne, ly0 + lic + ne)
        gms = fit_cuts(gl1 - gl0, r("mcon"), r("mcon_s"), 0, self.GRID)
        for x in gms:
            self.box(cell, "mcon", gl0 + x, ly0, gl0 + x + r("mcon"), ly0 + r("mcon"))
        gm = self.box(cell, "met1", gl0 + gms[0] - r("m1_mcon_enc1"), ly0 - r("m1_mcon_enc"),
                      gl0 + gms[-1] + r("mcon") + r("m1_mcon_enc1"), ly0 + r("mcon") + r("m1_mcon_enc"))
        dev = Device(cell, {"s": s_cols, "d": d_cols, "g": [("met1", gm)], "diff": [("diff", diff)]},
                     {"kind": kind, "model": MOS_KINDS[kind], "w": w, "l": l, "nf": nf,
                      "width": wd, "gate_top": gm.top})
        self._cache[key] = dev
        return dev

    # ------------------------------------------------------------------ tap
    def tap(self, kind: str, w: int, h: int) -> Device:
        """A substrate tap ('ptap': p+ on substrate) or well tap ('ntap': n+ in n-well), w by h nm
        of tap diffusion at the origin, contacted along its longer side, li and met1 over it
        (terminal 'tap', met1)."""
        self.check_tap(kind, w, h)
        r = self.r
        short, long_ = min(w, h), max(w, h)
        key = ("tap", kind, w, h)
        if key in self._cache:
            return self._cache[key]
        cell = self.new_cell(f"sibrf_{kind}_{w}x{h}")
        self.box(cell, "tap", 0, 0, w, h)
        e = r("sdm_enc")
        self.box(cell, "psdm" if kind == "ptap" else "nsdm", -e, -e, w + e, h + e)
        if kind == "ntap":
            n = r("nwell_tap_enc")
            self.box(cell, "nwell", -n, -n, w + n, h + n)
        lic = r("licon")
        along = fit_cuts(long_, lic, r("licon_s"), r("li_enc1"), self.GRID)
        across = (short - lic) // 2 // self.GRID * self.GRID
        horiz = w >= h

        def rect(a0, a1, c0, c1, role):  # along-axis a, across-axis c
            return self.box(cell, role, a0, c0, a1, c1) if horiz else self.box(cell, role, c0, a0, c1, a1)

        for a in along:
            rect(a, a + lic, across, across + lic, "licon")
        rect(along[0] - r("li_enc1"), along[-1] + lic + r("li_enc1"), across, across + lic, "li")
        la0, la1 = along[0] - r("li_enc1"), along[-1] + lic + r("li_enc1")
        # mcons 70 nm in from the li's ends: in a ring corner the strip abuts another, whose mcons lie
        # 120 nm inside it, and the two must keep ct.2
        mc = fit_cuts(la1 - la0, r("mcon"), r("mcon_s"), max(0, r("mcon_s") - across), self.GRID)
        for a in mc:
            rect(la0 + a, la0 + a + r("mcon"), across, across + r("mcon"), "mcon")
        m = rect(la0 + mc[0] - r("m1_mcon_enc1"), la0 + mc[-1] + r("mcon") + r("m1_mcon_enc1"),
                 across - r("m1_mcon_enc"), across + lic + r("m1_mcon_enc"), "met1")
        dev = Device(cell, {"tap": [("met1", m)]}, {"kind": kind, "w": w, "h": h})
        self._cache[key] = dev
        return dev

    # ------------------------------------------------------------------ resistor
    def res_widths(self) -> dict:
        """Width in nm -> its tag in the model name (0p35 ...), from rules rpm.1b to rpm.1f."""
        return {v: name[len("res_w_"):] for name, (v, _) in self.RULES.items() if name.startswith("res_w_")}

    def res_model(self, kind: str, w: int) -> str:
        return self.RES_KINDS[kind].format(w=self.res_widths()[w])

    def check_res(self, kind: str, w: int, l: int) -> None:
        if kind not in self.RES_KINDS:
            raise KitError(f"kit {self.NAME} has no resistor kind {kind!r}; known: {sorted(self.RES_KINDS)}")
        self.check_sizes(((w, None, "resistor width w"), (l, None, "resistor length l")))
        widths = self.res_widths()
        require(w in widths, "rpm.1b to rpm.1f",
                f"{kind} comes in widths {sorted(widths)} nm only, not {w} nm")
        self.check_sizes(((l, "res_l", "resistor length l"),))

    def spice_res(self, name: str, a: str, b: str, body: str, kind: str, w: int, l: int) -> str:
        """The line xschem writes for the kit's symbol: the model names the width, L is the length of
        the poly resistor marker in um, which Magic extracts as its body plus 80 nm of each head."""
        self.check_res(kind, w, l)
        length = f"{l / 1000:.3f}".rstrip("0").rstrip(".")
        return f"X{name} {a} {b} {body} {self.res_model(kind, w)} L={length} mult=1 m=1"

    def resistor(self, kind: str, w: int, l: int) -> Device:
        """A p+ poly resistor of fixed width w: poly x 0..w, the resistor marker (66/13) over y 0..l,
        and a head of slotted licons, li and met1 beyond each end (terminal 'a' below, 'b' above).
        Magic reads the body as l less 80 nm at each end and adds the 160 nm back, so it reports w and l.

        psdm and rpm reach half the poly.9 gap beyond the poly on the long sides, so units placed at
        exactly params['pitch'] share one psdm and one rpm. Up to 840 nm further apart they would
        break psd.2 or rpm.2 unless the array fills the gap. params['keep'] is measured to the tap's
        edge and holds the tap's own implant (125 nm) and its spacing to our psdm (380 nm)."""
        self.check_res(kind, w, l)
        key = ("res", kind, w, l)
        if key in self._cache:
            return self._cache[key]
        r, g = self.r, self.GRID

        def up(v):
            return -(-v // g) * g

        tag = self.res_widths()[w]
        enc = r("res_licon_enc")
        head = r("res_licon_l") + enc
        xs = fit_cuts(w, r("res_licon_w"), r("res_licon_s"), enc, g)
        require(len(xs) == r(f"res_licons_{tag}"), self.RULES[f"res_licons_{tag}"][1].split(":")[0],
                f"{len(xs)} slotted licons fit across {w} nm, the rule asks {r(f'res_licons_{tag}')}")
        gap = max(r("res_poly_s"), 2 * r("res_npc_enc") + r("res_npc_s"),
                  r("res_licon_s") - 2 * enc, r("li_s"), r("m1_s"))
        side = up(-(-gap // 2))
        psdm_x = max(r("res_psdm_enc"), side)
        rpm_x = max(r("rpm_enc"), side, up(-(-(r("rpm_w") - w) // 2)))
        bottom, top = -head, l + head

        cell = self.new_cell(f"sibrf_res_high_po_{tag}_l{l}")
        self.box(cell, "poly", 0, bottom, w, top)
        self.box(cell, "polyres", 0, 0, w, l)
        e, n, p = r("res_psdm_enc"), r("res_npc_enc"), r("rpm_enc")
        self.box(cell, "psdm", -psdm_x, bottom - e, w + psdm_x, top + e)
        self.box(cell, "npc", -n, bottom - n, w + n, top + n)
        self.box(cell, "rpm", -rpm_x, bottom - p, w + rpm_x, top + p)

        # heads
        mx = fit_cuts(w, r("mcon"), r("mcon_s"), r("m1_mcon_enc1"), g)
        my = fit_cuts(head, r("mcon"), r("mcon_s"), r("m1_mcon_enc"), g)
        terminals = {}
        for name, edge, out in (("a", 0, -1), ("b", l, 1)):
            far = edge + out * head
            y0, y1 = sorted((edge, edge + out * r("res_licon_l")))
            for x in xs:
                self.box(cell, "licon", x, y0, x + r("res_licon_w"), y1)
            self.box(cell, "li", 0, edge - out * enc, w, far)
            base = min(edge, far)
            for x in mx:
                for y in my:
                    self.box(cell, "mcon", x, base + y, x + r("mcon"), base + y + r("mcon"))
            terminals[name] = [("met1", self.box(cell, "met1", 0, edge, w, far))]

        keep = max(r("res_poly_s") - min(rpm_x, p),
                   r("res_sdm_s") + r("sdm_enc") - min(rpm_x - psdm_x, p - e),
                   r("rpm_nsdm_s") + r("sdm_enc"), r("rpm_poly_s"))
        dev = Device(cell, terminals,
                     {"kind": kind, "model": self.res_model(kind, w), "w": w, "l": l, "head": head,
                      "bbox": cell.bbox(), "pitch": w + gap, "keep": up(keep)})
        self._cache[key] = dev
        return dev

    def res_ohm(self, kind: str, w: int, l: int, corner: str = "typical", temp: float = 27.0,
                process: str | None = None) -> float:
        """Hand value at a resistor corner ('typical', 'high', 'low') and temperature in C. Poly CD
        comes from the process, by default the one that the locked corners pair with the resistor
        corner (tt, ss, ff): at ss the body is 11 nm wider."""
        return sum(self._res_parts(kind, w, l, corner, temp, process))

    def _res_parts(self, kind, w, l, corner, temp, process):
        """(head, body) in ohm."""
        self.check_res(kind, w, l)
        if corner not in RES_SHEET:
            raise KitError(f"kit {self.NAME} has no resistor corner {corner!r}; known: {list(RES_SHEET)}")
        process = process or RES_PROCESS[corner]
        if process not in RES_POLYCD:
            raise KitError(f"kit {self.NAME} has no process corner {process!r}; known: {list(RES_POLYCD)}")
        narrow, below = RES_NARROW
        weff = (w + RES_DW + 2 * RES_POLYCD[process] - narrow * max(below - w, 0)) / 1000
        leff = (l + RES_DL) / 1000
        tc1, tc2, tnom = RES_TC
        dt = temp - tnom
        head = RES_HEAD * RES_HEAD_FACTOR[corner] / (weff + RES_HEAD_DW / 1000)
        return head, RES_SHEET[corner] * leff / weff * (1 + tc1 * dt + tc2 * dt * dt)

    def res_mismatch(self, kind: str, w: int, l: int) -> float:
        """Sigma of (R - mean) / mean at tt and 27 C: the body's sheet varies by sw_mm..res_high_po
        over sqrt(w l) and the head's by sw_mm..head over sqrt(w), w and l drawn, in um."""
        body_mm, head_mm = RES_MISMATCH
        head, body = self._res_parts(kind, w, l, "typical", 27.0, None)
        wu, lu = w / 1000, l / 1000
        return ((body * body_mm) ** 2 / (wu * lu) + (head * head_mm) ** 2 / wu) ** 0.5 / (head + body)

    # ------------------------------------------------------------------ MIM capacitor
    def check_mim(self, w: int, l: int) -> None:
        self.check_sizes(((w, "capm_w", "MIM width w"), (l, "capm_w", "MIM length l")))

    def spice_mim(self, name: str, top: str, bottom: str, w: int, l: int) -> str:
        """The line xschem writes for the kit's symbol, top plate first, W and L in um."""
        self.check_mim(w, l)
        size = {k: f"{v / 1000:.3f}".rstrip("0").rstrip(".") for k, v in (("W", w), ("L", l))}
        return f"X{name} {top} {bottom} {MIM_MODEL} W={size['W']} L={size['L']} MF=1 m=1"

    def mim(self, w: int, l: int) -> Device:
        """A MIM capacitor: capm over x 0..w, y 0..l, which Magic extracts as W and L. The met3 under
        it, grown by capm.3, is the bottom plate (terminal 'bottom'); a via3 array over the capm
        joins the top plate to met4 over the same box (terminal 'top').

        params['keep'] is the least distance from the capm to met3 that is not its own plate and
        params['gap'] the least to another MIM's capm. A via2 on met3 joined to the plate keeps
        capm.8 from the capm."""
        self.check_mim(w, l)
        key = ("mim", w, l)
        if key in self._cache:
            return self._cache[key]
        r, g = self.r, self.GRID
        cell = self.new_cell(f"sibrf_mim_w{w}_l{l}")
        self.box(cell, "capm", 0, 0, w, l)
        e = r("m3_capm_enc")
        bottom = self.box(cell, "met3", -e, -e, w + e, l + e)
        xs = fit_cuts(w, r("via3"), r("via3_s"), r("capm_via3_enc"), g)
        ys = fit_cuts(l, r("via3"), r("via3_s"), r("capm_via3_enc"), g)
        for x in xs:
            for y in ys:
                self.box(cell, "via3", x, y, x + r("via3"), y + r("via3"))
        top = self.box(cell, "met4", 0, 0, w, l)
        dev = Device(cell, {"top": [("met4", top)], "bottom": [("met3", bottom)]},
                     {"model": MIM_MODEL, "w": w, "l": l, "keep": r("capm_m3_s"),
                      "gap": max(r("capm_s"), 2 * e + r("capm_bottom_s"))})
        self._cache[key] = dev
        return dev

    def mim_farad(self, w: int, l: int, corner: str = "typical") -> float:
        """Hand value of one MIM in F at a capacitor corner ('typical', 'high', 'low'), from the
        model card's area capacitance and its dw."""
        self.check_mim(w, l)
        if corner not in MIM_AREA:
            raise KitError(f"kit {self.NAME} has no capacitor corner {corner!r}; known: {list(MIM_AREA)}")
        dw = MIM_DW[corner]
        return MIM_AREA[corner] * (w + dw) * (l + dw) / 1e6
