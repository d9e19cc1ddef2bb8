# Up-mixer sizing, SKY130 and SG13G2

We size the I/Q up-mixer of "A 3~5 GHz UWB Up-Mixer Block Using 0.18-um CMOS Technology" (Sec. II,
Figs. 3 and 4) on both kits from the locked conditions and the kits' gm/Id tables, and state by
hand what every row of the specification will read at tt, ss_hot and ff_cold. Two comparisons tie
the hand figures to simulation: |Z| of the load against an .ac run, and the gain against a
transistor-level conv run of a netlist written from the sizes.

`make sizing` runs, for each kit, `python -m sibrf.sizing.gmid --kit K` (the table
designs/upmixer/K/gmid.csv), `python -m sibrf.spiral_model --kit K` (the 2 nH spiral's model) and
`python -m sibrf.sizing.upmixer --kit K`, which writes designs/upmixer/K/sizes.spice, the full hand
tables designs/upmixer/K/hand.md and the core netlist build/sizing/K/upmixer_core.spice. Every hand
figure below comes from those runs at the commit of this note; tests/test_upmixer_sizing.py holds
the committed files to the generator.

## Circuit

Per path (I and Q alike) and per side:

| part | devices | what it does |
|---|---|---|
| converter source | MP1, MP2 (PMOS) | I1 into node X, mirrored from the bias PMOS MPB |
| converter input | M1, M2 (NMOS, own isolated p-well on its source) | gate at the baseband, source at node A |
| converter feedback | M3, M4 (NMOS) | drain A, gate X (SKY130) or G (SG13G2); takes I1 less the current in R |
| degeneration | R between A of both sides | the input voltage appears across it |
| output mirror | M7, M8 (k = 2 units of M3 each) | copy M3 into the quad's common source S1, S2 |
| level shift, SG13G2 only | M5, M6 follower from VDD, M9, M10 sink, MIM at X | hangs the mirror gate G one Vgs below X |
| quad | M11..M14 (I), M15..M18 (Q) | cross-quad switches, drains summed at RFP and RFN |
| load | R_L array and the 2 nH spiral to VDD, tuning MIM to VSS | shunt-peaked load tuned to flat |
| bias | MNB (NMOS diode at IBIAS), MNP, MPB | reference current i_ref into IBIAS |

The converter is a flipped voltage follower on each side. The loop through M1 and M3 holds M1's
current at I1, so its Vgs stays constant and the differential input appears across R. M3 carries
I1 less the signal current v/R, and M7 copies it with ratio k into the quad. The conversion gain is
G = (8/pi) eta (k v_in / R) |Z| / v_in, with eta the switching efficiency of the sine-driven quads.

M1 and M2 sit in isolated p-wells tied to their sources (deep n-well on SKY130, isolbox on SG13G2).
With the body on VSS, node A followed the input by 0.82 only and bent with it (body effect). The
probe that showed it is the static-LO run below.

## Choices

| choice | SKY130 | SG13G2 | why |
|---|---|---|---|
| signal current per side, i_pk | 1.0 mA | 0.9 mA | gain with 3 to 4 dB over the row at ss_hot; SG13G2 lower to hold 16 mA |
| modulation i_pk / I_T | 0.45 | 0.5 | HD3 against carrier suppression (the dc offset current scales as 1 / modulation); SKY130 lowered from 0.5 for hd3_264 on the schematic (doc/upmixer-sky130.md) |
| mirror ratio k | 2 | 2 | k = 4 halves the converter's current but misses carrier suppression (share 0.82 to 0.90 on SG13G2) |
| R | 300 ohm (2 x res_high_po 2p85 in parallel) | 333 ohm (2 x rsil 0.5 um in parallel) | k v_in,pk / i_pk |
| converter | flipped follower | flipped follower with level shift | at 1.08 V the mirror's Vt is below M1's Vdsat plus the input swing |
| gm/Id switch, input, mirror, source | 12, 10, 8, 6 | 12, 16, 12, 12 | SG13G2 spends inversion for headroom |
| L of M1, M2 | 0.5 um | 0.5 um | SKY130 shortened from 1 um for a faster converter loop (hd3_264 on the schematic) |
| LO common mode | vdd - 0.4 V (LO high at vdd) | vdd - 0.21 V | SKY130 a resistor-loaded LO buffer; SG13G2 puts S 50 mV above node A at tt |
| baseband common mode | 1.225 V | 0.696 V | node A in the middle of its window at tt by hand, and on SKY130 the extracted converter leaves less room below 1.225 V than above it (issue 32 and "The up-mixer on SKY130", section "Benches") |
| tuning MIM per side | 390 fF | 295 fF | flattest |Z| over the six tones in the worst corner, plus a calibration term |
| compensation MIM per converter side | none | 2.14 pF | the two-pole loop's Q at 0.9 |
| rated load per side | 64 fF | 121 fF | driver CS device at L min, gm 15 mS at gm/Id 10, behind 1 pF, 10 kohm bias |
| bias | 222 uA | 180 uA | I1 / 5 |

### The load is tuned, not offset

The plan expected the quads' roll-off to offset the rise of the shunt-peaked load. A probe with a
resistive load read the quads' conversion flat to 0.12 dB over the three LO tones, so nothing
offsets the load's rise of 1.2 to 2.6 dB. We instead bring the node capacitance at RFP and RFN to
the value where |Z| is flattest over the six wanted tones (flo + fbb and flo + 3 fbb) in the worst
of the three corners, with a MIM to VSS. |Z| is then 62 to 88 ohm at every tone.

The transistor-level runs showed the quads' conversion rising with LO frequency by 0.5 dB (SKY130)
to 1.2 dB (SG13G2) across the band, which the hand model lacks. We add 100 fF (SKY130) and 150 fF
(SG13G2) to the flattest MIM against it, from the runs of the calibration below. So the hand
flatness leans the other way, by 0.7 to 1.3 dB, and the schematic reads flatter.

### Rated load

RFP and RFN each drive the planned driver's common-source input through a coupling capacitor. We
size that device from the gm/Id table for gm = 15 mS at gm/Id = 10 and L minimum (52.8 um on
SKY130, 63.4 um on SG13G2), and count its Cgs plus twice its Cgd. Behind 1 pF this is 64 fF and
121 fF. Every bench attaches `rated_load` from sizes.spice on both sides.

## Hand figures against the rows

From `python -m sibrf.sizing.upmixer --kit sky130` and `--kit sg13g2`:

| row | limit | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_ch1 (dB) | >= -3 | 2.53 | 0.70 | 4.53 | 1.24 | -0.43 | 3.07 |
| gain_ch2 (dB) | >= -3 | 2.32 | 0.19 | 4.76 | 0.91 | -0.97 | 3.05 |
| gain_ch3 (dB) | >= -3 | 1.79 | -0.52 | 4.54 | 0.26 | -1.72 | 2.55 |
| flatness (dB) | <= 2 | 0.74 | 1.22 | 0.23 | 0.97 | 1.29 | 0.52 |
| gain_264 (dB) | >= -3 | 1.44 | -0.94 | 4.29 | 0.37 | -1.53 | 2.59 |
| flatness_264 (dB) | <= 2 | 0.94 | 1.34 | 0.36 | 1.17 | 1.42 | 0.82 |
| hd3 (dBc) | <= -30 | -71.2 | -75.4 | -67.7 | -62.7 | -57.2 | -63.0 |
| hd3_264 (dBc) | <= -30 | -64.5 | -56.2 | -57.6 | -89.6 | -54.4 | -65.3 |
| supply_current (mA) | <= 16 | 13.86 | 13.84 | 13.93 | 13.50 | 13.47 | 13.54 |
| carrier_suppression (share) | >= 0.95 | 0.977 | 0.989 | 0.943 | 0.986 | 0.996 | 0.950 |
| sideband_rejection (share) | >= 0.95 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| carrier_suppression_3sigma (dBc) | >= 30, stretch | 28.6 | 29.4 | 27.4 | 29.2 | 30.3 | 27.6 |
| sideband_rejection_3sigma (dBc) | >= 30, stretch | 36.7 | 37.1 | 35.9 | 36.0 | 36.6 | 35.1 |
| bandwidth (GHz) | >= 6, stretch | 7.58 | 6.25 | 9.23 | 7.36 | 6.28 | 8.59 |

The bandwidth figure is the highest frequency where |Z| stays within 3 dB of its dc value
(R_L and the spiral's dc resistance). Taken against the in-band peak it is lower: the review of
the changed plan (doc/design_review.rst, W5) computed 5.5 to 6.0 GHz, which would miss the stretch
row. The datasheet of the ac bench must state which reference it uses.

Margins to the limits, worst corner: gain 2.5 dB (SKY130) and 1.3 dB (SG13G2), both at ss_hot on
Channel 3; flatness 0.66 and 0.58 dB, both in flatness_264 at ss_hot. The mismatch rows are judged at the typical corner, where the
shares are 0.977 and 0.986. The hand model's HD3 is not trustworthy: it reads -56 to -90 dBc where
the transistor-level runs read -35 to -40 dBc (below). The hand gain at 264 MHz includes the
converter's response, one pole at gm3 / C_X on SKY130 (1.31 to 1.79 GHz) and the two-pole loop on
SG13G2 (-3 dB at 0.69 to 0.99 GHz). The carrier_suppression_3sigma stretch row is out of reach at
ff_cold on both kits by hand (27.4 and 27.6 dBc against 30), because the mirror's mismatch leaves
about 1.1 to 1.2 % of dc offset current per path.

The supply current counts both paths' sources, tails and followers and the two reference branches,
with the tails raised by the mirror's Vds error (M7 at S, M3 at A: +1 to +3 %).

## Node capacitance and |Z|

Per side, from the gm/Id table (the switches' drains at their bias), the spiral's model and the
rated load:

| part, per side | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| switch drains, 4 per side (fF) | 152 | 165 | 138 | 259 | 263 | 257 |
| rated load (fF) | 64 | 64 | 64 | 121 | 121 | 121 |
| wiring estimate (fF) | 30 | 30 | 30 | 30 | 30 | 30 |
| tuning MIM (fF) | 390 | 435 | 347 | 295 | 324 | 265 |
| total at RFP (fF) | 636 | 694 | 579 | 705 | 738 | 673 |

Behind R_L, at LP, the spiral adds its port capacitance (Cox 27.2 fF over Csub 5.2 fF on SKY130,
20.6 over 4.0 fF on SG13G2) and 3.3 and 1.0 fF across its turns. Its series R is 13.3 and 10.0 ohm
at 4 GHz (9.1 and 5.3 ohm at dc). |Z| per side:

| abs Z (ohm) | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| flo1 + fbb | 79.7 | 73.7 | 85.2 | 75.7 | 71.2 | 80.4 |
| flo2 + fbb | 77.8 | 69.4 | 87.4 | 72.9 | 66.9 | 80.2 |
| flo3 + fbb | 73.2 | 64.0 | 85.3 | 67.7 | 61.3 | 75.7 |
| flo1 + 3 fbb | 79.4 | 72.4 | 86.4 | 75.1 | 69.9 | 80.9 |
| flo2 + 3 fbb | 76.5 | 67.7 | 87.2 | 71.4 | 65.1 | 79.1 |
| flo3 + 3 fbb | 71.3 | 62.1 | 83.7 | 65.6 | 59.4 | 73.6 |

## Headroom at minimum supply

Vds against Vdsat (V) of each device along the stack at 1.62 V (SKY130) and 1.08 V (SG13G2), each at
its own worst instant of the baseband swing; the sizing fails any device under 50 mV of margin:

| device | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| source PMOS (MP1) | 0.717 / 0.292 | 0.698 / 0.324 | 0.731 / 0.251 | 0.315 / 0.166 | 0.264 / 0.189 | 0.356 / 0.140 |
| input NMOS (M1) | 0.286 / 0.159 | 0.292 / 0.192 | 0.296 / 0.123 | 0.242 / 0.137 | 0.292 / 0.158 | 0.207 / 0.113 |
| feedback NMOS (M3) | 0.350 / 0.223 | 0.346 / 0.271 | 0.347 / 0.172 | 0.285 / 0.181 | 0.269 / 0.210 | 0.296 / 0.149 |
| output NMOS (M7) | 0.364 / 0.223 | 0.337 / 0.271 | 0.413 / 0.172 | 0.304 / 0.181 | 0.282 / 0.210 | 0.321 / 0.149 |
| switch (M11) | 0.901 / 0.103 | 0.918 / 0.132 | 0.851 / 0.062 | 0.499 / 0.164 | 0.512 / 0.172 | 0.485 / 0.150 |
| follower (M5) | | | | 0.650 / 0.137 | 0.616 / 0.158 | 0.680 / 0.113 |
| follower sink (M9) | | | | 0.341 / 0.222 | 0.359 / 0.263 | 0.329 / 0.180 |

The least margin is 59 mV on SG13G2 (M3 at ss_hot) and 63 mV on SKY130 (M7 at ss_hot). On SG13G2 a
plain flipped follower leaves M1 0.1 V short of saturation, which is why it has the level shift.

## Carrier suppression and sideband rejection

Carrier comes from the dc offset current that each path feeds its quads, against the signal
difference 2 i_pk; I and Q add in quadrature, so the offset over 2 i_pk is a Rayleigh draw and the
share of samples at 30 dBc or better is 1 - exp(-x^2 / 2 sigma^2) with x = 10^(-30/20). Each part
uses the kit's Pelgrom constants (SKY130 nfet 3.356 and pfet 5.856 mV um with the model's geometry
factor; SG13G2 nmos 3.9 and pmos 2.2 mV um with its current-factor terms), at minimum supply:

| part, sigma (%) | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| input pair (offset over 150 mV) | 0.44 | 0.44 | 0.44 | 0.29 | 0.29 | 0.29 |
| source PMOS | 0.32 | 0.29 | 0.38 | 0.23 | 0.21 | 0.27 |
| mirror M3:M7 | 0.90 | 0.79 | 1.10 | 0.96 | 0.82 | 1.19 |
| switch pairs (crossing shift under the sine LO) | 0.46 | 0.46 | 0.46 | 0.32 | 0.32 | 0.32 |
| all, one path | 1.15 | 1.05 | 1.32 | 1.08 | 0.95 | 1.29 |
| conversion gain of a path | 0.91 | 0.87 | 0.99 | 0.98 | 0.91 | 1.10 |

Sideband rejection with ideal quadrature LO comes from the gain difference of the two paths (mirror
ratio and R), and has room (share 1.000, 36 dBc at mean less 3 sigma).

At the baseband edge the I and Q converters' poles may differ (V5). With the Q converter's poles
8 % above the I converter's and 1 % gain mismatch, the hand figure falls from 45.1 to 41.1 dBc
(SKY130, tt) and from 42.9 to 33.8 dBc (SG13G2, tt; 31.7 dBc at ss_hot) between 88 and 264 MHz. The
same calculation gives the plan's example (one pole at 250 MHz) as 36.6 and 30.1 dBc, as the plan
states. SG13G2's slower converter spends most of the room, and conv264 runs no samples, so this
fall is seen only in the 40-sample conv264 run of the mc500 target.

## The load_r faults

Halving R_L sharpens the tuned load's peak. At Channel 1 it raises |Z| rather than lowering it, by
0.5 to 1.2 dB (SKY130) and 1.4 to 1.6 dB (SG13G2), against gain_ch1 margins of 3.7 to 7.5 dB and 2.6
to 6.1 dB. So the load_r fault will not fail gain_ch1 at any corner. With R_L halved the hand
flatness is 0.84, 0.50, 1.96 dB (SKY130) and 0.68, 0.67, 1.21 dB (SG13G2), under 2 dB, so
load_r_flatness will not fail either by hand. Both are predicted misses, to be kept as listed misses
when the faults are added, not mended by weakening the design.

## Comparisons

The runs from here to the end of this note were made on SKY130's
first choices (modulation 0.5, M1 and M2 at L 1 um) and on its netlist of that time, without the kit
symbols' diffusion terms, before the schematic's iteration. The runs
on today's sizes, on the schematic's netlist, are in doc/upmixer-sky130.md.

### |Z| against an .ac run

The plan's lumped formula Z = (R_L + R_s + jwL)/(1 - w^2 L C + jw(R_L + R_s)C), with the spiral's Cs
and Cox at the node, against an .ac run of R_L with the spiral's subcircuit and 150 fF
(tests/test_spiral_model.py): within 1.4 % (SKY130) and 2.0 % (SG13G2) at the six tones; a factor of
2 in L (32 % to 129 %) or in C (6 % to 13 %) fails. The sizing's own load_z, the pi model in full,
matches an .ac run of the same network within 0.1 % (tests/test_upmixer_sizing.py).

### Gain against a transistor-level run

`python -m sibrf.sizing.conv --kit K --core build/sizing/K/upmixer_core.spice --sizes
designs/upmixer/K/sizes.spice --spiral designs/upmixer/K/spiral.spice --corner C` runs the
three-tone conv deck (tones changed by alter of the LO sources, 1 ns guard, one 11.364 ns period
each, 4 ps maximum step) on the unit-level netlist; sources and the rated load are its only ideal
elements, and there is no wiring. `--bench conv264` runs the 264 MHz tones.

| figure | SKY130 tt | ss_hot | ff_cold | SG13G2 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| gain_ch1, hand / run (dB) | 2.53 / 3.03 | 0.69 / 0.99 | 4.53 / 5.12 | 1.24 / 1.98 | -0.43 / -1.36 | 3.07 / 6.09 |
| gain_ch2 (dB) | 2.32 / 3.07 | 0.18 / 0.67 | 4.76 / 5.61 | 0.91 / 2.08 | -0.97 / -1.64 | 3.05 / 6.88 |
| gain_ch3 (dB) | 1.79 / 2.79 | -0.53 / 0.13 | 4.54 / 5.72 | 0.26 / 1.88 | -1.72 / -2.04 | 2.55 / 7.06 |
| flatness (dB) | 0.74 / 0.28 | 1.22 / 0.87 | 0.23 / 0.59 | 0.97 / 0.20 | 1.29 / 0.67 | 0.52 / 0.97 |
| hd3 (dBc) | -78.7 / -40.1 | -78.0 / -40.3 | -81.7 / -37.9 | -62.7 / -40.0 | -57.2 / -46.2 | -63.0 / -35.0 |
| idd (mA, at the corner's supply) | 12.48 / 12.36 | 12.46 / 11.83 | 12.55 / 12.75 | 13.50 / 14.88 | 13.47 / 13.52 | 13.54 / 16.48 |
| conv264 gain_min (dB) | 1.44 / 2.70 | -0.96 / -0.01 | 4.29 / 5.38 | 0.37 / 2.28 | -1.53 / -2.06 | 2.59 / 7.03 |
| conv264 flatness (dB) | 0.94 / 0.44 | 1.34 / 1.00 | 0.36 / 0.37 | 1.17 / 0.31 | 1.42 / 0.77 | 0.82 / 0.59 |
| conv264 hd3 (dBc) | -77.4 / -34.3 | -83.2 / -34.2 | -68.9 / -33.4 | -89.6 / -39.6 | -54.4 / -38.6 | -65.3 / -30.5 |

The gain agrees within 1.3 dB on SKY130 at every corner and tone, which catches a factor of 2
(6 dB) and the wrong sideband (about -30 dB); tests/test_upmixer_sizing.py holds tt within 2 dB in
CI. On SG13G2 the run reads from 0.9 dB below to 4.5 dB above the hand figure, most above at ff_cold, where the tails run 20 %
above k I1 (idd 16.5 mA at 1.32 V against 13.5 by hand): the mirror's Vds error at the LO's peak is
larger than the hand takes at the crossing. The hand HD3 misses by 11 to 44 dB: it models the
quads' switching window and the converter's loop error, but the run shows -47 dBc already with the
LO held still (the converter alone) and -40 dBc switching. On the schematic every row holds on
SKY130 with at least 3.0 dB of gain (conv264 at ss_hot), 1.0 dB of flatness and 3.4 dB of HD3
(conv264) to spare.

The rows supply_current and hd3 are judged at nominal supply at every corner. The same deck run
at ss_hot and ff_cold with vdd at 1.8 V and 1.2 V (the command above with `--vdd 1.8` or
`--vdd 1.2`) read idd 12.41 and 12.32 mA and HD3 -41.6 and -36.7 dBc on SKY130, and idd 14.41 and
15.48 mA and HD3 -46.7 and -34.4 dBc on SG13G2.

Not met with margin on SG13G2, schematic level: gain at ss_hot has 0.94 dB to spare (conv264
least -2.06 dB), HD3 at 264 MHz at ff_cold 0.5 dB (-30.5 dBc, run at 1.32 V; not run at the
row's 1.2 V), and the supply current at ff_cold and 1.2 V 0.52 mA (15.48 mA). Carrier and image read 51 to 68 dBc with no mismatch (SKY130: over 92 dBc); conv264 at
ss_hot reads 33.5 dBc of sideband rejection. The SG13G2 converter settles slowly from the first
operating point (2.14 pF at X, a 0.69 GHz loop), and the 1 ns guard does not cover it: the same tt
deck with a 6 ns guard (`--guard 6e-9`) read carrier and image at 101 dBc, the gains within 0.01 dB and HD3 -38.9 dBc. So SG13G2's
benches need a longer guard, at about half again of T, or a converter that settles faster; this is
not resolved here.

### Crossings

The same conv deck on the unit-level netlists, once outside CI, at the crossings the ranges allow:
the command above with `--corner ss_hot --temp -40`, `--corner ff_cold --temp 85 --vdd V_min`,
`--corner ss_hot --passives low` (SG13G2 `bcs`) and `--corner ff_cold --passives high` (`wcs`):

| kit | process, temperature, supply, passives | gain_ch1..3 (dB) | flatness (dB) | hd3 (dBc) | idd (mA) |
|---|---|---|---|---|---|
| SKY130 | ss, -40 C, 1.62 V | 1.70, 1.43, 0.91 | 0.79 | -40.2 | 11.38 |
| SKY130 | ff, 85 C, 1.62 V | 3.71, 4.13, 4.18 | 0.47 | -33.4 | 12.00 |
| SKY130 | ss, 85 C, 1.62 V, R and C low | 4.15, 4.60, 4.67 | 0.52 | -35.1 | 11.84 |
| SKY130 | ff, -40 C, 1.98 V, R and C high | 1.98, 1.70, 1.18 | 0.79 | -44.0 | 12.73 |
| SG13G2 | ss, -40 C, 1.08 V | 3.10, 3.34, 3.16 | 0.24 | -37.2 | 13.03 |
| SG13G2 | ff, 85 C, 1.08 V | -1.29, -1.16, -1.30 | 0.14 | -27.8 | 14.56 |
| SG13G2 | ss, 85 C, 1.08 V, R and C best case | 1.59, 1.83, 1.75 | 0.24 | -40.1 | 13.54 |
| SG13G2 | ff, -40 C, 1.32 V, R and C worst case | 3.21, 3.29, 3.00 | 0.29 | -39.3 | 16.48 |

Every gain and flatness row holds at the crossings. HD3 and the supply current are judged at
nominal supply only; at 1.08 V and 85 C on ff, SG13G2's HD3 reads -27.8 dBc, which no row
judges but which the datasheet should state.

### Static-LO probe

The conv deck with the LO sources held at dc (one switch of each pair on) and the baseband running,
run once on SKY130 at tt and not kept: on a first sizing with the input devices' body on VSS, node
A's difference read 0.82 of the input, with HD3 of -56 dBc at A and -50 dBc at the output; on this
sizing, with the body on the source, 0.97 of the input, -51 dBc at A and -47 dBc at the output.

## Fingers

Magic's rc extraction, as signoff runs it, joins each finger's source at one point, so a long
finger extracts with less gm; but every finger is one extracted device, and N sets the time of
every bench (section "Cost of one conv run"). The sizing therefore takes each group's finger from
a measurement: the finger sweep of the pair at M1/M2's unit and of the mirror at M3/M4's unit
(doc/pair.md and doc/mirror.md, section "Finger width"), committed as designs/upmixer/K/fingers.csv.
`sibrf.sizing.fingers` reads it and gives each group the longest finger whose error stays within
what the rows allow, and `sibrf.sizing.upmixer` lays the devices out with it (nf fingers of W/nf,
on the 10 nm finger step, which lies on both kits' 5 nm grid). The hand figures file
designs/upmixer/K/hand.md prints the table, the allowance and the finger of each group.

What the rows allow, by hand:

- M1 and M2 (group input; also SG13G2's follower): the converter's loop gain is gm3 Z_X gm1 (R/2 ||
  1/gm1), so a gm1 scaled by g moves it by g (1 + a) / (1 + g a), a = gm1 R/2 (1.667 on SKY130,
  2.400 on SG13G2). Taking HD3 to rise as the loop gain falls, the gm loss may raise HD3 by half of
  the least measured hd3_264 margin: 5.06 dB on SKY130's expected extracted view (doc/upmixer-sky130.md,
  "Margin for extraction") and 0.5 dB on SG13G2's unit-level netlist (section "Gain against a
  transistor-level run"). That allows 47.4% and 9.0% of gm.
- The mirrors and current sources (group mirror; M3, M4, M7, M8, the source and bias PMOS, the bias
  NMOS, SG13G2's sink): a systematic ratio error moves the tails of both paths alike, so it moves
  gain and supply current, not flatness or the carrier. It may move the gain by half of the least
  measured gain margin: 1.13 dB on SKY130's expected view (gain_264 at ss_hot) and 0.94 dB on SG13G2's
  unit-level run (conv264 at ss_hot). That allows 6.7 and 5.6 points of ratio.
- The switches keep the kit's RF finger (10 um at most); they were not swept.

Past the longest swept finger within its allowance the error is taken to grow as the square of
the finger (a finger's source resistance and its gm both grow with it; the SKY130 pair's measured
points grow more slowly, so the square errs high), a swept finger beyond the allowance is never
passed, and the kit's limit caps the result (40 um on SKY130, 10 um on SG13G2). The PMOS groups have
no sweep of their own; the NMOS mirror stands in for them (doc/mirror.md says what it does not
cover: on SKY130 a pdiff contact is 585 ohm against 185).

| kit | group | swept fingers (um): error | allowed | longest finger by the DC sweep |
|---|---|---|---|---|
| SKY130 | input | 31.25: -24.7%, 15.625: -13.3%, 6.25: -2.8%, 3.125: -4.2% of gm | 47.4% | 40 um |
| SKY130 | mirror | 19.82: -0.20, 9.91: +0.06, 4.955: -0.15 points | 6.7 | 40 um |
| SG13G2 | input | 9.72: -3.1% ... 3.24: -4.3% of gm | 9.0% | 10 um |
| SG13G2 | mirror | 8.92: +1.28, 4.46: +0.41 points | 5.6 | 10 um |

By the DC sweep alone every finger of the sizing would stand on both kits, M1 and M2 on SKY130 at
one finger of 31.25 um, whose extracted gm is 25% low. The gate study below shortens two SKY130
groups.

The source side's hand allowance was checked against a second simulation on SKY130: the expected extracted view
with 99.6 ohm in the source of each M1/M2 unit (the 24.9 ohm per device that the extracted pair at
one finger holds, doc/pair.md), `python doc/probes/finger_rs.py build/sizing/sky130/upmixer_core_x.spice
99.6 OUT`, against the view without it, `python -m sibrf.sizing.conv --kit sky130 --core VIEW
--bench conv264 --corner ff_cold --vdd 1.8` and `--bench conv --corner ss_hot` (one run each,
after commit c310da1):

| figure | expected view | with the long finger's source resistance | change |
|---|---|---|---|
| hd3_264, ff_cold, 1.8 V (dBc) | -35.06 | -35.29 | -0.23 |
| gain_264 least, ff_cold (dB) | 3.728 | 3.725 | -0.003 |
| flatness_264, ff_cold (dB) | 0.308 | 0.309 | +0.002 |
| gain_ch3, ss_hot (dB) | -1.277 | -1.119 | +0.158 |
| flatness, ss_hot (dB) | 1.025 | 1.032 | +0.006 |
| hd3, ss_hot (dBc) | -42.77 | -42.06 | +0.71 |

The hand allowance expected HD3 to rise by about 1.0 dB at this gm loss. The run reads hd3_264
0.23 dB lower and hd3 at ss_hot 0.71 dB higher. The source resistance also degenerates M1 itself,
which the loop-gain argument leaves out, so the hand rule does not give HD3's sense; it bounds the
rise from above in both runs here. Both say that the long finger costs no row. The extracted core
confirms it against a run at the shortest finger (plan section 5.4; review Y3).

### The gates

The DC sweep cannot see a finger's gate resistance, which grows with the finger. Magic's rc
extraction lumps it: the extracted sweep cells give each SKY130 finger's gate 1158 ohm at 19.82 um
and 1705 ohm at 31.25 um (L = 0.5 um), about 28 ohm a square of gate (27.3 and 29.2), where the
poly sheet is 48.2 ohm/sq; an SG13G2 finger gets 11 to 21 ohm (solved from the REF and G1 nets of
the sweep's extracted netlists, a scratch script not kept). So the study runs on SKY130 alone.

`python doc/probes/gate_r.py OUT RUN` sizes the block with each group at each candidate finger,
writes the expected view, puts that group's gates alone behind 28 ohm a square (doc/probes/finger_rs.py),
and runs conv and conv264 at each row's worst corner: hd3_264 at ff_cold and 1.8 V, gain_264 and
flatness_264 at ss_hot (conv264), gain_ch3 and flatness at ss_hot (conv). Each row's move against
the view without gate resistors at the DC sweep's fingers goes into designs/upmixer/sky130/gate_r.csv
(run at commit d52974e). `sibrf.sizing.fingers.choose_gate` adds up the moves that worsen each row
over the groups and takes the combination with the fewest fingers whose sum stays within half of
each row's margin on the expected view (hd3_264 5.06, gain_264 1.13, gain_ch3 1.73, flatness 0.98,
flatness_264 0.88 dB, doc/upmixer-sky130.md "Margin for extraction" before this change):

| group | nf x finger | fingers | hd3_264 | gain_264 | gain_ch3 | flatness | flatness_264 | chosen |
|---|---|---|---|---|---|---|---|---|
| input (M1, M2) | 1 x 31.25 um | 16 | +1.618 | +0.284 | +0.046 | -0.003 | -0.003 | |
| input | 2 x 15.625 um | 32 | +0.443 | +0.083 | +0.021 | -0.008 | -0.008 | yes |
| input | 5 x 6.25 um | 80 | +0.103 | +0.044 | +0.038 | -0.001 | -0.001 | |
| switch (M11..M18) | 3 x 9.675 um | 48 | +1.119 | -0.759 | -0.752 | +0.100 | +0.075 | |
| switch | 6 x 4.84 um | 96 | +1.222 | -0.061 | -0.063 | +0.019 | +0.014 | yes |
| mirror (M3, M4, M7, M8) | 1 x 19.82 um | 48 | -0.207 | +0.100 | +0.034 | +0.025 | +0.026 | yes |
| mirror | 2 x 9.91 um | 96 | -0.232 | +0.043 | +0.029 | +0.001 | +0.002 | |

The switches' gates cost 0.76 dB of gain at three fingers, more than half of gain_264's margin, so
they go to six fingers of 4.84 um. Six fingers cost HD3 by their own drain and source perimeter
(the same view without gate resistors reads hd3_264 -34.49 dBc, 0.57 dB over the base), which is
why their hd3_264 move does not fall with the resistance. The input devices' gates, in series with
the baseband drive, cost 1.6 dB of hd3_264 at one finger; with the switches' 1.2 dB that passes
half the margin, so M1 and M2 go to two fingers of 15.625 um. The gates of the mirror at node X cost
nothing. The source PMOS, the bias devices and their gates sit on dc bias nodes and were not
studied. sizes.spice now carries switch_nf 6 (4.84 um) and input_nf 2 (15.625 um); N goes from 190
to 254.

The sum rule was checked against one run with every gate of the chosen view behind 28 ohm a
square at once (`python doc/probes/finger_rs.py build/sizing/sky130/upmixer_core_x.spice OUT
--gate 28`, then the conv commands above, at commit d52974e):

| figure | chosen view | with every gate's resistance | move against the base view | sum of the groups' moves |
|---|---|---|---|---|
| hd3_264, ff_cold, 1.8 V (dBc) | -34.48 | -33.76 | +1.30 | +1.46 |
| gain_264 least, ss_hot (dB) | -1.770 | -1.778 | +0.10 | +0.12 |
| gain_ch3, ss_hot (dB) | -1.170 | -1.294 | -0.02 | -0.01 |
| flatness, ss_hot (dB) | 1.015 | 1.078 | +0.05 | +0.04 |
| flatness_264, ss_hot (dB) | 1.108 | 1.168 | +0.05 | +0.03 |

The base view (the DC sweep's fingers, no gate resistors) reads -35.06 dBc, -1.878, -1.276, 1.025 and 1.118 dB. The moves add up within 0.16 dB. At the committed fingers before this study the same run read
hd3_264 -32.37 dBc, gain_264 -2.27 dB and gain_ch3 -1.98 dB: the gates of the long fingers would
have spent 2.7 dB of hd3_264's 5.06 and 0.70 dB of gain. The poly gate of a real finger, fed at
one end, has about a third of the lumped figure; the study takes the extraction as signoff will
judge it.

## Cost of one conv run

N, the transistor instances after extraction (every finger and dummy), counted on the expanded view
of sibrf.sizing.expand (one dummy finger at each row end, as the unit array draws them since commit
c310da1), which `make sizing` writes to build/sizing/K/upmixer_core_x.spice; and T, one three-tone
conv run of that view at tt with one thread, CI running beside it (doc/timing.md, "Fingers under
load", commit 3aef545).

| | SKY130 | SG13G2 |
|---|---|---|
| fingers, before the gate study | 156 | 719 |
| N, whole dummy units (before c310da1) | 212 | 1105 |
| N, one dummy finger at each row end | 190 | 773 |
| N, the gate study's fingers (SKY130: 220 fingers) | 254 | 773 |
| T at 4 ps, N = 212 / 1105 | 18.1 s | 145.1 s |
| T at 4 ps, N = 190 / 773 | 16.6 s | 97.3 s |
| T at 4 ps, N = 254 / 773 (commit e8722b0) | 21.1 s | 104.3 s |
| T at 10 ps, N = 773 | | 45.0 s, 46.9 s at e8722b0 |

SKY130 fits the plan's T <= 45 s as long as CI keeps one process per core. SG13G2 does not: at 4 ps
by a factor of about 2, and at 10 ps (within 0.06 dB of a 0.5 ps run in gain, doc/timing.md) it
sits at the budget before the longer guard that its converter needs. At 1.08 V its converter needs
weak-inversion devices, which at the kit's 10 um finger limit (its PCells and schematic checks;
doc/pair.md) give about 800 instances; the sweep shows that a shorter finger gains nothing there
and a longer one cannot be drawn. Halving the
converter's current (k = 4) brings N to about 470 but the carrier_suppression share to 0.82 to 0.90.
Magic extracts every SG13G2 gate as an instance of its own (the extracted pair holds 32 instances of
9.72 um per device, doc/pair.md). The SG13G2 fit issue sets SG13G2's final sizes.
