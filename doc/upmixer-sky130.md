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
the one stand-in the plan allows, and the rated load from sizes.spice on both sides. The runs below
were made before the spiral's drawing (doc/spiral.md) added the outer end's met4 lead to the model:
its R_dc is now 9.206 ohm, not 9.136, which moves the hand figures by at most 0.02 dB and leaves
sizes.spice as it was. They were not rerun.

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

Run: `signoff sim signoff/upmixer-sky130.toml conv conv264 ac --schematic -j 8` (50 s wall on
8 cores, 12 corner runs and 40 samples). hd3, hd3_264 and supply_current are judged at 1.8 V at
every corner, the mismatch rows at tt and 1.62 V. The other rows take each corner's supply.

| row | limit | tt | ss_hot | ff_cold | margin |
|---|---|---|---|---|---|
| gain_ch1 (dB) | >= -3 | 2.47 | 0.37 | 4.70 | 3.37 |
| gain_ch2 (dB) | >= -3 | 2.43 | 0.02 | 5.06 | 3.02 |
| gain_ch3 (dB) | >= -3 | 2.10 | -0.50 | 5.05 | 2.50 |
| flatness (dB) | <= 2 | 0.37 | 0.87 | 0.36 | 1.13 |
| hd3 at 1.8 V (dBc) | <= -30 | -40.96 | -43.40 | -36.51 | 6.51 |
| supply_current at 1.8 V (mA) | <= 16 | 13.72 | 13.79 | 13.67 | 2.21 |
| gain_264, least (dB) | >= -3 | 1.71 | -1.01 | 4.71 | 1.99 |
| flatness_264 (dB) | <= 2 | 0.56 | 0.99 | 0.24 | 1.01 |
| hd3_264 at 1.8 V (dBc) | <= -30 | -39.21 | -41.92 | -35.26 | 5.26 |
| bandwidth (GHz), stretch | >= 6 | 7.47 | 6.04 | 9.08 | 0.04 |

| mismatch row, tt, 1.62 V, 40 samples | limit | figure | per sample |
|---|---|---|---|
| carrier_suppression (share) | >= 0.95 | 1.00 | cs_dbc 33.1 to 53.3 dBc, sigma 4.66 dB |
| sideband_rejection (share) | >= 0.95 | 1.00 | sbr_dbc 39.7 to 64.3 dBc, sigma 5.81 dB |
| carrier_suppression_3sigma (dBc), stretch | >= 30 | 25.5, missed | mean less 3 sigma |
| sideband_rejection_3sigma (dBc), stretch | >= 30 | 34.2 | mean less 3 sigma |

The least carrier suppression of the 40 samples is 33.1 dBc, 3.1 dB over the 30 dBc that a sample
must reach. The 3-sigma stretch row is missed because cs_dbc in dB is skewed toward high values
(a log of a near-Rayleigh offset), so the mean less three sigma lies below every sample. The hand
figure was 28.6 dBc (hand.md).

In the same run each sample's gains vary by sigma 0.044 dB, HD3 by 0.23 dB and the supply current
by 0.13 mA.

The rows judge mismatch at tt only. Once, outside the rows, we drew the same 40 samples at the
two other corners and 1.62 V (`signoff sim signoff/upmixer-sky130.toml conv --schematic --corner
ss_hot,ff_cold -j 8`, 85 s wall):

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
build/probe/.spiceinit, runs the conv body in plain ngspice with the mismatch switch on and seed 7. It prints the delvto of xquad_i's M11_0 after each tone: 3.196575e-03 V at all three. The
alter of the LO sources keeps the die, which a reset in plain ngspice or CACE would not.

### Resampling against a fixed fine step

`python -m sibrf.sizing.conv --kit sky130 --core build/schematic/sky130/upmixer_core.spice --corner tt`
reproduces the signoff conv run at tt to every printed digit (gain_ch1 2.4697 dB), since it writes
the same sources and alter sequence. With `--fixed-step 0.5e-12` in place of the 4 ps maximum step:

| figure | 4 ps, resampled | 0.5 ps fixed | difference |
|---|---|---|---|
| gain_ch1 (dB) | 2.4697 | 2.4746 | 0.005 |
| gain_ch2 (dB) | 2.4257 | 2.4330 | 0.007 |
| gain_ch3 (dB) | 2.1043 | 2.1152 | 0.011 |
| flatness (dB) | 0.3654 | 0.3593 | 0.006 |
| hd3 (dBc) | -40.96 | -40.92 | 0.04 |
| cs (dBc) | 96.13 | 96.06 | 0.07 |
| idd (mA) | 13.724 | 13.724 | 0.000 |

The fine run took 52 s against 11 s.

### |Z| against the sizing note

The ac bench reads |Z| per side at flo1 + fbb as 79.39 ohm at tt. The hand figure of the sizing
(hand.md) is 79.7 ohm, 0.4 % higher.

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

| figure | schematic | expected extracted | cost | margin left |
|---|---|---|---|---|
| gain_ch3, ss_hot (dB) | -0.50 | -1.27 | 0.77 | 1.73 |
| flatness, ss_hot (dB) | 0.87 | 1.02 | 0.15 | 0.98 |
| gain_264, ss_hot (dB) | -1.01 | -1.87 | 0.86 | 1.13 |
| flatness_264, ss_hot (dB) | 0.99 | 1.12 | 0.13 | 0.88 |
| hd3_264, ff_cold, 1.8 V (dBc) | -35.26 | -35.06 | 0.20 | 5.06 |

These runs used the expanded view with a whole dummy unit at each row end. With one dummy finger
at each row end instead (N = 190 against 212, commit c310da1; doc/upmixer-sizing.md, "Fingers"),
the same commands on the new view read gain_ch3 -1.28 dB and flatness 1.03 dB at ss_hot, gain_264
-1.88 dB and flatness_264 1.12 dB at ss_hot, and hd3_264 -35.06 dBc at ff_cold and 1.8 V: within
0.01 dB of the table. The finger study left every finger of sizes.spice as it was, so the schematic
and its runs above stand unchanged.

The spirals are the lumped model in both views. Their own extracted wiring, the pads and the
routing to them are not in the expanded view. The ac bench's bandwidth at ss_hot, 6.04 GHz, is on
the stretch row's edge and is expected to fall under it after extraction (doc/design_review.rst,
W5).

## Crossings

Run once outside CI, conv on the schematic:

| crossing | command | gain_ch3 (dB) | flatness (dB) | hd3 (dBc) | cs, sbr (dBc) | idd (mA) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, passives high | `signoff sim ... conv --schematic --corner ss_hot --at temp=-40 --at vdd=1.62 --samples 0` | 0.40 | 0.79 | -40.67 | 94.3, 94.1 | 12.63 |
| ff, 85 C, 1.62 V, passives low | `signoff sim ... conv --schematic --corner ff_cold --at temp=85 --at vdd=1.62 --samples 0` | 3.47 | 0.31 | -38.72 | 93.4, 93.0 | 13.32 |
| ff, -40 C, 1.98 V, passives high | `python -m sibrf.sizing.conv --kit sky130 --core build/schematic/sky130/upmixer_core.spice --corner ff_cold --passives high` | 4.00 | 0.35 | -38.79 | 90.5, 90.3 | 13.15 |
| ss, 85 C, 1.62 V, passives low | `python -m sibrf.sizing.conv ... --corner ss_hot --passives low` | 0.56 | 0.90 | -42.31 | 95.2, 95.0 | 14.12 |

Every crossing meets every row. Slow and cold at 1.62 V, where the quad's Ron bench reads highest,
keeps 3.4 dB of gain margin.

The ac bench at the two crossings of temperature and supply (`signoff sim ... ac --schematic
--corner ss_hot --at temp=-40 --at vdd=1.62`, and ff_cold at 85 C): bandwidth 6.31 and 8.78 GHz,
|Z| at flo1 + fbb 74.5 and 82.7 ohm. The ac bench was not run at the passive crossings, which
signoff sim cannot set and the conv deck of `sibrf.sizing.conv` does not cover.
