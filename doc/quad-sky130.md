# quad_sky130: switch on-resistance and its mismatch

The SKY130 test instance of the cross-quad switching quartet (architecture, section 4.2). Cell
`quad_sky130`, ports `LOP LON S1 S2 OUTP OUTN VSS`; schematic tests/cases/quad_sky130/quad_sky130.spice
(hand-written SPICE, apart from the layout code; tests/test_quad_schematic.py holds it to params.toml).

| switch | drain | gate | source | body |
|---|---|---|---|---|
| M11 | OUTP | LOP | S1 | VSS |
| M12 | OUTN | LON | S1 | VSS |
| M13 | OUTP | LON | S2 | VSS |
| M14 | OUTN | LOP | S2 | VSS |

Each switch: sky130_fd_pr__nfet_01v8, L = 0.15 um, 2 units (one per row), each nf = 4 fingers of
1.0 um: 8 fingers, W = 8 um. Four dummies, each one finger of 1.0 um at a row end, wholly on VSS (whole units of nf = 4 before commit c310da1).

## Layout

![quad_sky130](quad_sky130.png)

(Picture made by `make views`: `python -m sibrf.view build/gds/quad_sky130.gds doc/quad_sky130.png`.)

Pattern `xABCDx/xDCBAx` (A..D = M11..M14, x = dummy), the upper row the mirror image of the lower:
every switch has one unit in each row and all four share one centroid (tests/test_quad.py measures
it on the drawn diffusion, also with one switch at half width). Gate strips climb on met1 to the
LOP and LON buses (met2) between the rows; source and drain columns drop to four met2 buses per row
(OUTP, OUTN, S1, S2), joined between the rows by met3 straps at both sides; a closed p+ ring (VSS)
with met1 surrounds the cell; the dummies' gate, source and drain are one met1 block on the ring.
Area 275.06 um^2 (`signoff run signoff/primitives-sky130.toml -j 2` at commit c310da1, figure quad_sky130.area_um2; 313.04 um^2 with whole-unit dummies).

A second instance, quad_sky130_min (tests/cases/quad_sky130_min: one finger of 420 nm, L 150 nm per
unit, the smallest the kit draws), is judged in drc, lvs and pex in the same run (181.94 um^2). A
sweep of six other sizes (doc/probes/sweep.py: nf 1 to 6, L 150 to 500 nm, finger widths 420
to 2000 nm, M12 at half width in three of them; `signoff run OUT/sweep.toml --only drc,lvs,pex`,
matching each against the generator's own netlist) found that with one or two fingers the gate stubs
left their strip; the generator now centres them there, and all six passed drc, lvs and pex. A
pattern whose centred stubs would cross (a lower-row stub climbing past the bus that the upper row's
stub reaches) was refused at first; since the pair needed one, such stubs go beside the strip with a
met1 bridge (sibrf/primitives/array.py, design review Q4). The quad's own pattern never needs it, and
the six sizes, rerun with `python doc/probes/sweep.py OUT sky130 quad` at commit 9c5db17, passed
drc, lvs and pex again.

## Conditions (bench `ron`, benches/sky130/quad_ron.sp)

The bench drives the switches as the up-mixer does. Its LO is a differential sine of 0.4 V peak per
side whose high level is vdd (common mode vdd - 0.4 V, as a resistor-loaded LO buffer returning to
VDD gives). The common-source nodes of the quads sit 1.3 V below vdd, the LO common mode less the
Vgs of about 0.9 V that a switch needs at the LO crossing.

| node | level | at 1.62 / 1.8 / 1.98 V |
|---|---|---|
| on-gate (LO high) | vdd | 1.62 / 1.8 / 1.98 V |
| off-gate (LO low) | vdd - 0.8 V | 0.82 / 1.0 / 1.18 V |
| S1, S2 (and Vsb, body at 0 V) | vdd - 1.3 V | 0.32 / 0.5 / 0.68 V |
| OUTP, OUTN | S + 50 mV (deep triode) | 0.37 / 0.55 / 0.73 V |

Vgs on is 1.3 V and Vgs off 0.5 V at every supply. Only Vsb moves with the supply, so Ron rises with
vdd. The two numbers that set these levels (LO high 0 V below vdd, S 1.3 V below vdd) are named once
in sibrf/sizing/switch.py and once in the deck's `.param` lines, and tests/test_switch_hand.py holds
them equal.

One run gives two operating points, with the gate sources swapped by `alter`. LOP high gives ron_m11
(OUTP source) and ron_m14 (OUTN source); LON high gives ron_m12 (OUTN) and ron_m13 (OUTP). The off
switch on the same drain adds its leakage to the measured current, at most 6.4e-4 of the on current
(ff at 85 C and 1.62 V, from the table below). ron_mis1_pct = 100 (ron_m11 - ron_m12) / mean and
ron_mis2_pct = 100 (ron_m14 - ron_m13) / mean.

The deck runs standalone with ngspice from a folder that holds the kit's spinit as `.spiceinit`. Its
`.lib $PDK_ROOT/...` is expanded by ngspice 45 from the environment, and its `.include` of the
schematic is relative to the deck. Under signoff both lines are dropped for its own models and
cells, and its `.param vdd` of the corner, written again after the deck's, holds (seen in
build/signoff/primitives-sky130/spec/ron/*/run.sp).

## Hand calculation

`python -m sibrf.sizing.switch --kit sky130 --table` sweeps Vgs from 0 to 1.8 V in ngspice (Vds =
50 mV, source at vdd - 1.3 V, body 0 V) and writes designs/quad/sky130/nfet01v8_triode.csv, the drain
current per finger of two devices. It covers the three corners of signoff/primitives-sky130.limits.toml
and 16 crossings, each corner's process at -40 and 85 C and at 1.62, 1.8 and 1.98 V (named like
ss_cold_lv; ss_hot_lv and ff_cold_hv are the corners ss_hot and ff_cold themselves).

- `w1_nf1`: one finger of 1 um, one instance. Magic extracts the drawn switch this way (48 instances
  of w = 1, l = 0.15 in build/signoff/primitives-sky130/netlists/quad_sky130.spice).
- `w4_nf4`: the unit as the schematic writes it, one instance W = 4, nf = 4.

The two agree at tt but not at ss and ff, because the kit's model scales the corner shift of Vt,
and the mismatch, by the total width w of each instance (the delvto line of its
sky130_fd_pr__nfet_01v8 subcircuit). The rows are judged on the extracted netlist, so each limit
takes the worse of the two.

Ron = Vds / Id per finger (Vgs on) / 8 fingers. Square-law cross-check: G = Id/Vds = k' (W/L)(Vgs - Vt)
through the table at Vgs on -+ 0.15 V (Vt so fitted holds Vds/2). From
`python -m sibrf.sizing.switch --kit sky130` (the same for all four switches):

| corner | view | Id/finger | ron_hand | k' | Vt | ron square law | gm/Id |
|---|---|---|---|---|---|---|---|
| tt | extracted (w1_nf1) | 32.007 uA | 195.3 ohm | 183.2 uA/V^2 | 0.787 V | 199.6 ohm (+2.2%) | 1.91 /V |
| tt | schematic (w4_nf4) | 32.007 uA | 195.3 ohm | 183.2 uA/V^2 | 0.787 V | 199.6 ohm (+2.2%) | 1.91 /V |
| ss_hot | extracted | 24.368 uA | 256.5 ohm | 130.2 uA/V^2 | 0.749 V | 261.2 ohm (+1.8%) | 1.78 /V |
| ss_hot | schematic | 24.971 uA | 250.3 ohm | 129.7 uA/V^2 | 0.733 V | 254.8 ohm (+1.8%) | 1.73 /V |
| ff_cold | extracted | 45.369 uA | 137.8 ohm | 267.5 uA/V^2 | 0.805 V | 141.6 ohm (+2.8%) | 1.96 /V |
| ff_cold | schematic | 44.227 uA | 141.3 ohm | 270.2 uA/V^2 | 0.823 V | 145.4 ohm (+2.9%) | 2.03 /V |

With 0.5 V or more of overdrive at every corner the square law holds within 3%. At the crossings
(ron_hand in ohm, extracted view, from the same command):

| process | -40 C, 1.62 V | -40 C, 1.8 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.8 V | 85 C, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 153.2 | 161.1 | 168.8 | 213.8 | 223.4 | 232.5 |
| ss | 185.0 | 196.8 | 208.4 | 256.5 | 270.1 | 283.2 |
| ff | 127.6 | 132.8 | 137.8 | 178.7 | 185.2 | 191.2 |

The worst is ss at 85 C and 1.98 V, 283.2 ohm. Contacts and wiring add about 35 ohm by hand, from the
drawn cut counts and the extraction values of the kit's Magic technology file (its `contact` and
`resist` lines). A switch has 2 units of 4 fingers, so 4 drain and 6 source columns of 3 diff licons
each, and at 185 ohm per ndiff licon that is 185/12 + 185/18 = 25.7 ohm. One mcon (9.3 ohm) and one
via (4.5 ohm) per column row add 3.2 ohm, each pin reaches its two buses through two via2 of 3.41 ohm
in parallel (3.4 ohm for the two pins), and the met2 buses (125 mohm/sq, 500 nm wide) add about 3 ohm.

## Mismatch expectation (Pelgrom)

The kit's model draws, for each instance, a Vt shift of sigma 3.356 mV um / sqrt(W L) (the matching
constant sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3, under "Matching constants" in the kit's
continuous model globals), times its geometry factor (0.008*8/l + 0.992)(0.035*7/w + 0.965)
(0.001*56/(w l) + 0.999), with w the instance's total width. Per instance that is 6.89 mV (W = 4,
L = 0.15) or 20.41 mV (W = 1, L = 0.15). A switch of n instances averages them to sigma(Vt) / sqrt(n),
a pair difference adds sqrt(2), and dRon/Ron = -(gm/Id) dVt.

| view | instances per switch | sigma(dVt) of a pair | sigma of ron_mis at tt |
|---|---|---|---|
| schematic | 2 x (W = 4, nf = 4) | 6.89 mV | 1.31% |
| extracted | 8 x (W = 1) | 10.20 mV | 1.95% |

Over the crossings the extracted hand figure ranges from 1.54% (ff, 85 C, 1.62 V) to 2.66% (ss,
-40 C, 1.98 V). A scratch run under the earlier bench conditions (400 switches of 8 W = 1 instances
at tt_mm) found the model's Ron moving about 8% more than gm/Id predicts, and sigma(Vt) of 1000
instances at 20.7 mV (W = 1) and 6.81 mV (W = 4, nf = 4), as the constant gives. It was not repeated
under the present conditions.

## Rows (signoff/primitives-sky130.toml) and their limits

| row | figure | limit | hand figure | margin |
|---|---|---|---|---|
| ron_m11..ron_m14 | ron.ron_m1x, every corner | at most 1500 ohm | 291.5 ohm (ss_hot, 256.5 channel + 35 wiring) | x5.1 |
| ron_m11_cross..ron_m14_cross | ron.ron_m1x at -40 and 85 C, 1.62 and 1.98 V, each corner | at most 350 ohm | 318 ohm (ss, 85 C, 1.98 V, 283.2 channel + 35 wiring) | +10% |
| ron_m11_typ..ron_m14_typ | ron.ron_m1x, tt only | at most 420 ohm | 230 ohm (195.3 channel + 35 wiring) | +83% |
| ron_offset1, ron_offset2 | ron_mis1_pct, ron_mis2_pct, no mismatch, every corner | -1% to +1% | at most 0.65% (about 1.5 ohm of met2 bus length between the switches of a pair, of 230 ohm) | x1.5 |
| ron_mis1, ron_mis2 | ron_mis1_pct, ron_mis2_pct, sigma of 20 samples at tt | at most 6.4% | 1.95% (extracted view) | x3.3 |

The limits of the every-corner, typical and mismatch rows were set under the earlier bench
conditions (gate at vdd - 0.2 V over a source at 0.5 V) and stay as they were, because a limit is
never eased and the conditions may still move with the up-mixer's sizing. The cross rows are new and
take the same 10% over the hand figure as the every-corner rows once did.

The typical rows exist because the all-corner row cannot see a switch at half width at tt. The
planted fault quad_switch_w (tests/faults/quad_switch_w.patch, M12 at half finger width in the
parameters and the schematic) must fail ron_m12_typ. By hand a finger of 0.5 um carries 13.6 uA at
tt against 32.0 uA for 1 um, so the channel of M12 alone reads 459 ohm. The offset rows see a
systematic difference between the switches of a pair, which a sigma about the mean cannot.

## Figures from the runs

Extracted layout, `signoff run signoff/primitives-sky130.toml -j 2` (SIGNOFF PASS, 16 s; drc, lvs,
pex, spec 17 of 17, faults 1 of 1):

| corner | ron_m11 | ron_m12 | ron_m13 | ron_m14 | ron_mis1_pct | ron_mis2_pct |
|---|---|---|---|---|---|---|
| tt | 237.74 | 238.02 | 238.01 | 238.18 | -0.119 | 0.068 |
| ss_hot | 299.10 | 299.38 | 299.38 | 299.54 | -0.095 | 0.054 |
| ff_cold | 179.93 | 180.22 | 180.21 | 180.37 | -0.157 | 0.090 |

The extracted figure lies about 42.5 ohm above the channel's hand figure at every corner, against
35 ohm of contacts and wiring by hand. The mismatch sigma over 20 samples at tt is 2.37% (pair 1) and
2.19% (pair 2), against 1.95% by hand. The fault run read ron_m12 = 559.5 ohm at tt with M12 at half
width and was caught by ron_m12_typ.

The cross rows, from the same run (ron_m11, ohm; the other switches lie within 0.5 ohm of it):

| process (corner) | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V |
|---|---|---|---|---|
| tt (tt) | 195.41 | 211.01 | 256.35 | 275.07 |
| ss (ss_hot) | 227.34 | 250.73 | 299.10 | 325.90 |
| ff (ff_cold) | 169.83 | 179.93 | 221.12 | 233.71 |

The worst is 326.34 ohm (ron_m14, ss, 85 C, 1.98 V) against 350 ohm.

Schematic, `signoff sim signoff/primitives-sky130.toml ron --schematic -j 2`: 195.27 ohm at tt,
250.24 ohm at ss_hot and 141.32 ohm at ff_cold for all four switches, as the w4_nf4 hand figures,
offsets below 0.0003%, and a mismatch sigma at tt of 1.75% and 1.77% (hand 1.31%). Mismatch of the
extracted view at the other corners, `signoff sim signoff/primitives-sky130.toml ron --corner
ss_hot,ff_cold --samples 20 -j 2` (not judged there): 2.40% and 2.23% at ss_hot, 2.18% and 2.00% at
ff_cold.

Passives against transistors cannot be reached by `at`, so we ran them once outside CI with a
scratch copy of the configuration that adds two corners, ss transistors with res and cap low (85 C,
1.62 V) and ff transistors with res and cap high (-40 C, 1.98 V): `signoff sim <scratch>.toml ron
--samples 0 -j 2`. Every figure, with the cross rows' temperatures and supplies, equalled the
figure of ss_hot and ff_cold to the last printed digit. The extracted wiring is plain resistors,
which the kit's res corner does not scale, and the bench is DC, so the cap corner does not enter.

## The crossings case

The crossings were first run under the earlier bench conditions, with the on-gate at vdd - 0.2 V
over a source fixed at 0.5 V. On the extracted quad at ss, -40 C and 1.62 V, Ron read 3413 ohm
against the 1500 ohm row, because the switch then had only 0.92 V of Vgs with Vsb 0.5 V and sat
near its cold threshold. Typical silicon at -40 C and 1.62 V failed as well (1590 ohm). The figures
in the table below come from a scratch configuration with the earlier deck in our run folder,
`signoff sim <scratch>.toml ron --samples 0` with `--corner ss_hot,ff_cold --at temp=-40,85`, then
`--corner ss_hot --at vdd=1.62,1.8`, then `--corner tt --at temp=-40,85 --at vdd=1.62`.

The cause was the bench, not the switch. A fixed source and a gate 0.2 V below vdd do not follow how
the mixer drives its switches. The mend puts the LO high level at vdd and the source 1.3 V below vdd,
as the up-mixer's sizing (in progress) sets its LO buffer and quad bias, so Vgs on is 1.3 V at every
supply and the cold, low-supply crossings become the best case instead of the worst. With it the same
crossings read, extracted (ron_m11, `signoff run` above, and `signoff sim
signoff/primitives-sky130.toml ron --samples 0 --at temp=-40,85 --at vdd=1.8 -j 2` for 1.8 V):

| crossing | earlier conditions | present conditions |
|---|---|---|
| ss, -40 C, 1.62 V | 3412.8 ohm | 227.34 ohm |
| ss, -40 C, 1.8 V | 461.14 ohm | 239.09 ohm |
| ff, 85 C, 1.62 V | 700.41 ohm | 221.12 ohm |
| tt, -40 C, 1.62 V | 1589.9 ohm | 195.41 ohm |
| tt, 85 C, 1.62 V | 971.58 ohm | 256.35 ohm |
| ss_hot (85 C, 1.62 V) | 1406.4 ohm | 299.10 ohm |

## Open points

- The kit's res corner does not move the extracted wiring (plain resistors of fixed value), so the
  42.5 ohm of contacts and wiring is the same at every corner. No row covers a wiring resistance
  above the typical extraction.
- The every-corner, typical and mismatch rows keep limits set under the earlier conditions, with
  margins of x5.1, +83% and x3.3 over the present hand figures.
