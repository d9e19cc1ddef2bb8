# mirror_1to4: the ratioed current mirror on SKY130 and SG13G2

The test instances of sibrf.primitives.mirror are a 1:4 nMOS mirror built from the unit of the
up-mixer's mirror M3 (designs/upmixer/K/sizes.spice: mirror_l, mirror_wf, mirror_nf). The sizing
gives M3 four such units for I1, so one unit carries I1/4. The test instance takes that current into
its reference MA and gives four times it at OUT. Cells `mirror_1to4_sky130` and `mirror_1to4_sg13g2`,
ports `REF OUT S VSS`. The schematics tests/cases/mirror_1to4_K/mirror_1to4_K.spice are hand-written
SPICE, apart from the layout code. tests/test_mirror_schematic.py holds each to its params.toml and
holds params.toml to the sizing.

| port | role |
|---|---|
| REF | reference input: drain and gate of MA, gate of MB |
| OUT | output: drain of MB |
| S | common source of MA and MB |
| VSS | body (p+ ring) and the dummies |

| device | drain | gate | source | body | units |
|---|---|---|---|---|---|
| MA (reference, diode) | REF | REF | S | VSS | 1 (XMA) |
| MB (output) | OUT | REF | S | VSS | 4 (XMBa..XMBd) |
| dummy | VSS | VSS | VSS | VSS | 2 (XD1, XD2) |

| kit | model | L | unit | W of a unit | I1 | I per unit |
|---|---|---|---|---|---|---|
| SKY130 | sky130_fd_pr__nfet_01v8 | 0.5 um | nf = 1 finger of 19.82 um | 19.82 um | 1.111 mA | 277.8 uA |
| SG13G2 | sg13_lv_nmos | 0.5 um | ng = 4 gates of 8.92 um | 35.68 um | 0.9 mA | 225 uA |

## Layout

![mirror_1to4_sky130](mirror_1to4_sky130.png)

![mirror_1to4_sg13g2](mirror_1to4_sg13g2.png)

(Pictures made by `make views`: `python -m sibrf.view build/gds/mirror_1to4_K.gds
doc/mirror_1to4_K.png`.)

The units lie in one row, interdigitated about its centre (place.interdigitate), so MA and MB share
one centroid. 1:4 gives `xBBABBx` (A = MA, B = MB, x = dummy). Other ratios give, for example,
`xBABABx` (2:3) and `xBABBABBABBABx` (4:8). Two odd counts cannot be centred in one row, so they are
doubled (1:1 gives `xBAABx`), and an explicit multiplier that leaves both counts odd raises before
anything is drawn. The unit array and its routing are drawn by sibrf/primitives/array.py, as for the
quad and the pair:

- The gate bus REF lies above the row on met2, reached by a met1 stub from each unit's gate strip.
- The S/D buses lie below the row on met2 in the order S, REF, OUT (nearest the row first).
- The reference's drain bus and the gate bus are one net REF, joined by met3 straps at both sides.
- The pin REF is on the left strap, S and OUT on their buses, and VSS on the p+ ring (on SG13G2 the
  substrate tie ring) around the cell.
- The dummies' gate, source and drain are one met1 block that runs down into the ring.

The S pin sits at the bus centre, over MA. The output units' sources lie farther along the bus from
it than the reference's, so they sit higher, and the error that is left with matched Vds is the S
bus's IR drop (section "Hand calculation"). tests/test_mirror.py measures the drawn centroid for
1:1, 1:4, 4:1, 2:3, 3:2 and 4:8, and checks the ports as separate nets with the gate on REF and
apart.

The cell takes 384.63 um^2 on SKY130 and 407.77 um^2 on SG13G2 (figure mirror_1to4_K.area_um2 of
`signoff run signoff/primitives-K.toml -j 2` at commit c310da1, where each dummy became one finger;
SG13G2 took 484.12 um^2 with whole-unit dummies at commit 4fac735, SKY130's unit is one finger).

The sweep probe drew six other sizes on each kit, each matched against the generator's own netlist:
`python doc/probes/sweep.py OUT K mirror`, then `signoff run OUT/sweep.toml --only drc,lvs,pex -j 2`.
All six passed drc, lvs and pex on both kits (2026-12-23, generators of commit 9c5db17, whose drawing
is unchanged since).

| size | L, SKY130 / SG13G2 | unit | ratio (units drawn) | gate | area SKY130 | area SG13G2 |
|---|---|---|---|---|---|---|
| mv1 | 150 / 130 nm | nf = 1 of 420 / 300 nm | 1:1 (2:2, doubled) | REF | 71.10 um^2 | 66.52 um^2 |
| mv2 | 500 nm | nf = 2 of 1000 nm | 2:3 | REF | 139.78 um^2 | 138.39 um^2 |
| mv3 | 150 / 130 nm | nf = 1 of 420 / 300 nm | 1:4 | apart (G) | 57.78 um^2 | 53.79 um^2 |
| mv4 | 1000 nm | nf = 4 of 2000 nm | 4:8 | REF | 672.88 um^2 | 676.26 um^2 |
| mv5 | 180 / 160 nm | nf = 3 of 700 nm | 3:2 | apart (G) | 106.70 um^2 | 105.96 um^2 |
| mv6 | 150 / 130 nm | nf = 1 of 420 / 300 nm | 1:2, multiplier 2 (2:4) | REF | 83.75 um^2 | 78.43 um^2 |

## Conditions (bench `mirror`, benches/K/mirror.sp)

An ideal current I1/4 flows from vdd into REF, and S and VSS sit at 0 V. OUT is held by a voltage
source at the Vds of the gm/Id table (half the nominal supply), so each output unit sits at the
table's point and the reference at Vds = Vgs. A second operating point, reached by `alter` without a
reset, holds OUT at V(REF). Both units then see the same Vds, and what is left is the error of the
cell itself (its wiring, and mismatch).

| node | SKY130 | SG13G2 |
|---|---|---|
| current into REF | 277.8 uA | 225 uA |
| OUT, first point | 0.9 V | 0.6 V |
| OUT, second point | V(REF) | V(REF) |
| S, VSS | 0 V | 0 V |

The bench prints vref_v = V(REF), ratio_err_pct = 100 (I(OUT) / (4 I(REF)) - 1) at the first point
and ratio_err_matched_pct, the same at the second. I(REF) is read in a 0 V source in series with the
current source, and no ratio is printed unless that current is positive. vdd feeds only the ideal
current source, so the supply does not enter. The deck runs standalone with ngspice from a folder
that holds the kit's spinit as `.spiceinit` (with PDK=ihp-sg13g2 on SG13G2). Under signoff its
`.lib` and `.include` lines are dropped for signoff's own. tests/test_mirror_hand.py holds the
deck's I1, OUT level and ratio to the hand calculation and runs it standalone at tt.

## Hand calculation

`python -m sibrf.sizing.mirror --kit K` reads params.toml, the sizing's I1 and the kit's gm/Id
table (designs/upmixer/K/gmid.csv, one 5 um finger at Vds = 0.9 V or 0.6 V and Vsb = 0). It takes
Id as linear in Vds about the table's Vds, with the table's gds there:

    Id(Vgs, Vds) = Id_table(Vgs) (1 + gds/Id (Vds - Vds_table))

The reference's Vgs is found with its own Vds = Vgs, and the output unit at the same Vgs gives

    ratio_err = (1 + gds/Id (Vout - Vds_table)) / (1 + gds/Id (Vgs - Vds_table)) - 1  ~  gds/Id (Vds_table - Vgs)

This assumes that gds/Id at the table's Vds holds down to Vds = Vgs (0.85 V and 0.39 V, well above
Vdsat of 0.15 to 0.23 V), and that the table's 5 um finger stands for the unit. The second point is
0 in the schematic by construction.

The extracted view adds two kinds of wiring. Each unit has a series resistance in its source and
drain, one column's resistance over the columns of a unit. A column is its diffusion cuts in
parallel, one via to its bus, and a third of its met1 length, because the current enters that metal
all along it (typical values of the kits' Magic extraction rules). That gives 11.1 ohm per column on
SKY130 (56 licons of 185 ohm, 54 mcons of 9.3 ohm, one via of 4.5 ohm, 19.4 um of met1 at 260 nm)
and 10.9 ohm on SG13G2 (26 Cont of 17 ohm, one Via1 of 9 ohm, 8.8 um of Metal1). The sources also
reach the S pin over a 500 nm met2 bus (125 and 88 mohm/sq). Each source column feeds the bus with
its share of its unit's current, so the output units' sources sit above the reference's, by
0.168 mV on SKY130 and 0.283 mV on SG13G2. To first order, with r_s and r_d per unit and I the unit
current,

    ratio_err ~ gds/Id (Vout - V(REF)) / (1 + (gm/Id + 2 gds/Id) I r_s) - gm/Id (V_S,B - V_S,A) / (1 + gm/Id I r_s)

and the module solves it without the first-order step. The series resistance raises V(REF) by
I r_s, towards OUT, and degenerates the units. The S bus lowers the output units' Vgs.

Magic's resistance extraction does not give a SKY130 column its cut count. A scratch extraction
(`signoff extract` of the same cell drawn with fingers of 5, 10 and 19.82 um, not kept) and the
terminal voltages of the extracted bench read 94 to 97 ohm per column at 5 and 19.82 um, but 16 ohm
at 10 um. This is close to half of one cut of each of licon, mcon and via, (185 + 9.3 + 4.5)/2 =
99.4 ohm. Because the rows are judged on that netlist, the hand calculation carries a third view,
"magic", with 99.4 ohm per column (13.0 ohm on SG13G2, where the extraction is near the cut count).
The SKY130 pair shows the same extraction effect on its source (doc/pair.md, "Long fingers on
SKY130"), and the mirror's rows pass with it because their windows hold both views.

From `python -m sibrf.sizing.mirror --kit sky130`:

| corner | view | V(REF) | gm/Id | gds/Id | ratio_err | ratio_err_matched |
|---|---|---|---|---|---|---|
| tt | schematic | 0.8514 V | 7.98 /V | 0.0859 /V | 0.419% | 0 |
| tt | extracted | 0.8546 V | | | 0.249% | -0.133% |
| tt | magic | 0.8794 V | | | 0.034% | -0.111% |
| ss_hot | schematic | 0.8630 V | 6.99 /V | 0.0782 /V | 0.290% | 0 |
| ss_hot | extracted | 0.8662 V | | | 0.142% | -0.117% |
| ss_hot | magic | 0.8911 V | | | -0.041% | -0.099% |
| ff_cold | schematic | 0.8466 V | 9.68 /V | 0.1016 /V | 0.546% | 0 |
| ff_cold | extracted | 0.8498 V | | | 0.337% | -0.160% |
| ff_cold | magic | 0.8745 V | | | 0.075% | -0.129% |

From `python -m sibrf.sizing.mirror --kit sg13g2` (the magic view lies within 0.04% of the extracted
one):

| corner | view | V(REF) | gm/Id | gds/Id | ratio_err | ratio_err_matched |
|---|---|---|---|---|---|---|
| tt | schematic | 0.3995 V | 11.51 /V | 0.4354 /V | 9.56% | 0 |
| tt | extracted | 0.4005 V | | | 9.05% | -0.335% |
| ss_hot | schematic | 0.4278 V | 9.91 /V | 0.4088 /V | 7.57% | 0 |
| ss_hot | extracted | 0.4288 V | | | 7.15% | -0.290% |
| ff_cold | schematic | 0.3790 V | 14.14 /V | 0.4806 /V | 11.88% | 0 |
| ff_cold | extracted | 0.3800 V | | | 11.22% | -0.410% |

At l = 0.5 um the SG13G2 device has a gds/Id of 0.41 to 0.48 /V at 0.6 V, so its ratio error at the
table's Vds is about 10%, against 0.3 to 0.5% on SKY130. The up-mixer's sizing carries the same term
as its tail error.

## Mismatch expectation (Pelgrom)

Each unit's current moves by gm/Id dVt and d(beta)/beta, both divided by 1 + gm/Id I r_s in the
extracted view. MB averages four units and MA is one, so

    sigma(ratio_err) = sigma(dI/I of a unit) sqrt(1 + 1/4)

SKY130 draws Vt alone, 3.356 mV um / sqrt(W L) (sw_mm_vth0 of the nfet_01v8, "Matching constants" in
the kit's continuous model globals) times its geometry factor per instance. A unit is one instance
of 19.82 um in both views (nf = 1), so sigma(Vt) = 1.172 mV. SG13G2 draws 3.9 mV um of Vt and
0.5% um of beta over sqrt(W L) (its MOS mismatch library), with no geometry factor, so a unit drawn
as four instances of 8.92 um has the sigma of one of 35.68 um, 0.923 mV and 0.118%. Its W and L
draws (4 nm and 2 nm per instance) are left out. With the Id sensitivities of a finger at this
point (+1.30 to W and -0.22 to L, one ngspice op with w + 4 nm and l + 2 nm, not kept), they add
0.03% and 0.05% per unit, against 1.1% from Vt.

| kit | view | gm/Id at tt | sigma of a unit | sigma(ratio_err) at tt |
|---|---|---|---|---|
| SKY130 | schematic | 7.98 /V | 0.937% | 1.047% |
| SKY130 | extracted, 11.1 ohm | 7.98 /V | 0.913% | 1.021% |
| SKY130 | magic, 99.4 ohm | 7.97 /V | 0.767% | 0.857% |
| SG13G2 | schematic | 11.51 /V | 1.069% | 1.195% |
| SG13G2 | extracted | 11.50 /V | 1.059% | 1.184% |

## Rows and their limits (signoff/primitives-K.toml)

The cell is judged with `parasitics = "rc"` and the bench `mirror`. Each limit comes from the hand
figures of every corner and view above.

| row | figure | SKY130 limit | SG13G2 limit | from the hand figures |
|---|---|---|---|---|
| mirror_vref | mirror.vref_v, every corner | 0.807 to 0.931 V | 0.339 to 0.469 V | least and greatest V(REF), 40 mV beyond each |
| mirror_ratio_err | mirror.ratio_err_pct, every corner | -0.37 to 0.88% | 3.5 to 15.5% | least and greatest, each widened by 60% (SKY130) or 30% (SG13G2) of the greatest |
| mirror_ratio_err_matched | mirror.ratio_err_matched_pct, every corner | -0.42 to 0.10% | -0.92 to 0.10% | twice the greatest wiring estimate less 0.1%, and 0.1% above zero |
| mirror_ratio_mis | sigma of mirror.ratio_err_pct over 40 samples at tt | at most 1.57% | at most 1.8% | 1.5 times the greatest Pelgrom figure |

The ratio error's margin is wider on SKY130 because its hand figure is a small difference of two
terms, and the gm/Id table's finger is farther from the unit there (section "Simulation against the
hand figures"). The factor 1.5 on the sigma covers the spread of a sigma over 40 samples (about 11%)
and the 9% by which a run of 200 samples lay above the hand figure.

The planted faults mirror_ratio (SKY130) and mirror_ratio_sg13g2 draw the mirror 1:2 in the layout
parameters and the schematic alike (tests/faults/mirror_1to4_K_ratio.patch), so LVS stays clean.
The bench still divides by 4, and each fault must fail mirror_ratio_err.

## Figures from the runs

Extracted layout, `signoff run signoff/primitives-sky130.toml -j 4` and `signoff run
signoff/primitives-sg13g2.toml -j 4` at commit 4fac735. Both gave SIGNOFF PASS (drc, lvs and pex of
all four cells, spec 26 of 26) in 41 s and 38 s wall. The mirror's fault was added after that
commit and is not in these runs.

| kit | corner | vref_v | ratio_err_pct | ratio_err_matched_pct |
|---|---|---|---|---|
| SKY130 | tt | 0.87773 V | 0.0518 | -0.123 |
| SKY130 | ss_hot | 0.88717 V | -0.0121 | -0.111 |
| SKY130 | ff_cold | 0.87400 V | 0.0685 | -0.142 |
| SG13G2 | tt | 0.38880 V | 10.332 | -0.334 |
| SG13G2 | ss_hot | 0.41491 V | 8.187 | -0.282 |
| SG13G2 | ff_cold | 0.36766 V | 12.605 | -0.408 |

The sigma of ratio_err_pct over 40 samples at tt is 0.837% on SKY130 (magic view 0.857% by hand) and
1.309% on SG13G2 (hand 1.184%).

Schematic, `signoff sim signoff/primitives-K.toml pair mirror --schematic -j 2`, run after commit
4fac735 on its cells, benches and rows:

| kit | corner | vref_v | ratio_err_pct | ratio_err_matched_pct |
|---|---|---|---|---|
| SKY130 | tt | 0.84445 V | 0.534 | -1.0e-06 |
| SKY130 | ss_hot | 0.85387 V | 0.421 | 1.6e-06 |
| SKY130 | ff_cold | 0.84076 V | 0.615 | 5.9e-06 |
| SG13G2 | tt | 0.38684 V | 10.969 | -1.2e-05 |
| SG13G2 | ss_hot | 0.41294 V | 8.692 | -2.0e-06 |
| SG13G2 | ff_cold | 0.36572 V | 13.432 | -6.6e-05 |

The sigma of ratio_err_pct over 40 samples at tt is 1.30% on SKY130 (hand 1.047%) and 1.32% on
SG13G2 (hand 1.195%). With more samples, `signoff sim signoff/primitives-K.toml pair mirror
--schematic --corner tt --samples N -j 2`, SKY130 reads 1.14% over 200 (+9%) with a sigma of V(REF)
of 1.20 mV against 1.172 mV of sigma(Vt) by hand, and SG13G2 reads 1.39% over 300 (+16%, about four
times the 4% sampling error of 300) with a sigma of V(REF) of 0.94 mV against 0.923 mV.

The planted faults, `signoff run signoff/primitives-K.toml --only faults` (the faults alone, with the
patches of commit e586a27), were caught by mirror_ratio_err on both kits. The worst reading was
-49.97% on SKY130 and -45.77% on SG13G2, both at ss_hot. By hand half the output units give
(1 + ratio_err) / 2 - 1 with the extracted 1:4's figure at ss_hot, -50.01% and -45.91%.

Crossings of temperature, extracted and outside CI, `signoff sim signoff/primitives-K.toml pair
mirror --samples 0 --at temp=-40,85 -j 3` at each corner's process:

| kit | process | vref_v, -40 / 85 C | ratio_err_pct, -40 / 85 C | ratio_err_matched_pct, -40 / 85 C |
|---|---|---|---|---|
| SKY130 | tt | 0.8918 / 0.8687 V | -0.077 / 0.137 | -0.141 / -0.112 |
| SKY130 | ss | 0.9096 / 0.8872 V | -0.213 / -0.012 | -0.140 / -0.111 |
| SKY130 | ff | 0.8740 / 0.8504 V | 0.068 / 0.297 | -0.142 / -0.112 |
| SG13G2 | tt | 0.4127 / 0.3672 V | 9.748 / 10.749 | -0.406 / -0.281 |
| SG13G2 | ss | 0.4593 / 0.4149 V | 6.954 / 8.187 | -0.405 / -0.282 |
| SG13G2 | ff | 0.3677 / 0.3220 V | 12.605 / 13.302 | -0.408 / -0.280 |

Every figure lies inside its row's window but one. On SG13G2 at ff and 85 C V(REF) reads 0.322 V,
under the mirror_vref window of 0.339 to 0.469 V, which was set by hand at the three corners only
(design review, row Q8). The mirror works there, with a ratio error of 13.3% inside its window. The
rows carry no crossings, so CI judges them at the three corners alone. There are no hand figures at
the crossings, because the gm/Id table holds the three corners only.

Passives against transistors were not run. The cell holds no resistor or capacitor device, the
extracted wiring is plain resistors that the kit's res corner does not scale, and the bench is DC,
so the cap corner does not enter.

### Simulation against the hand figures

| kit | figure | view | simulated / hand |
|---|---|---|---|
| SKY130 | ratio_err | schematic | 1.27 tt, 1.45 ss_hot, 1.13 ff_cold |
| SKY130 | ratio_err | magic | 0.052 / 0.034, -0.012 / -0.041, 0.068 / 0.075 (%) |
| SKY130 | ratio_err_matched | magic | 1.11 tt, 1.12 ss_hot, 1.10 ff_cold |
| SKY130 | V(REF) | schematic / magic | -6 to -9 mV / -0.5 to -4 mV |
| SG13G2 | ratio_err | schematic / extracted | 1.13 to 1.15 / 1.12 to 1.15 |
| SG13G2 | ratio_err_matched | extracted | 1.00 tt, 0.97 ss_hot, 1.00 ff_cold |
| SG13G2 | V(REF) | schematic / extracted | -13 to -15 mV / -12 to -14 mV |

The SKY130 schematic's ratio error at ss_hot lies 1.45 times over its hand figure, so we looked for
the cause. Scratch decks (not kept) ran one 19.82 um unit beside the table's 5 um finger at the
bench's V(REF) at each corner. The unit carries 5.4 to 6.2% more current per um and has 9% (tt), 15%
(ss_hot) and 0% (ff_cold) more gds/Id than the table's finger, so the hand figure's Vgs is 6 to 9 mV
high and its gds/Id low. With the unit's own gds/Id and Vgs, the linear formula gives 0.523, 0.413
and 0.605%, within 2% of the simulation. The method holds and the table's finger width is the cause.
On SG13G2 the unit (four gates of 8.92 um) carries 16 to 20% more current per um than the 5 um
finger and has 7% less gds/Id. The linear formula with the unit's own figures gives 9.15% against
10.97% at tt, because gds/Id grows at the lower Vds of the reference. On SKY130 the extracted ratio
error is the small difference of about +0.17% from gds/Id and -0.12% from the S bus, so its ratio to
the hand figure means little. The difference is at most 0.03% of ratio.

## Finger width

The sweep probe draws the 1:4 mirror at the sizing's unit (W = 19.82 um on SKY130 and 35.68 um on
SG13G2, L = 0.5 um) split into nf equal fingers, and runs each point through drc, lvs and pex and
then the bench `mirror` at tt on its extracted cell. The commands are those of doc/pair.md
(section "Finger width"), and the same table step writes these points into
designs/upmixer/K/fingers.csv (ratio error against hand). The figures below are of the generators
of commit c310da1 (single-finger dummies), configurations sweep-fingers-sky130 and
sweep-fingers-sg13g2. The schematic column is `signoff sim OUT/sweep.toml BENCH... --corner tt
--schematic -j 3` on the same cells. The hand figures are the extracted view of the section "Hand
calculation" (cuts counted, S bus), computed for each point's fingers.

| nf | finger | drc/lvs/pex | area | ratio_err extracted | schematic | hand | error | matched extracted | matched hand | V(REF) extracted | V(REF) schematic |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | | | | | | | | | | | |
| 1 | 19.82 um | pass | 384.6 um^2 | 0.052% | 0.534% | 0.249% | -0.197 | -0.123% | -0.133% | 0.8777 V | 0.8445 V |
| 2 | 9.91 um | pass | 299.5 um^2 | 0.264% | 0.527% | 0.205% | +0.059 | -0.223% | -0.191% | 0.8483 V | 0.8451 V |
| 4 | 4.955 um | pass | 292.1 um^2 | -0.130% | 0.422% | 0.016% | -0.145 | -0.479% | -0.379% | 0.8578 V | 0.8514 V |
| SG13G2 | | | | | | | | | | | |
| 4 | 8.92 um | pass | 407.8 um^2 | 10.330% | 10.969% | 9.049% | +1.281 | -0.339% | -0.335% | 0.3888 V | 0.3868 V |
| 8 | 4.46 um | pass | 458.0 um^2 | 9.181% | 10.162% | 8.768% | +0.412 | -0.703% | -0.641% | 0.4040 V | 0.4023 V |

Error is the extracted ratio error less the hand one, in percentage points. Every point passed drc,
lvs and pex on both kits.

On SKY130 the extracted V(REF) lies 33.3, 3.2 and 6.4 mV above the schematic at 19.82, 9.91 and
4.955 um. Magic's column resistance thus falls from the long finger to the 10 um one and rises
again at 5 um, as the scratch extraction of the section "Hand calculation" found. The ratio error
against hand follows it, and is not monotonic in the finger. The matched ratio error grows with the
finger count, because more source columns are spread along the S bus (by hand -0.133, -0.191 and
-0.379%). At nf = 4 it reads -0.479%, outside mirror_ratio_err_matched (-0.42 to 0.10%), so
a SKY130 mirror drawn in fingers of 4.955 um with today's S bus and pin would fail that row. The
rows mirror_vref and mirror_ratio_err hold at every point on both kits.

On SG13G2 most of the error against hand is the table's finger (section "Simulation against the
hand figures"). The extracted ratio error lies 0.64 and 0.98 points under the schematic at nf = 4
and 8, against 0.52 and 0.80 by hand (extracted view less schematic view), and the matched error
doubles with the fingers (-0.339 to -0.703%), inside its window of -0.92%.

The up-mixer's source and bias PMOS have no instance of their own, because the kit layer draws no
PMOS yet. Their sizing gives them fingers of 30.77 um at L = 1 um on SKY130 and 9.67 um at L = 0.5 um
on SG13G2. The NMOS mirror stands in for them only as far as the extraction goes. It shows that on
SKY130 Magic's column resistance does not follow the finger smoothly, and that more columns on one
S bus raise the matched error. It does not give the PMOS figures, because p+ diffusion and its
contacts differ. Their values in the kits' Magic extraction rules (typical style) are:

| kit | ndiff sheet | pdiff sheet | contact on ndiff | contact on pdiff | where |
|---|---|---|---|---|---|
| SKY130 | 120 ohm/sq | 197 ohm/sq | 185 ohm | 585 ohm | the kit's Magic technology file for sky130A, extract section |
| SG13G2 | none | none | 17 ohm | 17 ohm | the kit's Magic technology file for SG13G2, extract section |

On SG13G2 the sheet lines for n+ and p+ diffusion (67 and 79 ohm/sq) stand commented out, so the
extraction gives diffusion no resistance. The SG13G2 Process Specification (Rev. 1.2) gives the same
contact value, 17 ohm (8 to 22 ohm), on nSD and pSD Activ alike (section 2.14, Contact & Via
Resistances), and 67 and 79 ohm/sq for unsalicided nSD and pSD Activ (section 2.13). On SKY130 a
pdiff column that Magic joins through one contact, halved as for the NMOS in the section "Hand
calculation", would read about (585 + 9.3 + 4.5)/2 = 300 ohm, three times the NMOS figure. That is
an estimate, since no PMOS was extracted, and the PMOS fingers are longer than any point of the
sweep. On SG13G2 Magic treats p+ and n+ contacts alike, so the NMOS figures carry over to the PMOS
wiring, but not to the PMOS's own gm/Id and gds.

With one-finger dummies (commit c310da1) both test instances stay DRC and LVS clean, and the
ratio mismatch over 40 samples at tt reads 0.837% on SKY130 (at most 1.57) and 1.264% on SG13G2
(at most 1.8), `signoff run signoff/primitives-K.toml -j 2` at c310da1. The SKY130 unit is one
finger, so its dummies did not change there.

## Open points

- The SKY130 unit keeps the sizing's single finger of 19.82 um, whose columns Magic extracts at
  about 97 ohm instead of 11. The extracted mirror therefore reads V(REF) 33 mV above the schematic
  and a ratio error near 0 instead of about 0.25%, and it lowers the mismatch sigma from 1.05% to
  0.86% by hand. The rows hold both views. The finger study (section "Finger width" and
  doc/upmixer-sizing.md, "Fingers") keeps the up-mixer's M3, M4, M7 and M8 at this finger: the
  ratio error moves the gain of both paths alike and stays far inside what the gain rows allow. The quad's 42.5 ohm of extracted wiring against 35 ohm by hand
  (doc/quad-sky130.md) may have the same cause.
- The hand figures use the gm/Id table's 5 um finger. The unit differs from it by 5 to 20% in
  current per um and by up to 15% in gds/Id, which the ratio row's margin absorbs. A table at the
  unit's finger width would remove that.
- The SG13G2 schematic's ratio sigma reads 16% above the hand figure over 300 samples, about four
  times the sampling error. The row's factor 1.5 covers it, but the cause is not known.
- The matched ratio error of the extracted cell (-0.11 to -0.41%) is the S bus's IR drop, with its
  pin at the bus centre over MA. A wider S bus, or the pin at both ends, would lower it.
- At ff and 85 C the SG13G2 V(REF) lies under its window (Figures from the runs). A row at the
  crossings needs a hand V(REF) there, which the gm/Id table cannot give.
