# pair_1_sky130 and pair_1_sg13g2: gm and offset of the common-centroid pair

The test instances of the common-centroid differential pair (sibrf.primitives.pair), sized as the
up-mixer's converter input pair M1, M2 (designs/upmixer/K/sizes.spice: input_l, input_wf, input_nf,
input_units). Cells `pair_1_sky130` and `pair_1_sg13g2`, ports `G1 G2 D1 D2 S VSS`. The schematics
tests/cases/pair_1_K/pair_1_K.spice are hand-written SPICE, apart from the layout code.
tests/test_pair_schematic.py holds each schematic to its params.toml, and each params.toml to the
sizing's unit W (nf x wf), L and unit count. It does not hold the finger, so a test instance may draw
the sizing's unit in more fingers. A change of the sizing fails there first.

| device | drain | gate | source | body | instances |
|---|---|---|---|---|---|
| M1 | D1 | G1 | S | VSS | XM1a..XM1d |
| M2 | D2 | G2 | S | VSS | XM2a..XM2d |
| dummies | VSS | VSS | VSS | VSS | XD1..XD4 |

| kit | model | L | unit | units per device | W per device | I1 (sizing) |
|---|---|---|---|---|---|---|
| SKY130 | sky130_fd_pr__nfet_01v8 | 0.5 um | nf = 5 fingers of 6.25 um (W = 31.25 um) | 4 | 125 um | 1.111 mA |
| SG13G2 | sg13_lv_nmos | 0.5 um | ng = 8 gates of 9.72 um (w = 77.76 um) | 4 | 311.04 um | 0.9 mA |

The sizing writes the SKY130 unit as one finger of 31.25 um. The test instance draws it in five
fingers, because Magic's extraction reads the gm of one long finger about a quarter low (section
"Long fingers on SKY130" below).

## Layout

![pair_1_sky130](pair_1_sky130.png)

![pair_1_sg13g2](pair_1_sg13g2.png)

(Pictures made by `make views`: `python -m sibrf.view build/gds/pair_1_K.gds doc/pair_1_K.png`.)

Pattern `xABABx/xBABAx` (pair.pattern_for, A = M1, B = M2, x = dummy), two units of each device
per row and a dummy at each row end, one finger of the row's finger width and length. The upper row is the mirror image of the lower
in y, so both devices share one centroid in x and y. The unit array and its routing are drawn by
sibrf/primitives/array.py, the same code as the quad's:

- The gate buses G1 (nearer the lower row) and G2 lie between the rows on met2. Each unit's gate
  strip reaches its bus on a met1 stub.
- Each row has its own S, D1 and D2 buses on met2, below the lower row in the order S, D1, D2 and
  above the upper row in the order S, D2, D1 (nearest the row first). Each device's drain bus is
  near in one row and far in the other.
- met3 straps at both sides of the array join each net's two buses (S, D1, D2).
- The pins S, D1 and D2 are on the left straps, G1 and G2 on their gate buses, and VSS on the p+
  ring (on SG13G2 the substrate tie ring) around the cell.
- The dummies' gate, source and drain are one met1 block that runs down into the ring.

On SG13G2 met1, met2 and met3 are Metal1, Metal2 and Metal3. tests/test_pair.py measures the drawn
centroid of both devices, and checks that in two rows G1 and G2, and D1 and D2, carry equal metal
area on every layer. One row cannot give that, because D2 and G2 then lie one bus pitch farther out.
Where the gate strip of a unit is too narrow to pass two stubs apart (one finger) and the pattern
makes a lower-row stub climb past the bus that the upper row's stub reaches, the stubs go beside the
strip, each joined to it by a met1 bridge. The test instances do not need this, but pv1 below does.

The cell takes 635.31 um^2 on SKY130 and 1161.2 um^2 on SG13G2 (figure pair_1_K.area_um2 of
`signoff run signoff/primitives-K.toml -j 2` at commit c310da1; with a whole unit as each dummy it
took 782.06 and 1520.2 um^2 at commit 4fac735).

The sweep probe draws the generator at five other sizes on each kit and matches each against the
generator's own netlist, not a hand-written schematic: `python doc/probes/sweep.py OUT K pair`, then
`signoff run OUT/sweep.toml --only drc,lvs,pex -j 2`. All five passed drc, lvs and pex on both
kits (2026-12-23, generators of commit 9c5db17, whose drawing is unchanged since). The same runs
passed the mirror's six sizes (doc/mirror.md) and the quad's six SKY130 and eight SG13G2 sizes, so
moving the quad's array into array.py left the quad clean.

| size | L, SKY130 / SG13G2 | unit | units per device | rows | sources | area SKY130 | area SG13G2 |
|---|---|---|---|---|---|---|---|
| pv1 | 150 / 130 nm | nf = 1 of 420 / 300 nm | 2 | 2 | common | 119.1 um^2 | 112.78 um^2 |
| pv2 | 150 / 130 nm | nf = 1 of 420 / 300 nm | 4 | 1 | common | 86.75 um^2 | 81.47 um^2 |
| pv3 | 500 nm | nf = 2 of 1000 nm | 4 | 2 | split (S1, S2) | 293.65 um^2 | 293.8 um^2 |
| pv4 | 180 / 160 nm | nf = 3 of 700 nm | 2 | 1 | split (S1, S2) | 116.77 um^2 | 116.42 um^2 |
| pv5 | 1000 nm | nf = 1 of 5000 nm | 6 | 2 | common | 437.93 um^2 | 433.2 um^2 |

## Conditions (bench `pair`, benches/K/pair.sp)

The bench biases the pair as the up-mixer does. An ideal tail source draws 2 I1 from S, and each
gate sits at the sizing's baseband common mode vbb_cm plus or minus vid/2. The body VSS follows S,
because the up-mixer's M1, M2 sit in wells tied to their sources and the gm/Id table is at Vsb = 0.
Each drain is held vds above S (the table's Vds, half the nominal supply) through a voltage source
whose current is that drain's current.

A servo sets vid so that the two drain currents are equal:

    Bvid = 0.05 tanh(rt / 0.05 (i(vd1) - i(vd2))),   rt = 1e6 ohm

The loop gain rt gm is about 1e4, and vid stays within 50 mV. The body and the drain reference
follow S only between 0 V and vbb_cm (B sources with min and max). One dc sweep of a test current
itest through -10, 0 and +10 uA, added to D1's meter, gives three figures. vos_mv is vid at the
middle point, gm_ms = 20 uA / (vid(+10 uA) - vid(-10 uA)) is one device's gm, and id_ua is M1's
drain current at the middle point. Nothing prints unless the meters agree to a thousandth of itest at
all three points and gm comes out positive, so a servo that has not settled leaves the rows without a
figure and they fail.

| level | SKY130 | SG13G2 |
|---|---|---|
| gate common mode vbb_cm | 1.225 V | 0.696 V |
| tail 2 I1 | 2.222 mA | 1.8 mA |
| drains above S (table Vds) | 0.9 V | 0.6 V |
| vid | servo, within 50 mV | the same |
| itest | -10, 0, +10 uA | the same |

The bench first swept vid from -20 to +20 mV. That cost 35 s a run on the extracted SKY130 pair
(374 s for the configuration's 43 runs at -j 4), where the servo takes about 4 s (scratch runs, not
kept). The bounds are there on purpose. Unbounded, the servo let ngspice find a second operating
point on the extracted SG13G2 pair with S 25 V up, held there by gate tunnelling, and vos read
-11179 mV. The two methods agree. On the extracted SKY130 pair at tt the servo gave vos
-0.0010635 mV and gm 10.798 mS (the committed run below), and the vid sweep, run once on the same
netlist as a scratch run of the earlier deck, -0.001063549 mV and 10.7966 mS.

The pair has no supply pin, so vdd does not enter, and each row says so in its reason (signoff
refuses a row whose deck never uses {vdd}). tests/test_pair_hand.py holds the deck's vbb_cm, i1 and
vds to the sizing and the table, and runs the deck standalone at tt against the hand gm (within 5%).
Under signoff the deck's `.lib` and `.include` are dropped for signoff's own models and cells.

## Hand calculation

`python -m sibrf.sizing.pair --kit K` prints the hand figures of the tables below. gm comes from
the kit's gm/Id table (designs/upmixer/K/gmid.csv, one finger of 5 um at Vsb = 0 and the table's
Vds) at Id = I1 over W, at each corner's process and temperature.

| kit | corner | Vgs | gm | gm/Id | gds |
|---|---|---|---|---|---|
| SKY130 | tt | 0.7995 V | 11.110 mS | 10.00 /V | 0.103 mS |
| SKY130 | ss_hot | 0.8038 V | 9.811 mS | 8.83 /V | 0.091 mS |
| SKY130 | ff_cold | 0.8033 V | 13.335 mS | 12.00 /V | 0.126 mS |
| SG13G2 | tt | 0.3358 V | 14.399 mS | 16.00 /V | 0.543 mS |
| SG13G2 | ss_hot | 0.3519 V | 11.906 mS | 13.23 /V | 0.502 mS |
| SG13G2 | ff_cold | 0.3246 V | 17.963 mS | 19.96 /V | 0.588 mS |

At tt the gm/Id is the sizing's choice (10 on SKY130, 16 on SG13G2).

## Mismatch expectation (Pelgrom)

Magic extracts one instance per finger on both kits. On SKY130 the extracted netlist holds 20
instances of w = 6.25 um per device, the schematic 4 of W = 31.25 um, nf = 5. On SG13G2 the
extracted netlist holds 32 instances of w = 9.72 um per device, the schematic 4 of w = 77.76 um,
ng = 8.

On SKY130 the kit's model draws a Vt shift alone, of sigma 3.356 mV um / sqrt(W L) per instance
times its geometry factor (0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w l) + 0.999), with w the
instance's total width (the matching constant sw_mm_vth0_sky130_fd_pr__nfet_01v8, under "Matching
constants" in the kit's continuous model globals). The factor is 1.144 for w = 6.25 um and 1.092 for
W = 31.25 um, both at L = 0.5 um. One device then has 0.486 mV as extracted and 0.464 mV in the
schematic, and the pair sqrt(2) times that, 0.687 mV and 0.656 mV.

On SG13G2 the kit's mismatch library ("ngspice mismatch parameters" of its MOS mismatch library)
draws per instance a Vt shift of sigma 3.9 mV um / sqrt(W L), a current factor of sigma 0.5% um /
sqrt(W L), and W and L shifts of 4 nm and 2 nm (W the instance's total width). A current factor, W or
L error turns into an input offset through Id/gm and the drain current's sensitivity to it. One op of
a finger (w 9.72 um, l 0.5 um, Vgs 0.336 V, Vds 0.6 V, tt) with each parameter moved gave dln Id /
dln x of 0.995 (current factor), 1.367 (W) and -0.072 (L), and a unit of ng = 8 gave the same. That
op was a scratch deck (the kit's PSP model called directly with factuo, w and l changed), not kept.

| view | Vt | current factor | W | L | one device | pair |
|---|---|---|---|---|---|---|
| extracted (32 x 9.72 um) | 0.3127 mV | 0.0249 mV | 0.0062 mV | 0.0032 mV | 0.3138 mV | 0.444 mV |
| schematic (4 x 77.76 um) | 0.3127 mV | 0.0249 mV | 0.0022 mV | 0.0090 mV | 0.3139 mV | 0.444 mV |

Vt makes 99.3% of the variance. The pocket implant leaves the current nearly flat in L at 0.5 um, so
the L term stays small although the schematic's 4 instances average it less than 32 would. The ss
and ff hand figures differ from tt by less than 0.2%.

## Systematic offset by hand

A drop on a device's source wiring raises the gate voltage that it needs one for one, a drop on its
drain wiring through gds/gm. sibrf/sizing/pair.py solves the resistor network of each net (every
source and drain column a tap with its met1 column, the met2 bus of each row, the met3 straps) with
each finger at I1 / (units nf), and weighs each tap's voltage by its current. It assumes the wiring
of the Layout section, with 500 nm buses and straps on an 800 nm pitch, 260 nm met1 columns, the
typical sheet resistances of the kit's Magic extraction rules (SKY130 met1 and met2 125 mohm/sq,
met3 47, SG13G2 Metal1 110, Metal2 and Metal3 88), and the unit pitch and columns of the kit layer's
drawn unit (4.66 um with 3 source and 3 drain columns on SKY130, 7.55 um with 5 and 4 on SG13G2).

The mirror between the rows exchanges M1 and M2 unit for unit, so the S net cancels exactly and the
columns of D1 and D2 cancel too. What is left is D2's strap, one strap pitch farther out than D1's.

| kit | tt | ss_hot | ff_cold | row-end feed, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| SKY130 | -1.04 uV | -1.04 uV | -1.05 uV | -660 / -660 / -661 uV |
| SG13G2 | -2.40 uV | -2.68 uV | -2.08 uV | -645 / -651 / -639 uV |

The last column is a wiring that is point-symmetric only: each row's buses fed at its own end (the
lower row at the left, the upper at the right) and the upper row's units turned by 180 degrees. M1's
taps then come first in both rows, and its sources sit about 2 r i lower (r the bus resistance of one
unit pitch, i the unit current). On SKY130 that is 2 x 1.165 ohm x 278 uA = 647 uV, against 653 uV
for the source part in the module. The offset rows are set to fail such a wiring.

## Rows and their limits (signoff/primitives-K.toml)

| row | figure | limit SKY130 | limit SG13G2 | hand figure (SKY130 / SG13G2) | margin |
|---|---|---|---|---|---|
| pair_gm | gm_ms, every corner | at least 8.8 mS | at least 10.7 mS | 9.811 / 11.906 mS at ss_hot | -10% |
| pair_gm_typ | gm_ms, tt only | 10.0 to 12.2 mS | 13.0 to 15.8 mS | 11.110 / 14.399 mS | +-10% |
| pair_id | id_ua, every corner | 1100 to 1122 uA | 891 to 909 uA | I1, 1111.1 / 900 uA | +-1% |
| pair_offset | vos_mv, no mismatch, every corner | -0.05 to +0.05 mV | the same | at most 1.05 / 2.68 uV, 660 / 645 uV at tt fed at the row ends | x48 / x19 over the hand figure, a thirteenth of the row-end figure |
| pair_mismatch | vos_mv, sigma of 40 samples at tt | at most 1.03 mV | at most 0.67 mV | 0.687 / 0.444 mV (extracted view) | x1.5 |

The typical window catches a pair at the wrong size or bias that the every-corner bound lets pass.
The drain current row shows that the bench holds the sizing current at each corner. 40 samples
estimate a sigma to about 11%, so x1.5 over the hand figure leaves more than four of those.

## Figures from the runs

Extracted layout, `signoff run signoff/primitives-sky130.toml -j 4` and `signoff run
signoff/primitives-sg13g2.toml -j 4` at commit 4fac735. Both gave SIGNOFF PASS (drc, lvs and pex of
all four cells, spec 26 of 26, the quad's fault 1 of 1) in 41 s and 38 s wall.

| kit | corner | gm_ms | against hand | id_ua | vos_mv | hand |
|---|---|---|---|---|---|---|
| SKY130 | tt | 10.798 | -2.8% | 1111.1 | -0.00106 | -0.00104 |
| SKY130 | ss_hot | 9.594 | -2.2% | 1111.1 | -0.00111 | -0.00104 |
| SKY130 | ff_cold | 12.783 | -4.1% | 1111.1 | -0.00100 | -0.00105 |
| SG13G2 | tt | 13.953 | -3.1% | 900.0 | -0.00238 | -0.00240 |
| SG13G2 | ss_hot | 11.816 | -0.8% | 900.0 | -0.00265 | -0.00268 |
| SG13G2 | ff_cold | 17.090 | -4.9% | 900.0 | -0.00207 | -0.00208 |

The mismatch sigma over 40 samples at tt is 0.754 mV on SKY130 (hand 0.687, +9.8%) and 0.427 mV on
SG13G2 (hand 0.444, -3.7%). Over 200 samples, `signoff sim signoff/primitives-sky130.toml pair
--corner tt --samples 200 -j 2`, SKY130 reads 0.679 mV (-1.2%).

Schematic, `signoff sim signoff/primitives-K.toml pair mirror --schematic -j 2`, run after commit
4fac735 on its cells, benches and rows:

| kit | corner | gm_ms | against hand | id_ua | vos_mv |
|---|---|---|---|---|---|
| SKY130 | tt | 11.172 | +0.6% | 1111.1 | -1.5e-10 |
| SKY130 | ss_hot | 9.892 | +0.8% | 1111.1 | -7.1e-12 |
| SKY130 | ff_cold | 13.302 | -0.2% | 1111.1 | -4.3e-11 |
| SG13G2 | tt | 14.180 | -1.5% | 900.0 | 0 |
| SG13G2 | ss_hot | 11.971 | +0.5% | 900.0 | -2.9e-8 |
| SG13G2 | ff_cold | 17.427 | -3.0% | 900.0 | 4.3e-6 |

The extracted gm lies 3.3% (SKY130) and 1.6% (SG13G2) under the schematic's at tt. The mismatch
sigma at tt over 40 samples is 0.671 mV on SKY130 (hand 0.656) and 0.509 mV on SG13G2 (hand 0.444).
With more samples, `signoff sim signoff/primitives-K.toml pair mirror --schematic --corner tt
--samples N -j 2`, it is 0.661 mV over 200 on SKY130 and 0.468 mV over 300 on SG13G2 (+5.5%, about
1.4 times the sampling error of 300).

Crossings of temperature, extracted and outside CI, `signoff sim signoff/primitives-K.toml pair
mirror --samples 0 --at temp=-40,85 -j 3` at each corner's process:

| kit | process | gm_ms, -40 C | gm_ms, 85 C | vos_mv, -40 C | vos_mv, 85 C |
|---|---|---|---|---|---|
| SKY130 | tt | 12.611 | 9.731 | -0.00097 | -0.00114 |
| SKY130 | ss | 12.439 | 9.594 | -0.00094 | -0.00111 |
| SKY130 | ff | 12.783 | 9.867 | -0.00100 | -0.00117 |
| SG13G2 | tt | 16.849 | 11.896 | -0.00212 | -0.00260 |
| SG13G2 | ss | 16.753 | 11.816 | -0.00214 | -0.00265 |
| SG13G2 | ff | 17.090 | 12.049 | -0.00207 | -0.00252 |

id_ua is I1 at every crossing. pair_gm and pair_offset hold at all of them, the least gm being that
of ss at 85 C (the corner ss_hot). gm at the sizing current follows the temperature far more than the
process. The run also prints pair_gm_typ as missed at tt, -40 C and 85 C, because the typical window
about the 27 C figure is applied there. That row is the typical figure at tt and is not judged at
crossings. There are no hand figures at the crossings, because the gm/Id table holds the three
corners only. No supply crossing was run, because vdd does not enter.

Passives against transistors were not run. The cell holds no resistor or capacitor device, the
extracted wiring is plain resistors that the kit's res corner does not scale, and the bench is DC,
so the cap corner does not enter.

## Long fingers on SKY130

The figures of this section come from scratch runs made before the change to five fingers, with
configurations under build/helper_pair that were not kept.

With the sizing's unit drawn as one finger of 31.25 um, the extracted gm read 8.36 mS at tt and
7.64 mS at ss_hot against 11.11 and 9.81 mS by hand (22 to 29% low over the three corners), and
pair_gm and pair_gm_typ missed. Shorting every resistor of the extracted netlist gave back the
schematic's 11.26 mS, and shorting the S net's resistors alone 11.21 mS, so the loss is the source
wiring. Solving the extracted S net for a differential current gave 24.9 ohm per device, and gm /
(1 + (gm + gmb) Rs) with it reads 8.40 mS at tt (gmb = 0.21 gm, from one op of the device).

By hand a finger's source should see a few ohm: 90 licons of 185 ohm in parallel along the finger
(2 ohm) and its met1 column (about 5 ohm with the current spread along it). Magic's resistance
extraction, as signoff runs it, instead joins each finger's source at one point, through 100 to 170
ohm of diffusion and a single 185 ohm licon. A scratch variant of nf = 4 fingers of 7.81 um read
10.98 mS at tt, and the committed nf = 5 of 6.25 um reads 10.80 mS (run above). On SG13G2 the
fingers are 9.72 um long and a contact is 17 ohm, and the loss is 1 to 5%. We read this as a limit
of the extraction, not of the layout, but did not check it against another extraction.

The same extraction gives a 19.82 um column of the SKY130 mirror about 97 ohm (doc/mirror.md). The
up-mixer's SKY130 sizing still draws each unit in fingers of 31.25 um (M1, M2), 19.82 um (M3, M4,
M7, M8), 30.77 um (the source PMOS and the bias PMOS, two a unit) and 31.17 um (the bias NMOS), so
its layout must finger them (design review, row Q1).

## Finger width

The sweep probe draws the pair at the sizing's unit (W = 31.25 um on SKY130 and 77.76 um on
SG13G2, L = 0.5 um, four units a device) split into nf equal fingers. Each point goes through drc,
lvs and pex, and then through the bench `pair` at tt on its extracted cell. From the repository
root, with OUT a scratch folder:

    python doc/probes/sweep.py OUT K fingers
    signoff run OUT/sweep.toml --only drc,lvs,pex -j 3
    signoff sim OUT/sweep.toml BENCH... --corner tt -j 3 > OUT/sim.log
    python doc/probes/sweep.py OUT K table "sweep-fingers-K at COMMIT"

The last step writes designs/upmixer/K/fingers.csv for the sizing (gm against hand, one line a
point, with the mirror's points of doc/mirror.md). The figures below are of the generators of
commit c310da1 (single-finger dummies), configurations sweep-fingers-sky130 and
sweep-fingers-sg13g2. The schematic column is `signoff sim OUT/sweep.toml BENCH... --corner tt
--schematic -j 3` on the same cells. The hand figures are those of the section "Hand calculation"
(gm) and "Systematic offset by hand" (straps, tt), computed for each point's fingers.

| nf | finger | drc/lvs/pex | area | gm extracted | gm schematic | gm hand | error | vos extracted | vos hand |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 | | | | | | | | | |
| 1 | 31.25 um | pass | 1105.8 um^2 | 8.362 mS | 11.257 mS | 11.110 mS | -24.7% | -1.21 uV | -1.03 uV |
| 2 | 15.625 um | pass | 763.2 um^2 | 9.636 mS | 11.250 mS | 11.110 mS | -13.3% | -1.12 uV | -1.03 uV |
| 5 | 6.25 um | pass | 635.3 um^2 | 10.799 mS | 11.172 mS | 11.110 mS | -2.8% | -1.06 uV | -1.04 uV |
| 10 | 3.125 um | pass | 722.2 um^2 | 10.643 mS | 10.866 mS | 11.110 mS | -4.2% | -0.98 uV | -1.04 uV |
| SG13G2 | | | | | | | | | |
| 8 | 9.72 um | pass | 1161.2 um^2 | 13.958 mS | 14.180 mS | 14.399 mS | -3.1% | -2.38 uV | -2.40 uV |
| 9 | 8.64 um | pass | 1170.1 um^2 | 13.935 mS | 14.153 mS | 14.399 mS | -3.2% | -2.39 uV | -2.40 uV |
| 12 | 6.48 um | pass | 1222.1 um^2 | 13.902 mS | 14.090 mS | 14.399 mS | -3.5% | -2.42 uV | -2.41 uV |
| 16 | 4.86 um | pass | 1320.8 um^2 | 13.855 mS | 14.031 mS | 14.399 mS | -3.8% | -2.45 uV | -2.41 uV |
| 18 | 4.32 um | pass | 1376.4 um^2 | 13.835 mS | 14.008 mS | 14.399 mS | -3.9% | -2.46 uV | -2.41 uV |
| 24 | 3.24 um | pass | 1556.0 um^2 | 13.785 mS | 13.947 mS | 14.399 mS | -4.3% | -2.48 uV | -2.41 uV |

Error is 100 (extracted - hand) / hand. Every point passed drc, lvs and pex on both kits. The
SG13G2 points are the on-grid divisors of 77.76 um with a finger of at most 10 um and at least about
3 um. The 10 um limit of a sg13_lv_nmos finger is not stated in the kit's SG13G2 Process
Specification (Rev. 1.2) or its SG13G2 Layout Rules, as far as we found. It stands in the kit's
schematic checks for xschem (finger width w/ng at most 10 um) and in the technology parameters of
its PCells (nmos_maxW = 10u). The kit layer drew every point.

On SKY130 the loss is the source wiring as Magic extracts it (section "Long fingers on SKY130").
Solving the extracted S net of each point for a differential current (a scratch script, not kept)
gave 24.9, 12.1, 2.50 and 1.52 ohm per device at nf = 1, 2, 5 and 10. With the schematic's gm,
gm / (1 + 1.21 gm Rs) then reads 8.40, 9.66, 10.81 and 10.65 mS, within 0.5% of the extracted
figures (gmb = 0.21 gm, as above). Against its own schematic the extracted gm lies 25.7, 14.3, 3.3
and 2.1% low. The 3.125 um point still reads further from the hand figure than the 6.25 um one,
because the model gives a narrow finger less gm at the same current. The schematic falls by 3.5%
from 31.25 to 3.125 um, while the hand figure takes the table's 5 um finger at every point.

On SG13G2 the extracted gm lies 1.2 to 1.6% under the schematic at every finger (0.69 ohm per
device on the S net at nf = 8, 0.45 ohm at nf = 24). Its error against hand grows from -3.1 to
-4.3% as the finger shortens, and that is the model's own trend (the schematic falls from 14.180 to
13.947 mS). A shorter finger therefore gains nothing on SG13G2.

At tt the row pair_gm_typ (10.0 to 12.2 mS on SKY130) misses at 31.25 and 15.625 um and holds at
6.25 and 3.125 um. On SG13G2 (13.0 to 15.8 mS) it holds at every point. Only tt was run, so pair_gm
at ss_hot was not judged at any point.

The hand offset depends on the finger count only through the position and number of the contact
columns. Over the sweep it moves from -1.031 to -1.041 uV on SKY130 and from -2.399 to -2.413 uV on
SG13G2, under 1%. The extracted offsets lie within 0.2 uV of it, and far inside the 50 uV of
pair_offset. These hand figures placed each dummy in a whole unit's slot. The hand module now
places it as the generators draw it, one finger wide, and that moves the hand offset at the test
instance's size by at most 0.01 uV (`python -m sibrf.sizing.pair --kit K` before and after), so the
offset rows stand as they are.

Every finger is one extracted device. The extracted pair holds 8 nf instances and four one-finger
dummies (12 at nf = 1 and 84 at nf = 10 on SKY130, 68 to 196 on SG13G2). The PMOS groups, which
have no test instance of their own, are discussed in doc/mirror.md (section "Finger width").

Since commit c310da1 the unit array draws each dummy as one finger of its row's finger width and
length (`array.draw(..., dummy_nf=1)`, the default; `dummy_nf=None` keeps a whole unit). The test
instances stayed DRC and LVS clean, and the mismatch row over 40 samples at tt stays inside its
window: 0.733 mV on SKY130 (at most 1.03) and 0.413 mV on SG13G2 (at most 0.67), against 0.754 and
0.427 mV with whole-unit dummies (`signoff run signoff/primitives-K.toml -j 2` at c310da1, both
SIGNOFF PASS but for SKY130's 'tool:' row spiral_r_dc).

The up-mixer's sizing takes these points as its table (doc/upmixer-sizing.md, section "Fingers").
On SKY130 the 25% loss of extracted gm at one finger of 31.25 um stays inside what the converter's
rows allow (a conv run with that source resistance in the expected view moved hd3_264 by 0.23 dB
the right way), but the gate's resistance as Magic extracts it (1705 ohm a finger at 31.25 um)
costs 1.6 dB of hd3_264, so the sizing draws M1 and M2 in two fingers of 15.625 um (the gate study
of doc/upmixer-sizing.md).

## Open points

- No fault is planted for the pair, so no run shows a wrong pair failing its rows.
- The systematic offset rows depend on the routing. A change of the bus order, the strap order or
  the pin positions must be run against them. The hand figure does not cover via placement or the
  net fragments of the extraction.
- The SG13G2 sensitivities to the current factor, W and L come from one op at tt, and that deck was
  not kept.
- On SG13G2 the sizing's gm/Id table holds a 5 um finger, and one 9.72 um finger carries 29% more
  current at the same Vgs. At I1 the gm still lies within 3% of the table's.
- pair_gm_typ is judged at tt and 27 C only. The temperature crossings were run once outside CI.
