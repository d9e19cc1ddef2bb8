# The up-mixer on SKY130 at schematic level

The up-mixer is drawn in xschem as five cells under designs/upmixer/sky130. Every W, L and nf of
a device is bound to designs/upmixer/sky130/sizes.spice, which the sizing generator writes
(doc/upmixer-sizing.md). The benches are xschem testbenches whose netlists are the decks that
signoff and CACE run. All rows of the locked specification and the three 264 MHz rows are met on
the schematic at every corner. The layout does not exist yet, so every up-mixer row stays on the
pending list.

## Cells

| cell | devices | ports |
|---|---|---|
| vi_converter | MP1, MP2 (source PMOS), M1, M2 (input, body on node A), M3, M4 (feedback), M7, M8 (output mirror), RDEG (res_high_po 2p85 between AP and AN) | BBP BBN S1 S2 VBP VDD VSS |
| quad | M11..M14, two units each (M11_0, M11_1, ...), nfet_01v8 at L 0.15 um | LOP LON S1 S2 OUTP OUTN VSS |
| load | R_L arrays RFP-LP and RFN-LN (res_high_po 5p73), tuning MIMs CTP, CTN to VSS | RFP RFN LP LN VSS |
| upmixer_core | MNB, MNP, MPB (bias), xvi_i, xvi_q, xquad_i, xquad_q, xload | BBIP BBIN BBQP BBQN LOIP LOIN LOQP LOQN RFP RFN LP LN IBIAS VDD VSS |
| upmixer | xcore and the two spirals as res_generic_m5 (W 4 um, L 1216 um from spiral.toml), LP and LN to VDD | BBIP BBIN BBQP BBQN LOIP LOIN LOQP LOQN RFP RFN IBIAS VDD VSS |

The Q path's quad is the same cell as xquad_q; the plan's M15..M18 are its M11..M14.

Sizes enter as `tcleval()` attributes that call designs/upmixer/sizes.tcl, which reads every
`.param` of sizes.spice and the spiral's record. A missing or garbled size stops the netlist.
Unit counts are xschem vector instances (M7[7:0]) and cannot be parameters, so
tests/test_schematic_sky130.py holds them equal to sizes.spice. The same test flattens the
schematic's netlist and compares it device by device with the sizing generator's flat netlist
(117 devices, no difference). `make schematics` writes build/schematic/sky130/upmixer_core.spice
and upmixer.spice with the kit's xschemrc and an empty HOME.

The kit's symbols add diffusion terms (ad, as, pd, ps, nrd, nrs). They cost 2.3 dB of hd3_264 at
ff_cold (below), so the sizing generator now writes the same terms into its own netlist, and
`python -m sibrf.sizing.conv` on build/sizing/sky130/upmixer_core.spice reads the schematic's
figures (hd3_264 -35.2591 dBc at ff_cold and 1.8 V in both).

## Benches

Each bench has one body, an xschem testbench under benches/sky130 (conv.sch, ac.sch), netlisted by
`make benches` to build/benches/sky130/NAME_body.spice. The subcircuits that xschem writes under a
testbench are cut from the body, because signoff supplies the cell's netlist and CACE its
DUT_path. Two thin tops include each body:

| bench | signoff top | CACE template | body | baseband |
|---|---|---|---|---|
| conv | benches/sky130/conv.sp | conv_cace.spice | conv_body | fbb, bb_multiple = 1 |
| conv264 | benches/sky130/conv264.sp | conv264_cace.spice | conv_body | 3 fbb = 264 MHz, bb_multiple = 3 |
| ac | benches/sky130/ac.sp | ac_cace.spice | ac_body | dc at the common mode |

tests/test_bench_bodies.py holds each pair of tops to the same body and the same bb_multiple,
holds every body to one rated_load on RFP and one on RFN, and holds the conv body to alter-only
tone changes. Both benches place the spiral's lumped model (spiral_sky130) in each spiral's place,
the one stand-in the plan allows, and the rated load from sizes.spice on both sides. The runs of the
sections "Results on the schematic" to "Crossings" were made again at commit 5610dcb, with the
finger study's fingers and the spiral model whose R_dc includes the outer end's met4 lead (9.206
ohm). The section "Sizing iteration" keeps the runs of its own commits.

- **conv and conv264.** I baseband cos and Q sin (vbb_pp / 4 peak per side), I-path LO cos and
  Q-path LO -sin (vlo_pk per side around vdd - 0.4 V), so the wanted tone is flo + fbb. One run
  holds the three LO tones, each with 1 ns of guard and one baseband period at a 4 ps maximum
  step. The LO sources are changed by `alter`, with no reset and no alterparam. The record goes to
  conv.dat, and `python -m sibrf.bench.fft` prints the figures.
- **ac.** The LO is held at its peak on both paths (LOxP at lo_cm + vlo_pk, LOxN at lo_cm -
  vlo_pk), so one switch of each pair is on and no switch pair bridges RFP and RFN. Currents of
  0.5 A ac flow into RFP and out of RFN, so v(RFP) - v(RFN) reads |Z| per side. bw_ghz is the
  highest frequency where |Z| is within 3 dB of its value at 10 MHz. z_ch1_ohm is |Z| at flo1 + fbb.

With the LO at its zero crossing instead, all four switches of a quad conduct and bridge RFP and
RFN through two on-resistances. |Z| at 10 MHz then read 53.6 ohm against 62.7 ohm at the peak (tt,
on the sizing's netlist of the first choices, before the iteration below).

## Results on the schematic

Run: `signoff sim signoff/upmixer-sky130.toml conv conv264 ac --schematic -j 8` (12 corner runs
and 40 samples), at commit 5610dcb, with the fingers of the finger study (M1 and M2 in two fingers
of 15.625 um, the switches in six of 4.84 um; doc/upmixer-sizing.md, "Fingers"). hd3, hd3_264 and supply_current are judged at 1.8 V at
every corner, the mismatch rows at tt and 1.62 V. The other rows take each corner's supply.

| row | limit | tt | ss_hot | ff_cold | margin |
|---|---|---|---|---|---|
| gain_ch1 (dB) | >= -3 | 2.66 | 0.60 | 4.77 | 3.60 |
| gain_ch2 (dB) | >= -3 | 2.65 | 0.29 | 5.15 | 3.29 |
| gain_ch3 (dB) | >= -3 | 2.36 | -0.20 | 5.16 | 2.80 |
| flatness (dB) | <= 2 | 0.30 | 0.80 | 0.39 | 1.20 |
| hd3 at 1.8 V (dBc) | <= -30 | -40.38 | -43.21 | -35.95 | 5.95 |
| supply_current at 1.8 V (mA) | <= 16 | 13.72 | 13.78 | 13.68 | 2.22 |
| gain_264, least (dB) | >= -3 | 1.98 | -0.69 | 4.80 | 2.31 |
| flatness_264 (dB) | <= 2 | 0.50 | 0.93 | 0.26 | 1.07 |
| hd3_264 at 1.8 V (dBc) | <= -30 | -38.81 | -41.88 | -34.96 | 4.96 |
| bandwidth (GHz), stretch | >= 6 | 7.62 | 6.20 | 9.17 | 0.20 |

| mismatch row, tt, 1.62 V, 40 samples | limit | figure | per sample |
|---|---|---|---|
| carrier_suppression (share) | >= 0.95 | 1.00 | cs_dbc 33.2 to 53.3 dBc, sigma 4.66 dB |
| sideband_rejection (share) | >= 0.95 | 1.00 | sbr_dbc 39.7 to 63.6 dBc, sigma 5.65 dB |
| carrier_suppression_3sigma (dBc), stretch | >= 30 | 25.5, missed | mean less 3 sigma |
| sideband_rejection_3sigma (dBc), stretch | >= 30 | 34.5 | mean less 3 sigma |

Before the finger study (M1 and M2 in one finger of 31.25 um, the switches in three of 9.68 um)
the same run read gains 0.15 to 0.30 dB lower, hd3_264 -35.26 dBc at ff_cold and the bandwidth
6.04 GHz at ss_hot. The six-finger switches add drain perimeter, which costs 0.3 dB of hd3_264 and
gives a little gain back at the higher channels (a different split of the node's capacitance
between the junctions and the tuning MIM). The carrier figures barely move, because the kit's
mismatch draws on an instance's W, which the split into fingers keeps.

The least carrier suppression of the 40 samples is 33.2 dBc, 3.2 dB over the 30 dBc that a sample
must reach. The 3-sigma stretch row is missed because cs_dbc in dB is skewed toward high values
(a log of a near-Rayleigh offset), so the mean less three sigma lies below every sample. The hand
figure was 28.6 dBc (hand.md).

In the same run each sample's gains vary by sigma 0.044 dB, HD3 by 0.22 dB and the supply current
by 0.13 mA.

The rows judge mismatch at tt only. Once, outside the rows, we drew the same 40 samples at the
two other corners and 1.62 V (`signoff sim signoff/upmixer-sky130.toml conv --schematic --corner
ss_hot,ff_cold -j 3`, at 5610dcb; the figures equal those before the finger study to the digits
shown):

| corner | cs share | least cs_dbc | cs sigma (dB) | sbr share | least sbr_dbc |
|---|---|---|---|---|---|
| ss_hot, 1.62 V | 1.00 | 32.9 | 4.67 | 1.00 | 40.0 |
| ff_cold, 1.62 V | 1.00 | 33.2 | 4.60 | 1.00 | 39.2 |

The hand figure (hand.md) puts the carrier share at ff_cold at 0.943, under the 0.95 of the row,
because its Rayleigh model takes the mirror's offset at 1.10 % of 2 i_pk there. The 40 samples
read every die at 32.9 dBc or more at every corner. At a yield of 0.943, forty passing samples
would come up with probability 0.943^40 = 0.095, so the hand model is likely pessimistic there. The
500-sample run (the pending item sibrf:mc500) will settle it.

### One die at every tone

`cd build/probe && ngspice -b ../../benches/sky130/conv_probe.sp`, with the kit's spinit copied to
build/probe/.spiceinit, runs the conv body in plain ngspice with the mismatch switch on and seed 7. It prints the delvto of xquad_i's M11_0 after each tone: 3.196575e-03 V at all three (rerun at
5610dcb with the six-finger switches: the same figure, since the instance's W is unchanged). The
alter of the LO sources keeps the die, which a reset in plain ngspice or CACE would not.

### Resampling against a fixed fine step

`python -m sibrf.sizing.conv --kit sky130 --core build/schematic/sky130/upmixer_core.spice --corner tt`
reproduces the signoff conv run at tt to every printed digit (gain_ch1 2.6594 dB at 5610dcb), since
it writes the same sources and alter sequence. With `--fixed-step 0.5e-12` in place of the 4 ps
maximum step (both at 5610dcb):

| figure | 4 ps, resampled | 0.5 ps fixed | difference |
|---|---|---|---|
| gain_ch1 (dB) | 2.6594 | 2.6640 | 0.005 |
| gain_ch2 (dB) | 2.6519 | 2.6587 | 0.007 |
| gain_ch3 (dB) | 2.3621 | 2.3724 | 0.010 |
| flatness (dB) | 0.2973 | 0.2915 | 0.006 |
| hd3 (dBc) | -40.38 | -40.33 | 0.05 |
| cs (dBc) | 96.18 | 96.09 | 0.08 |
| idd (mA) | 13.718 | 13.717 | 0.000 |

The fine run took 54.7 s against 11.3 s, four runs side by side.

### |Z| against the sizing note

The ac bench reads |Z| per side at flo1 + fbb as 80.55 ohm at tt (5610dcb; 79.39 ohm before the
finger study). The hand figure of the sizing (hand.md) is 79.7 ohm, 1.1 % lower.

## Sizing iteration

The first schematic run (`signoff sim ... conv conv264 ac --schematic`, modulation 0.5, L of M1
and M2 at 1 um) met every row, but hd3_264 at ff_cold and 1.8 V read -30.11 dBc, 0.11 dB inside the
limit. The sizing's own netlist, which then had no diffusion terms, read -32.40 dBc at the same
point (`python doc/probes/sky130_choices.py conv264 ff_cold --vdd 1.8 --plain modulation=0.5
l_input=1` at commit 8428775), so the kit symbols' diffusion terms cost 2.3 dB. At 264 MHz the converter's loop has less gain to linearise M1 with, and its
node X carries the drain junctions that those terms add.

We ran the choices with doc/probes/sky130_choices.py, which sizes the core with changed choices
and runs the conv deck on the generator's netlist (at the time with the kit symbols' diffusion
terms added by the probe, now by the generator; the figures are equal) (`python doc/probes/sky130_choices.py
conv264 ff_cold --vdd 1.8 modulation=0.5 l_input=1`, and so on). Each line changes the choices of
today's generator:

| choices | hd3_264, ff_cold, 1.8 V (dBc) | gain_264, ss_hot (dB) |
|---|---|---|
| modulation 0.5, l_input 1 (first) | -30.11 | -0.47 |
| modulation 0.5, l_input 0.5 | -33.46 | -1.09 |
| modulation 0.45, l_input 1 | -31.78 | -0.39 |
| modulation 0.45, l_input 0.5 (chosen) | -35.26 | -1.01 |
| modulation 0.4, l_input 0.5 | -37.35 | -0.66 |

A lower modulation (more tail current for the same signal current) and a shorter input device
(less capacitance at node X, so a faster loop) each buy HD3. We chose modulation 0.45 with L of
M1 and M2 at 0.5 um: 5.3 dB of hd3_264 margin at 13.72 mA, 2.3 mA under the 16 mA row. Modulation
0.4 reads 15.43 mA at tt and 1.8 V (`python doc/probes/sky130_choices.py conv tt --vdd 1.8
modulation=0.4`), 0.6 mA under the row. From the first choices, switches at gm/Id 16 instead of 12 gained 1.75 dB (-31.86 dBc,
`gm_id_switch=16`) and a source PMOS at L 0.5 um nothing (-30.06 dBc, `l_source=0.5`). The shorter input device doubles its offset by Pelgrom's law, and the 40-sample run
above still reads every sample at 33 dBc or more.

## Margin for extraction

The sizing's expanded view (build/sizing/sky130/upmixer_core_x.spice, from `python -m
sibrf.sizing.expand`) is the expected extracted core: one instance per finger, dummies, and wire R
and C on every net. The runs below are `python -m sibrf.sizing.conv --kit sky130 --core
build/sizing/sky130/upmixer_core_x.spice` at the corner named:

At the fingers of the finger study (commit 5610dcb, N = 254), and with every gate behind the
resistance that Magic extracts (28 ohm a square, `python doc/probes/finger_rs.py VIEW OUT --gate 28`;
doc/upmixer-sizing.md, "The gates"):

| figure | schematic | expected extracted | with the gates' resistance | cost | margin left |
|---|---|---|---|---|---|
| gain_ch3, ss_hot (dB) | -0.20 | -1.17 | -1.29 | 1.09 | 1.71 |
| flatness, ss_hot (dB) | 0.80 | 1.02 | 1.08 | 0.28 | 0.92 |
| gain_264, ss_hot (dB) | -0.69 | -1.77 | -1.78 | 1.09 | 1.22 |
| flatness_264, ss_hot (dB) | 0.93 | 1.11 | 1.17 | 0.24 | 0.83 |
| hd3_264, ff_cold, 1.8 V (dBc) | -34.96 | -34.48 | -33.76 | 1.20 | 3.76 |

Before the finger study (one finger of 31.25 um for M1 and M2, three of 9.68 um for the switches,
a whole dummy unit at each row end, N = 212) the expected view read gain_ch3 -1.27 dB, flatness
1.02 dB, gain_264 -1.87 dB, flatness_264 1.12 dB and hd3_264 -35.06 dBc, the margins that the
study shares out; with the gates' resistance it would have read gain_ch3 -1.98 dB, gain_264
-2.27 dB and hd3_264 -32.37 dBc. One dummy finger at each row end instead of a whole unit (N = 190,
commit c310da1) moved none of these by more than 0.01 dB.

The spirals are the lumped model in both views. Their own extracted wiring, the pads and the
routing to them are not in the expanded view. The ac bench's bandwidth at ss_hot, 6.20 GHz, is near
the stretch row's edge and is expected to fall under it after extraction (doc/design_review.rst,
W5).

## Crossings

Run once outside CI, conv on the schematic, at commit 5610dcb (the finger study's fingers):

| crossing | command | gain_ch3 (dB) | flatness (dB) | hd3 (dBc) | cs, sbr (dBc) | idd (mA) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, passives high | `signoff sim ... conv --schematic --corner ss_hot --at temp=-40 --at vdd=1.62 --samples 0` | 0.64 | 0.73 | -40.27 | 94.4, 94.1 | 12.63 |
| ff, 85 C, 1.62 V, passives low | `signoff sim ... conv --schematic --corner ff_cold --at temp=85 --at vdd=1.62 --samples 0` | 3.62 | 0.34 | -38.36 | 93.9, 93.6 | 13.32 |
| ff, -40 C, 1.98 V, passives high | `python -m sibrf.sizing.conv --kit sky130 --core build/schematic/sky130/upmixer_core.spice --corner ff_cold --passives high` | 0.65 | 0.89 | -41.88 | 95.2, 94.9 | 14.13 |
| ss, 85 C, 1.62 V, passives low | `python -m sibrf.sizing.conv ... --corner ss_hot --passives low` | 4.32 | 0.45 | -38.72 | 91.4, 91.1 | 13.14 |

Every crossing meets every row. The two passive crossings read about the figures that this table
gave, before the finger study, to the other passive crossing (4.00 dB and 0.56 dB of gain_ch3, idd
13.15 and 14.12 mA, and the same cs and sbr), so the earlier table most likely had the two rows'
figures exchanged; the earlier commit was not run again to confirm it. High passives (R and C
high) against fast transistors is the lowest gain, 0.65 dB on Channel 3, 3.65 dB over the row.

The ac bench at the two crossings of temperature and supply (`signoff sim ... ac --schematic
--corner ss_hot --at temp=-40 --at vdd=1.62`, and ff_cold at 85 C), at 5610dcb: bandwidth 6.45 and
8.87 GHz, |Z| at flo1 + fbb 75.8 and 83.0 ohm. The ac bench was not run at the passive crossings,
which signoff sim cannot set and the conv deck of `sibrf.sizing.conv` does not cover.
