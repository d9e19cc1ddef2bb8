# quad_sg13g2: switch on-resistance and its mismatch

The SG13G2 test instance of the cross-quad switching quartet (architecture, section 4.2), drawn by
the same generator as quad_sky130 (doc/quad-sky130.md) through the SG13G2 kit layer. Cell
`quad_sg13g2`, ports `LOP LON S1 S2 OUTP OUTN VSS`; schematic
tests/cases/quad_sg13g2/quad_sg13g2.spice (hand-written SPICE, apart from the layout code;
tests/test_quad_schematic.py holds it to params.toml).

| switch | drain | gate | source | body |
|---|---|---|---|---|
| M11 | OUTP | LOP | S1 | VSS |
| M12 | OUTN | LON | S1 | VSS |
| M13 | OUTP | LON | S2 | VSS |
| M14 | OUTN | LOP | S2 | VSS |

Each switch: sg13_lv_nmos, l = 0.13 um, 2 units (one per row), each ng = 4 gates of 1.0 um: 8
fingers, W = 8 um. Four dummies, each one gate of 1.0 um at a row end, wholly on VSS (whole units of ng = 4 before commit c310da1).

## The kit layer

sibrf.kits.sg13g2 draws its transistors, substrate and well ties and via stacks from the rules of
the "SG13G2 Layout Rules" (sections 5.1 to 5.20), each a named number beside its rule name. We do
not call the kit's SG13_dev PCells. They load only inside `klayout -zz`, while the primitives, tests
and sizing run in any Python with klayout.db. Drawing the devices ourselves also gives both kits one
terminal geometry (source and drain columns on the first metal, the gates joined in a contacted poly
bar above the diffusion), so the quad routes them without naming a layer.

The kit layer grew where the quad named SKY130. The core nMOS kind (`Kit.NMOS`), the implant that
makes an nMOS row n+ (`n_implant`: nsdm on SKY130, nothing on SG13G2, where n+ is wherever pSD is
not), the metals of a tap strip that a ring joins at its corners (`TAP_METALS`: li and met1 on SKY130,
Metal1 on SG13G2) and a SPICE instance line in the kit's syntax (`spice_mos`) now sit in the kit
layer. The size checks of transistors and taps (`check_mos`, `check_tap`) and the via stack, driven
by each kit's table of cuts, are one method each on the base class. The quad's placement and routing are unchanged,
and the SKY130 instances' GDS is the same shape for shape as before the change (an XOR of every
layer of quad_sky130 and quad_sky130_min, built before and after, gave no shape).

| SG13G2 limit | value | rule |
|---|---|---|
| finger width | 0.30 um | Cnt.a + 2 Cnt.c, the narrowest Activ that holds a contact |
| gate length | 0.13 um | Gat.a1 |
| grid | 5 nm | manufacturing grid |
| tie short side | 0.30 um | Cnt.c |
| Via2 pad | 0.29 um | V2.a + 2 V2.c1 (M3.c1) |

tests/test_kit_sg13g2.py holds each limit with a case 5 nm past it, which raises before anything is
drawn. tests/test_quad.py checks that the generator gives both kits the same topology: the same
twelve unit slots with the same switch in each, the same port labels on the same metals, and the
same instance nets in its netlist.

## Layout

![quad_sg13g2](quad_sg13g2.png)

(Picture made by `make views`: `python -m sibrf.view build/gds/quad_sg13g2.gds doc/quad_sg13g2.png`.)

Pattern `xABCDx/xDCBAx`, routed as on SKY130: gate strips climb on Metal1 to the LOP and LON buses
(Metal2) between the rows, source and drain columns drop to four Metal2 buses per row, joined between
the rows by Metal3 straps at both sides, and a closed substrate tie ring (Activ under pSD, Metal1,
VSS) surrounds the cell. Area 275.44 um^2 (figure quad_sg13g2.area_um2 of `signoff run
signoff/primitives-sg13g2.toml -j 2` at commit c310da1; 316.14 um^2 with whole-unit dummies).

A second instance, quad_sg13g2_min (tests/cases/quad_sg13g2_min: one finger of 0.3 um, l 0.13 um per
unit, the smallest the kit layer draws), is judged in drc, lvs and pex in the same run (173.62 um^2).
A sweep of eight other sizes (doc/probes/sweep.py with `sg13g2`: ng 1 to 6, l 130 to 500 nm,
finger widths 300 to 5000 nm, an odd 305 nm finger at l 135 nm, M12 at half width in four of them;
`signoff run OUT/sweep.toml --only drc,lvs,pex`, matching each against the generator's own netlist)
passed drc, lvs and pex at every size. DRC runs the kit's KLayout decks, the main deck and
sg13g2_maximal.drc, which checks Act.c, Gat.c, Cnt.f, M1.c1 and pSD.j among others. Density is not
judged on a cell without `density = true`.

Magic extracts each finger as its own instance: 48 instances of w = 1u, l = 0.13u in
build/signoff/primitives-sg13g2/netlists/quad_sg13g2.spice, for 12 units of ng = 4. This answers the
question of W1 in doc/design_review.rst for drawn devices. SG13G2 extraction does not keep ng
fingers as one instance, so the expanded view's count stands.

## Conditions (bench `ron`, benches/sg13g2/quad_ron.sp)

The bench drives the switches as the SG13G2 up-mixer does (designs/upmixer/sg13g2/hand.md). Its LO
common mode is vdd - 0.21 V with 0.4 V peak per side, so the LO high level is 0.19 V above vdd. At
tt and 1.2 V the sizing puts the quads' common source at 0.415 V, 0.79 V below vdd.

| node | level | at 1.08 / 1.2 / 1.32 V |
|---|---|---|
| on-gate (LO high) | vdd + 0.19 V | 1.27 / 1.39 / 1.51 V |
| off-gate (LO low) | vdd - 0.61 V | 0.47 / 0.59 / 0.71 V |
| S1, S2 (and Vsb, body at 0 V) | vdd - 0.79 V | 0.29 / 0.41 / 0.53 V |
| OUTP, OUTN | S + 50 mV | 0.34 / 0.46 / 0.58 V |

Vgs on is 0.98 V and Vgs off 0.18 V at every supply. The off switch on each drain adds at most
1.7e-4 of the on current (ff, 85 C, 1.08 V). The three numbers (LO high 0.19 V above vdd, S 0.79 V
below vdd, 0.4 V peak) are named once per kit in sibrf/sizing/switch.py and once in the deck, and
tests/test_switch_hand.py holds them equal. tests/test_upmixer_sizing.py holds them to the sizing
of each kit. As on SKY130, one run gives both operating points, with the gate sources swapped by
`alter`.

## Hand calculation

`python -m sibrf.sizing.switch --kit sg13g2 --table` sweeps Vgs from 0 to 1.5 V (Vds 50 mV, source
at vdd - 0.79 V) in ngspice with the kit's cornerMOSlv.lib and writes
designs/quad/sg13g2/sg13_lv_nmos_triode.csv for one finger (w1_nf1, as extracted) and one unit
(w4_nf4, as in the schematic), at the three corners of signoff/primitives-sg13g2.limits.toml and 16
crossings. On this kit the two views give the same current per finger at every corner and crossing.
Ron = Vds / Id per finger / 8. From `python -m sibrf.sizing.switch --kit sg13g2`, the same for all
four switches and both views:

| corner | S | Id/finger | Ron | k' | Vt | Ron square law | gm/Id |
|---|---|---|---|---|---|---|---|
| tt | 0.41 V | 38.810 uA | 161.0 ohm | 273.3 uA/V^2 | 0.612 V | 161.7 ohm (+0.4%) | 2.76 /V |
| ss_hot | 0.29 V | 33.587 uA | 186.1 ohm | 240.5 uA/V^2 | 0.618 V | 186.6 ohm (+0.3%) | 2.81 /V |
| ff_cold | 0.53 V | 43.347 uA | 144.2 ohm | 296.3 uA/V^2 | 0.602 V | 145.2 ohm (+0.7%) | 2.68 /V |

At the crossings (Ron of the channel in ohm, same command):

| process | -40 C, 1.08 V | -40 C, 1.2 V | -40 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.2 V | 85 C, 1.32 V |
|---|---|---|---|---|---|---|
| tt | 153.0 | 161.6 | 170.5 | 162.1 | 169.1 | 176.2 |
| ss | 177.8 | 188.6 | 199.7 | 186.1 | 195.0 | 204.1 |
| ff | 131.3 | 137.7 | 144.2 | 145.0 | 150.2 | 155.5 |

The worst is ss at 85 C and 1.32 V, 204.1 ohm. Ron rises with the supply because the source, and so
Vsb, rises with it while Vgs stays 0.98 V.

Contacts and wiring add 17.7 to 18.1 ohm by hand, from the drawn cut counts and the typical values
of the kit's Magic extraction rules (Cont 17 ohm, Via1 and Via2 9 ohm per cut, Metal1 110 mohm/sq,
Metal2 and Metal3 88 mohm/sq). The process specification was not read for them.

| part | per switch | ohm |
|---|---|---|
| Cont | 12 on the drain side, 18 on the source side | 17/12 + 17/18 = 2.36 |
| Via1 | 4 drain and 6 source columns, one each | 9/4 + 9/6 = 3.75 |
| Via2 | one per row at each pin, the two rows in parallel | 9/2 + 9/2 = 9.00 |
| Metal1 columns | 260 nm wide, 0.65 to 3.05 um to their bus | 0.23 to 0.37 |
| Metal2 buses | 500 nm wide, 4.6 to 13.8 um from strap to unit | 1.62 to 1.76 |
| Metal3 straps | 500 nm wide, from the mirror line to each row's bus | 0.70 to 0.84 |
| total | M11 / M12 / M13 / M14 | 17.65 / 17.88 / 17.85 / 18.08 |

The drain bus differs between the switches of a pair (OUTP lies nearer the row than OUTN), so by
hand M11 - M12 is -0.23 ohm (-0.13%) and M14 - M13 +0.23 ohm (+0.13%). This arithmetic was done in
a scratch script, not kept.

## Mismatch expectation

The kit's mismatch library ("ngspice mismatch parameters" of its MOS mismatch library) gives the
sg13_lv_nmos subcircuit, per instance, a Vt shift of sigma 3.9 mV um / sqrt(W L) with no geometry
factor, a mobility factor of sigma 0.5% um / sqrt(W L), and W and L shifts of sigma 4 nm and 2 nm
(W the instance's total width). Ron does not follow W, L and the mobility one to one. One op of a
single finger with each parameter moved (doc/probes/sg13g2_ron_sensitivity.sp, `ngspice -b` with
the kit's .spiceinit and PDK=ihp-sg13g2; the ss and ff lines with its section, temperature and
levels changed) gives dln Ron / dln x:

| corner | mobility factor | W | L | gm/Id |
|---|---|---|---|---|
| tt | -0.85 | -1.13 | +0.055 | 2.76 /V |
| ss_hot | -0.87 | -1.14 | +0.27 | 2.80 /V |
| ff_cold | -0.83 | -1.12 | -0.19 | 2.68 /V |

The model's pocket implant leaves Ron nearly flat in L at 130 nm. sibrf/sizing/switch.py holds tt's
three numbers and computes, per instance,

    sigma(Ron)/Ron = sqrt((gm/Id sigma(Vt))^2 + (0.85 sigma(beta))^2 + (1.13 sigma(W)/W)^2 + (0.055 sigma(L)/L)^2)

and for a pair of switches of n instances each, sqrt(2) times that over sqrt(n).

| view | instances per switch | sigma(Ron)/Ron of one instance | sigma of ron_mis at tt |
|---|---|---|---|
| extracted | 8 x (w = 1 um) | 3.24% | 1.62% |
| schematic | 2 x (w = 4 um, ng = 4) | 1.61% | 1.61% |

As a second calculation, a scratch Monte Carlo of 300 single instances at the kit's mismatch
section (two decks, not kept, `ngspice -b`) gave sigma(Ron)/Ron of 3.23% (w = 1 um) and 1.53%
(w = 4 um, ng = 4), against 3.24% and 1.61% by hand. With W, L and the mobility counted one to
one, before the sensitivities were taken in, the hand figure read 2.26% for the schematic view. Over the crossings the
extracted hand figure ranges from 1.22% (ff, 85 C, 1.08 V) to 2.16% (ss, -40 C, 1.32 V).

## Rows (signoff/primitives-sg13g2.toml) and their limits

| row | figure | limit | hand figure | margin |
|---|---|---|---|---|
| ron_m11..ron_m14 | ron.ron_m1x, every corner | at most 225 ohm | 204.1 ohm (ss_hot, 186.1 channel + 18 wiring) | +10% |
| ron_m11_cross..ron_m14_cross | at -40 and 85 C, 1.08 and 1.32 V, each corner | at most 245 ohm | 222 ohm (ss, 85 C, 1.32 V, 204.1 + 18) | +10% |
| ron_m11_typ..ron_m14_typ | tt only | at most 200 ohm | 179 ohm (161.0 + 18) | +12% |
| ron_offset1, ron_offset2 | no mismatch, every corner | -0.5% to +0.5% | 0.13%, at most about 0.28% with the paths the hand figure leaves out | x1.8 |
| ron_mis1, ron_mis2 | sigma of 20 samples at tt | at most 2.6% | 1.62% (extracted) / 1.61% (schematic) | x1.6 |

The rows are those of SKY130 with limits from this kit's hand figures. SKY130's every-corner,
typical and mismatch limits were set under earlier bench conditions and stay loose; these are new,
so each takes its hand figure's margin. The planted fault quad_sg13g2_switch_w
(tests/faults/quad_sg13g2_switch_w.patch, M12 at half finger width in the parameters and the
schematic) must fail ron_m12_typ. By hand a finger of 0.5 um carries 17.78 uA at tt against 38.81 uA
for 1 um, so the channel of M12 reads 351.6 ohm. A 0.5 um finger holds one Cont per column instead
of three, which raises its wiring to 22.6 ohm, so M12 reads about 374 ohm.

## Figures from the runs

Extracted layout, `signoff run signoff/primitives-sg13g2.toml` (SIGNOFF PASS, 9.5 s; drc, lvs of 12
and 8 devices, pex, spec 17 of 17, faults 1 of 1):

| corner | ron_m11 | ron_m12 | ron_m13 | ron_m14 | ron_mis1_pct | ron_mis2_pct |
|---|---|---|---|---|---|---|
| tt | 178.69 | 178.91 | 178.92 | 179.11 | -0.126 | 0.106 |
| ss_hot | 203.64 | 203.86 | 203.87 | 204.06 | -0.110 | 0.092 |
| ff_cold | 161.90 | 162.13 | 162.13 | 162.32 | -0.140 | 0.117 |

The extracted figure lies 17.7 to 18.1 ohm above the channel's hand figure, as the wiring by hand,
and the offsets have the hand figures' signs and size. The mismatch sigma over 20 samples at tt is
1.53% (pair 1) and 1.48% (pair 2), against 1.62% by hand. The fault run read ron_m12 = 374.19 ohm at
tt with M12 at half width, against 374 by hand, and was caught by ron_m12_typ.

The cross rows, from the same run (ron_m11, ohm; the other switches lie within 0.5 ohm of it):

| process (corner) | -40 C, 1.08 V | -40 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| tt (tt) | 170.58 | 188.04 | 179.82 | 193.91 |
| ss (ss_hot) | 195.23 | 217.08 | 203.64 | 221.61 |
| ff (ff_cold) | 149.03 | 161.90 | 162.74 | 173.28 |

The worst is 222.03 ohm (ron_m14, ss, 85 C, 1.32 V) against 245 ohm.

Schematic, `signoff sim <copy of the configuration> ron --schematic -j 2`: 161.05 ohm at tt,
186.09 ohm at ss_hot and 144.20 ohm at ff_cold for all four switches, the hand figures to the
printed digit, every crossing within 0.11 ohm of its hand figure, offsets below 0.0004%, and a
mismatch sigma at tt of 1.88% and 1.74% (hand 1.61%). Mismatch of the extracted view at the other
corners, `signoff sim signoff/primitives-sg13g2.toml ron --corner ss_hot,ff_cold --samples 20 -j 4`
(not judged there): 1.61% and 1.54% at ss_hot, 1.45% and 1.41% at ff_cold.

Passives against transistors cannot be reached by `at`, so we ran them once outside CI with a
scratch copy of the configuration that adds two corners, ss transistors with res, cap and hbt at bcs
(85 C, 1.08 V) and ff transistors with them at wcs (-40 C, 1.32 V), each at the cross rows'
temperatures and supplies: `signoff sim <scratch>.toml ron --samples 0 -j 4`. Every figure equalled
the figure of ss_hot and ff_cold at the same temperature and supply to the last printed digit. The
bench is DC, and the extracted wiring is plain resistors, which the kit's res corner does not scale.

## Open points

- The on-gate sits at vdd + 0.19 V, 1.51 V at ff_cold, because the bench follows the up-mixer's LO
  (W8 in doc/design_review.rst). That is inside the model card's 1.6 V, but above the supply.
- switch.py holds the Ron sensitivities of tt only. The mismatch rows are judged at tt alone, so the
  ss and ff hand mismatch figures are less exact.
- The kit's res corner does not move the extracted wiring, so no row covers a wiring resistance
  above the typical extraction.
- The typical row has 12% over its hand figure and the offset rows a factor 1.8; a change in the
  routing must be rerun against them.
