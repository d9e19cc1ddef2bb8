# The planar spiral, its stated model and the spiral check

`sibrf.primitives.spiral` draws the 2 nH spiral of the up-mixer's shunt-peaked load on both kits,
`sibrf.spiral_model` states its lumped model, and `sibrf.checks.spiral` ties the two together by
measuring the drawing against the model's record. Plan: sibrf: architecture, sections 4.2, 4.3
and 4.4; design review R2 and R8.

No tool here extracts a spiral's inductance, so the model is stated, not extracted. What the
project can hold is that the drawn spiral is the one the model describes: the same turns, width,
spacing and inner size, and a DC resistance within 5 % of the model's. The spiral check does that
on every build (`make spirals`, part of `make test`).

![spiral_2n_sky130](spiral_2n_sky130.png)

*spiral_2n_sky130: four square turns of met5, 4 um wide at 2 um spacing, inner size 54 um, met4
leads down to P1 and P2, in a p+ ring on SUB (`make views`, sibrf.view on the built GDS).*

![spiral_2n_sg13g2](spiral_2n_sg13g2.png)

*spiral_2n_sg13g2: the kit's inductor2, three octagonal turns of TopMetal2, 4 um wide at 2.1 um,
inner size 101 um, crossings on TopMetal1 at the top and bottom, feeds down to P1 and P2, inside
the PCell's IND and PWell-block outline and a p+ ring on SUB (`make views`).*

## The two drawings

| | SKY130 | SG13G2 |
|---|---|---|
| drawn by | sibrf (`spiral.make`) | the kit's SG13_dev inductor2 PCell, inside `klayout -zz` (`inductor2.build`) |
| shape | square, concentric turns joined by jogs | symmetric octagon, turns cut at the crossings |
| metal, underpass | met5 over met4, via4 arrays (2 x 2 cuts) | TopMetal2 over TopMetal1, TopVia2 arrays (2 x 2) |
| design point | n 4, w 4, s 2, d 54 um | n 3, w 4, s 2.1, d 101 um |
| device in LVS | sky130_fd_pr__res_generic_m5 under the met5 resistor marker (72/13) | inductor2 with w, s, d, nr_r, read by the kit's KLayout deck |
| cell (GDS bounding box) | 103.1 x 107.1 um | 198.3 x 199.3 um |

The SKY130 turns are concentric squares. Below the centre, right of the -y axis, a jog one width
wide joins each turn to the next one in, and both ends lie there on plain met5 pads. The marker
covers all of the winding except those two pads, which are the resistor's terminals. Both leads
leave on met4 straight down to one pitch past the outer turn's centre line: the underpass from the
inner pad under turns 1 to 3, and the outer end's lead beside it. No met5 lies outside the outer
turn. All four half-axes and all four diagonals cross exactly n strips (tests/test_spiral_sky130.py).

The SG13G2 spiral is the PCell's drawing, flattened into sibrf's cell. sibrf refuses before drawing
any size that the PCell would change: off its 10 nm grid, under its least width, spacing or inner
size (which it enlarges silently), and one turn, for which it draws the feeds on TopMetal2 outside
the turn. After drawing it checks the outer size against the PCell's own formula. The PCell steps d
by 2 (s + w + 10 nm) from one turn to the next, so its gaps across the side flats are s + 10 nm
(2.110 um), its bottom gaps s and its top gaps s + 20 nm.

Each generator writes the model record beside its GDS (build/gds/CELL.spiral.toml) from its
parameters, never from the drawing. Each test instance's parameters equal the up-mixer's design
point (designs/upmixer/K/spiral.toml); tests/test_spiral_sky130.py and tests/test_inductor2.py
hold them equal.

## The model

`python -m sibrf.spiral_model --kit K` designs the spiral for 2 nH by the modified Wheeler formula
and writes the record and the SPICE subcircuit (a pi model: L, R at 4 GHz with skin effect,
feed-through Cs, oxide C and substrate R || C at each port; designs/upmixer/K/spiral.spice, with
the line that says what generated it). The second method of "Simple Accurate Expressions for
Planar Spiral Inductances" (Mohan, Hershenson, Boyd, Lee, 1999), the current-sheet formula of its
section II-B, agrees within the 10 % that the issue asks at both design points:

| kit | L, modified Wheeler (section II-A) | L, current sheet (section II-B) | difference |
|---|---|---|---|
| SKY130 | 1.9909 nH | 1.9700 nH | -1.0 % |
| SG13G2 | 2.0007 nH | 1.9934 nH | -0.4 % |

From `python -m sibrf.spiral_model --kit K`; tests/test_spiral_model.py asserts both and
compares the Wheeler figure with a Neumann sum over the drawn segments and with the PCell's own
estimate. On SG13G2 `python -m sibrf.spiral_model --record build/gds/spiral_2n_sg13g2.spiral.toml
--name inductor2` writes the same model as `.subckt inductor2 P1 P2 SUB`, which
primitives-sg13g2 includes: the kit has no inductor model.

Issue 6 changed the SKY130 model's leads to what is drawn: the outer end's met4 lead adds one
pitch, so R_dc rose from 9.136 to 9.206 ohm. The hand figures of designs/upmixer/sky130/hand.md
moved by at most 0.02 dB (gains) and 0.1 ohm (|Z|), and sizes.spice did not change; the
up-mixer's schematic runs of doc/upmixer-sky130.md were made with the earlier model.

## The spiral check

`python -m sibrf.checks.spiral GDS --model RECORD [--cell CELL]` finds each spiral as the spiral
metal on one piece of the kit's marker (SKY130: the met5 resistor marker; SG13G2: IND). From the
centre of that metal's bounding box it casts rays: the four half-axes of a square, and the two
horizontal half-axes and four diagonals of the inductor2 octagon, whose crossings lie on its
vertical axis. On each ray it counts the strips and measures their widths and gaps; each pair of
opposite rays gives the inner size. An octagon must also be n pieces of TopMetal2, as the kit's LVS
deck counts its turns (design review R2).

Tolerances (in the code): turns exact; w, s and d to 1 dbu on Manhattan edges, so a drawing one dbu
off fails; on 45-degree edges to sqrt(2) grid steps, because a vertex rounded by one step in x and
in y moves such an edge that far across its length. The inductor2's gaps are judged against
s + 10 nm, the PCell's step.

The DC resistance comes from the drawing alone. Each metal piece of the series path (the spiral
metal, and the underpass pieces that via cuts join to it) is taken as a strip of constant width:
from its area A and perimeter P, w and the centre-line length L follow from A = L w and
P = 2 (L + w) (P = 2 L for a closed loop). Each via landing adds the kit's cut resistance over its
number of cuts. The sum must lie within 5 % of the model's R_dc. The sheet and cut resistances are
the model's, from the kit's documents (sibrf.spiral_model names each).

`make spirals` on the built test instances:

    spiral 1 of 1 at (0.000, 0.000) um: pass; turns 4/4/4/4 (n 4); w 4.0000 um (record 4); s 2.0000 um
      across the flats (record 2); R_dc 9.239 ohm = metal 8.650 + underpass 0.399 + 2 via landings 0.190
      (model 9.206, +0.4 %)
    spiral 1 of 1 at (0.000, 96.720) um: pass; turns 3/3/3/3/3/3 (n 3); w 4.0000 um (record 4); s 2.1100 um
      across the flats (record 2.1 + the PCell's 10 nm step); R_dc 5.360 ohm = metal 3.104 + underpass
      0.606 + 6 via landings 1.650 (model 5.252, +2.1 %)

By hand, SKY130: the met5 runs 1210 um from pad centre to pad centre, 1214 um with the pads' outer
halves (the body's 1206 um and the two 4 um pads), 0.0285 ohm/sq x 1214 / 4 = 8.650 ohm;
the two met4 leads, 26 um and 8 um at 4 um, 0.047 ohm/sq x 34 / 4 = 0.400 ohm; two landings of 4
via4 at 0.38 ohm, 0.190 ohm. The check reads 8.650, 0.399 and 0.190.

tests/test_spiral_check.py runs the check on each kit's built spiral drawn unlike its record, and
every case fails: the spiral metal beyond the first gap on +x moved by one dbu either way (that gap
alone fails); one turn short; one grid step narrower (fails on width); a tenth narrower (fails on
resistance, design review R8); without its record, with a garbled record, a garbled or missing GDS,
or a GDS without a spiral (exit 2). Each tolerance is tested just inside and just past its limit.

## Sign-off

Both test instances are cells of the primitives configurations, with DRC, LVS and pex.
`signoff run signoff/primitives-sg13g2.toml` ended in SIGNOFF PASS; `signoff run
signoff/primitives-sky130.toml` in SIGNOFF OPEN, its one open item the row spiral_r_dc below.

| | SKY130 | SG13G2 |
|---|---|---|
| drc | no violation | no violation |
| lvs | 1 device and 3 ports match; Magic reads res_generic_m5 w 4, l 1214 um against the schematic's 1206 (0.66 %) | 1 device and 3 ports match; the kit's deck reads w 4, s 2.097, d 101.052 um, nr_r 3 |
| pex | "c": 80.69 fF of wiring | the cell's own netlist: 26.39 fF on P1, 26.46 fF on P2 to SUB |

**SKY130 length.** Magic reads a bent met5 resistor as its centre line plus (n - 2) w over the
turns' corners (`signoff extract` of nine sizes while the primitive was built; single L, U and Z
bends read the centre line exactly).
The schematic takes the drawn body's centre line, 4 n (d + w + (n - 1)(w + s)) - (w + s) - w = 1206 um,
from the parameters (`spiral.netlist`), and lvs allows a bent resistor that no PCell drew 2 w more
for each bend. A schematic of l = 1100 um fails lvs, so the size is compared.

**SKY130 extraction.** Magic 8.3.629's resistance extraction segfaults on the met5 resistor device:
`signoff run build/lead/rc.toml --only pex` (the spiral alone with parasitics = "rc") ended in
"magic exited with -11", and so did the same cell with its ring taken away (build/lead/rc2.toml).
The cell is extracted with "c", so its met4 leads and via4 are wires without resistance.

**SKY130 resistance rows** (benches/sky130/spiral_r.sp, 10 mV from P1 to P2 on the extracted cell):

| row | figure at tt | window | model | state |
|---|---|---|---|---|
| spiral_r_winding | 8.538 ohm | 8.231 to 9.097 ohm | winding 8.664 ohm, -1.45 % | met |
| spiral_r_dc | 8.538 ohm | 8.746 to 9.666 ohm | R_dc 9.206 ohm, -7.3 % | open, 'tool:' row on signoff/pending |

By hand, extracted: the kit's res_generic_m5 card at tt, 0.0275 ohm/sq over Magic's l = 1214 um and
w - 0.09 um = 3.91 um, 8.538 ohm; `signoff sim signoff/primitives-sky130.toml spiral_r --corner tt`
read 8.5384 ohm (ss_hot 12.47 and ff_cold 4.989 ohm, hand 12.470 and 4.989). The rows stand at tt
alone: the model states the typical sheet resistance at 27 C.

**SG13G2 extraction.** Magic cannot extract an inductor2, so the cell's `extracted` netlist is the
project's own (`python -m sibrf.primitives.inductor2 --extracted GDS --model RECORD`, run by
`make gds`): the inductor2 with the record's sizes and the drawn metal's capacitance to SUB at
Magic's own area and fringe figures (the kit's Magic technology file, extract section), split at
the centre line. Magic itself finds 17.35 fF in the cell, its area term alone, because the PCell's
nofill markers read as obstructions beside every edge (design review Q19). No SG13G2 bench row
claims the spiral's resistance: the simulated model takes no sizes, so only the spiral check sees
the drawing (design review R8).

## Faults

Each primitives configuration plants a spiral drawn unlike its record, a patch in tests/faults
whose first lines say that it is a deliberate test bug:

| kit | patch | what the check says |
|---|---|---|
| SKY130 | spiral_sky130_spacing.patch: turns stepped w + s + 5 nm | ray +x: gap 1 is 2.0050 um, the record gives 2.0000 um |
| SG13G2 | spiral_sg13g2_spacing.patch: the PCell gets s + 10 nm | ray +x: gap 1 is 2.1200 um, the record gives 2.1100 um |

On SG13G2 the faulted spiral passes LVS: on a copy with the patch applied, `signoff run` of a
configuration holding that cell alone (`--only lvs,drc`) passed, the deck reading s = 2.107 um
against the schematic's 2.1 um (it allows 5 %). The spiral check is what catches it (design review
Q14).

## Open

- Q15: on SG13G2 the own extracted netlist's wiring and the model's oxide capacitance are the same
  capacitance; a bench that takes both counts it twice. Nothing here does; the SG13G2 block must
  drop one.
- Q16: the SKY130 spiral's rc extraction (tool); spiral_r_dc stays on signoff/pending.
- Q18: the SKY130 up-mixer schematic's spiral length (1216 um) is not the drawn body's (1206 um).
- The block's spiral fault (sibrf:fault:spiral-K on signoff/pending) comes with the blocks.
