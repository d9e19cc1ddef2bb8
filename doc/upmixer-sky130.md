# The up-mixer on SKY130

The up-mixer is drawn in xschem as five cells under designs/upmixer/sky130. Every W, L and nf of
a device is bound to designs/upmixer/sky130/sizes.spice, which the sizing generator writes
(doc/upmixer-sizing.md). The benches are xschem testbenches whose netlists are the decks that
signoff and CACE run. All rows of the locked specification and the three 264 MHz rows are met on
the schematic at every corner. Two cells are laid out so far, the VI converter and the tuned load
(section "Layout of the converter and the load"). They are clean in DRC, LVS and extraction in CI's
whole run of signoff/upmixer-sky130.toml. The core and the whole block are not laid out, so every
row of the block stays on the pending list.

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

- **conv and conv264.** I baseband cos and Q sin (vbb_pp / 4 peak per side about vbb_cm), I-path
  LO cos and Q-path LO -sin (vlo_pk per side around vdd - 0.4 V), so the wanted tone is flo + fbb.
  One run holds the three LO tones, each with 1 ns of guard and one baseband period at a 4 ps
  maximum step. The LO sources are changed by `alter`, with no reset and no alterparam. The record
  goes to conv.dat, and `python -m sibrf.bench.fft` prints the figures.
- **ac.** The LO is held at its peak on both paths (LOxP at lo_cm + vlo_pk, LOxN at lo_cm -
  vlo_pk), so one switch of each pair is on and no switch pair bridges RFP and RFN. Currents of
  0.5 A ac flow into RFP and out of RFN, so v(RFP) - v(RFN) reads |Z| per side. bw_ghz is the
  highest frequency where |Z| is within 3 dB of its value at 10 MHz. z_ch1_ohm is |Z| at flo1 + fbb.

With the LO at its zero crossing instead, all four switches of a quad conduct and bridge RFP and
RFN through two on-resistances. |Z| at 10 MHz then read 53.6 ohm against 62.7 ohm at the peak (tt,
on the sizing's netlist of the first choices, before the iteration below).

The baseband common mode is 1.225 V (vbb_cm of sizes.spice). Every bench centres the baseband on
that level, and every row is judged there. The rows hold only close to it. With the converter and
the load as signoff extracts them and the quads on the schematic, the block's HD3 at Channel 1 (ss,
85 C, resistors and capacitors high, 1.8 V) reads -35.9 dBc at 1.225 V and -29.2 dBc at 1.175 V.
It fails its row (-30 dBc or better) 50 mV under vbb_cm. All on the schematic the same case reads
-43.7 and -41.3 dBc, and the steep fall comes with the layout. The baseband driver must hold the
common mode closer than 50 mV below 1.225 V.

Run: issue 32's case, once outside CI, with its deck not kept. The block is driven as in conv,
Channel 1 only, with one baseband period after a 2 ns guard at a 4 ps step (design review Q25).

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

## Layout of the converter and the load

`python -m sibrf.blocks.upmixer --kit sky130 --cell vi_converter|load` draws each cell from
designs/upmixer/sky130/sizes.spice into build/gds/upmixer-sky130/CELL.gds and writes its ring
manifest beside it (`make gds`). The cells use the primitives and sibrf.route (buses, risers,
channels and via stacks by role), so no cell names a layer. Both are clean in KLayout's and Magic's
DRC, match their xschem netlists in LVS and extract with parasitics "rc" in
`signoff run signoff/upmixer-sky130.toml`, which CI runs whole. The ring check (`make rings`) passes
on both manifests. The pictures are made by `make views` (sibrf.view on the built GDS) at commit
0c12cf3.

| cell | size (um) | area (um^2) | transistor and resistor instances as extracted |
|---|---|---|---|
| vi_converter | 62.76 x 175.22 | 10996 | 80 (60 fingers, 16 dummy fingers, 4 resistors of which 2 dummies) |
| load | 64.18 x 28.35 | 1819.5 | 10 resistors (8 and 2 dummies), 2 MIMs |

![vi_converter](upmixer-sky130-vi_converter.png)

The converter is stacked from the baseband ports at the bottom to S1 and S2 at the top, where the
quad will sit:

- The input pair M1, M2 lies in one deep n-well, split by nwell into four isolated p-wells in the
  order M1 M2 M2 M1. Each p-well holds two units, so both devices share one centroid, and has its
  own p+ ring on its source (AP or AN), which is its body. An n+ ring on VDD on the nwell that
  straddles the deep n-well's edge (0.4 um out, 1.03 um in) ties the wells. Risers on met3 take each
  well's gate bus down to the baseband trunks and its source and drain buses up to the loop trunks.
- The degeneration RDEG (two units of res_high_po 2p85 in parallel, dummies at both ends) lies
  above the loop trunks.
- The source PMOS MP1, MP2 are one array in an nwell inside an n+ ring on VDD, 4.5 um or more from
  the deep n-well (nwell.7). Five units each in two rows ABABA over BABAB share one centroid in x.
  In y their centroids differ by a fifth of a row pitch (about 7 um), because an odd count cannot
  be split evenly between two rows.
- The mirrors M3:M7 and M4:M8 are one array of 24 units in two rows. Each side's mirror is
  interdigitated, the two sides are interleaved, and the upper row is the lower one reversed, so all
  four devices share one centroid.
- The loop's nets run in met3 channels beside the stack: XP and AP on the left, XN and AN on the
  right as their mirror image, and VDD and VSS outside them on both sides.

![load](upmixer-sky130-load.png)

The load holds both sides' R_L units interleaved in one resistor array (xBAABABBAx, RFP on A),
with a tuning MIM of 13.96 x 13.96 um under each side. RFN's MIM, straps and pins are the mirror
image of RFP's. In the interleaved row both sides' tracks must cross the axis on the same side, so
RFP's track lies one level farther out than RFN's, which costs about 3.2 fF at RFP.

### Node capacitance

Wiring capacitance of each node as extracted (every capacitor of the net in the netlist that
signoff extracts, a coupling capacitor counted at both of its nets), against the sizing's
device capacitance at X. Run: `PYTHONPATH=. python doc/probes/node_c.py --vi
build/signoff/upmixer-sky130/netlists/vi_converter.spice --load
build/signoff/upmixer-sky130/netlists/load.spice`, on the netlists of the whole signoff run at
0c12cf3.

| net | wiring (fF) | what it adds to |
|---|---|---|
| XP, XN | 160.8, 154.3 | 951 fF of mirror gates and drains at X (tt) |
| AP, AN | 174.8, 169.1 | node A, held low in impedance by the loop; 57 fF of it is the p-wells' junction to the deep n-well |
| S1, S2 | 82.0, 76.2 | the quads' common source; most of it is the met1 columns of M7's 19.82 um fingers beside their sources |
| RFP, RFN (load) | 39.1, 35.6 | the wiring estimate of 30 fF per side in the sizing |

| corner | X devices (fF) | X wiring, worse side (fF) | f_x by hand (MHz) | f_x with the wiring (MHz) |
|---|---|---|---|---|
| tt | 951 | 161 | 1488 | 1273 |
| ss_hot | 947 | 161 | 1308 | 1118 |
| ff_cold | 958 | 161 | 1793 | 1535 |

The wiring at X lowers the loop's pole by 15 %. XP's neighbours are not XN's (XP's trunk lies
nearest the deep n-well), so XP carries 6.5 fF more than XN. XP to XN couples 27.6 fF inside the
PMOS and mirror arrays, where their buses lie side by side.

At the load, 17.6 fF of each side's extracted capacitance is met4 over met3 between the MIM's plates,
which Magic counts although the capm lies between them (doc/mim.md). The sizing takes the MIM as 2 fF/um^2 times its area (389.8 fF), while the kit's model
card adds the plate's dw (398.2 fF at tt). Both add to the tuned node, so the MIM is to be set again
from the ac bench on the extracted core.

### Timing

`make -B build/gds/upmixer-sky130/vi_converter.gds build/gds/upmixer-sky130/load.gds` took 0.8 s.
`signoff run signoff/upmixer-sky130.toml --only drc,lvs,pex -j 8` took 8.5 s (drc 5 s, lvs 2 s,
pex 8 s), and the whole run with its benches at -j 4 took 108 s (doc/timing.md).

## The converter's own bench

The converter (vi_converter, the flipped follower of one path) is run alone in two benches. The vi
bench drives it with the 300 mVpp differential baseband at fbb and then at 3 fbb = 264 MHz, holds
S1 and S2 at the level that the quads' common source takes, and reads the current in those two
sources by FFT. The vistep bench steps the baseband across its full swing and reads how the output
current settles. Both are xschem testbenches under benches/sky130 (vi.sch, vistep.sch), netlisted
by `make benches` to build/benches/sky130/vi_body.spice and vistep_body.spice, with the signoff
tops vi.sp and vistep.sp. The Makefile now holds each body to an `xdut` of its own cell
(BENCH_CELL_vi and BENCH_CELL_vistep are vi_converter).

```
       VDD                 VDD                                                 VDD
        |                   |                                                   |
       Iref          +--| MPB (diode)                          vdd - 0.4 V --| MSW (one switch,
        |            |      |                                                   |      two units)
        +-- IBIAS    +------+-- VBP --+                                         +-- SREP
        |     |             |         |    +-----------------+                  |
        +--| MNB  IBIAS --| MNP       +----| VBP          S1 |-- ES1 = v(SREP)  Iswitch = I_T / 2
     (diode) |              |      BBP ----| BBP             |                  |
            VSS            VSS     BBN ----| BBN          S2 |-- ES2 = v(SREP) VSS
                                           +- vi_converter --+
```

| element | value | what it does |
|---|---|---|
| Vbbp, Vbbn | sine of vbb_pp / 4 about vbb_cm at fbb, altered to 3 fbb for the second run | differential baseband, 150 mV peak |
| Iref, MNB, MNP, MPB | i_ref (222 uA), the core's bias_n and bias_p devices | the core's bias branch, drawn in the bench, gives VBP |
| MSW (two units of the switch), Vlo, Iswitch | gate at vdd - lo_cm_below_vdd, drain at VDD, I_T / 2 = 1.111 mA | one quad switch at the LO crossing, whose source SREP is the quads' common-source level |
| ES1, ES2 | voltage-controlled sources of gain 1 from SREP | hold S1 and S2, and their currents are the output |

The level of S comes from the replica at every corner and supply, so the bench needs no level per
corner. It follows the sizing's definition of node S in sibrf.sizing.upmixer (headroom), the LO common
mode less the switch's Vgs at I_T / 2, with the kit's models in place of the gm/Id table. The bench
prints it as s_level_v:

| S level (V) | tt | ss_hot | ff_cold | ss_hot at 1.8 V | ff_cold at 1.8 V |
|---|---|---|---|---|---|
| bench (replica) | 0.541 | 0.351 | 0.759 | 0.511 | 0.591 |
| sizing (hand) | 0.539 | 0.337 | 0.773 | 0.509 | 0.593 |

`python -m sibrf.bench.vi vi.dat --bench vi` reads both runs over one period of fbb after a 1 ns
guard, resampled to 4096 points as conv does. The output current is I(S1) - I(S2), the input
V(BBP) - V(BBN). It prints gm_88_ms and gm_264_ms (output over input on the tone's bin), gm_fall_264_db
(20 log10 of gm_88 over gm_264), hd3_dbc and hd3_264_dbc (the output current's bin 3 m over bin m,
m = 1 and 3), and tail_ma (the mean of I(S1) and I(S2) in the fbb run). A second block still at fbb
fails, as do a missing, garbled or short record.

The vistep bench steps V(BBP) - V(BBN) from -150 mV to +150 mV at 1 ns with a 10 ps edge and runs
10 ns at a 2 ps maximum step. `python -m sibrf.bench.vi vistep.dat --bench vistep` takes the final
current as the mean over the last tenth of the record, which must stay within half of the 0.1 %
band, and prints settle_1pct and settle_01pct (seconds from the input's midpoint crossing until
the output stays within 1 % and 0.1 % of the step) and step_gm_ms (the step's output over its
input). tests/test_vi_bench.py holds both modes to synthetic records and the bodies to their cell.

### Rows and results

Run: `signoff sim signoff/upmixer-sky130.toml vi vistep --schematic -j 3`, on the tree of commit
0c12cf3 before it was committed. The hand figures are those of sibrf.sizing.upmixer at
the same commit (hand_figures, converter_response and converter_hd3 at 1.8 V, called once from a
scratch script). The hd3 rows are judged at 1.8 V at every corner, as the block's hd3 rows are,
and the gm rows at each corner's supply.

| row | limit | hand tt / ss_hot / ff_cold | schematic tt / ss_hot / ff_cold | least room |
|---|---|---|---|---|
| vi_gm_88 (mS) | >= 10.4 | 13.31 / 11.69 / 15.63 | 13.673 / 11.123 / 16.715 | 0.58 dB (ss_hot) |
| vi_gm_fall_264 (dB) | <= 1.2 | 0.12 / 0.15 / 0.08 | 0.184 / 0.242 / 0.129 | 0.96 dB (ss_hot) |
| vi_hd3 at 1.8 V (dBc) | <= -36 | -71.4 / -70.7 / -69.2 | -54.03 / -52.71 / -51.33 | 15.3 dB (ff_cold) |
| vi_hd3_264 at 1.8 V (dBc) | <= -36 | -64.5 / -56.2 / -57.8 | -47.43 / -50.38 / -43.59 | 7.6 dB (ff_cold) |

The limits come from the hand figures and the block's rows:

- vi_gm_88 takes half of the 2.06 dB that gain_264 has by hand at ss_hot, so 11.69 mS less
  1.03 dB, 10.4 mS.
- vi_gm_fall_264 takes the other half on top of the hand fall at ss_hot, 0.15 + 1.03 dB. Sideband
  rejection at 264 MHz with the Q poles 8 % high would reach 30 dBc only at a fall of 2.9 dB.
- vi_hd3 and vi_hd3_264 are half of the block's -30 dBc in amplitude, -36 dBc, so that the quads
  keep the other half when both add in phase.

The same run at the corners' own supply reads hd3 -54.03, -53.74 and -52.05 dBc and hd3_264
-47.43, -48.66 and -44.32 dBc. No row reads them.

### On the extracted converter

Run: `signoff sim signoff/upmixer-sky130.toml vi vistep --corner C -j 3` for each corner, on the
extracted vi_converter of the tree committed as 0c12cf3. The whole signoff run at the same commit
reads the same row figures.

| row | limit | schematic tt / ss_hot / ff_cold | extracted tt / ss_hot / ff_cold | least room, extracted |
|---|---|---|---|---|
| vi_gm_88 (mS) | >= 10.4 | 13.673 / 11.123 / 16.715 | 13.233 / 10.431 / 15.796 | 0.03 dB (ss_hot) |
| vi_gm_fall_264 (dB) | <= 1.2 | 0.184 / 0.242 / 0.129 | 0.360 / 0.522 / 0.252 | 0.68 dB (ss_hot) |
| vi_hd3 at 1.8 V (dBc) | <= -36 | -54.03 / -52.71 / -51.33 | -42.06 / -36.90 / -43.08 | 0.90 dB (ss_hot) |
| vi_hd3_264 at 1.8 V (dBc) | <= -36 | -47.43 / -50.38 / -43.59 | -42.95 / -40.21 / -38.45 | 2.45 dB (ff_cold) |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tail per side at the corner's supply, schematic at 1.8 V / extracted (mA) | 2.204 / 1.820 | 2.211 / 1.702 | 2.203 / 1.840 |
| settle_1pct, extracted (ns) | 1.080 | 1.294 | 1.002 |
| settle_01pct, extracted (ns) | 1.625 | 1.951 | 1.497 |

Crossings, once outside CI on the same extracted cell. The temperature and supply crossings are
`signoff sim signoff/upmixer-sky130.toml vi --corner C --at temp=T --at vdd=1.62`. The passives
against the transistors ran from a scratch copy of the configuration with two added corners
(build/lead/cross.toml, not kept): ss at 85 C and 1.62 V with low resistors and capacitors, and ff
at -40 C and 1.98 V with high ones. The hd3 rows read at 1.8 V in those two.

| crossing | gm_88 (mS) | gm_fall_264 (dB) | hd3 (dBc) | hd3_264 (dBc) | tail (mA) |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 11.28 | 0.20 | -44.74 | -40.17 | 1.586 |
| ff, 85 C, 1.62 V | 13.55 | 0.63 | -40.47 | -37.80 | 1.765 |
| ss, 85 C, low passives (hd3 at 1.8 V) | 13.27 | 0.82 | -35.86 | -39.89 | 1.701 |
| ff, -40 C, high passives (hd3 at 1.8 V) | 12.26 | 0.11 | -47.29 | -43.91 | 1.834 |

The slow transistors with the low passives miss vi_hd3 by 0.14 dB. The locked corners pair the
passives with the transistors, so no row of the configuration reaches this crossing. The miss is
listed under design review Q21 with the cause above and is not mended here.

Every row is met, but gm at ss_hot by 0.03 dB and HD3 at ss_hot by 0.9 dB. Two things move the
figures, and neither is the gates' resistance (the input gates extract at 908 ohm a finger, and
shorting the baseband nets' resistance moves HD3 by 0.6 dB):

- The tail is 17 to 23 % low. Magic joins each finger's source and drain at one point (review Q1),
  so the source PMOS's 30.77 um fingers extract with a source resistance that the bench's own bias
  device MPB, drawn in the bench and not extracted, does not have. In the core MPB is laid out like
  MP1 and carries the same current per finger, so the mirror between them will hold. In this bench
  the ratio does not, and gm at ss_hot loses about 6 % with it.
- HD3 rises by 11 to 16 dB at 88 MHz. The probe below shorts the extracted resistance of chosen
  nets in the tt run and reruns it (`PYTHONPATH=. python doc/probes/family_r.py RUN OUT none vdd
  ap,an vss vdd,ap,an vdd,vss vdd,ap,an,vss bbp,bbn,xp,xn,vbp,s1,s2,vdd,ap,an,vss`, RUN the tt
  folder of the whole signoff run at 0c12cf3):

| nets whose resistance is shorted | gm_88 (mS) | hd3 (dBc) | hd3_264 (dBc) | tail (mA) |
|---|---|---|---|---|
| none (as extracted) | 13.27 | -42.0 | -43.0 | 1.824 |
| VDD | 14.77 | -31.6 | -34.6 | 2.309 |
| AP, AN | 13.32 | -46.0 | -40.1 | 1.786 |
| VSS | 13.02 | -45.8 | -39.7 | 1.816 |
| VDD, AP, AN | 13.69 | -47.6 | -46.0 | 2.209 |
| VDD, VSS | 13.66 | -43.3 | -43.6 | 2.262 |
| VDD, AP, AN, VSS | 13.50 | -51.1 | -43.1 | 2.205 |
| every net | 13.70 | -52.9 | -46.7 | 2.222 |

With every resistance shorted the extracted cell reads the schematic's figures within 1.1 dB, so
the wiring's capacitance is not what costs HD3. With the tail restored (VDD shorted) HD3 is worse,
-31.6 dBc, until the resistance on node A and on VSS is shorted too. Both nets hold M3's drain and
source. Our reading is that the lumped resistance of M3's long fingers lowers the loop's gain, and
that the error grows with the tail, but we have not shown this further. In the core, with the tail
restored, the converter's HD3 at tt would lie near -32 dBc at 88 MHz, close to the block's own
-40 dBc, so the block's hd3 rows lose margin.

The fingers were tried on scratch copies of the cell (sizes.spice changed in build/, each copy
netlisted by xschem and drawn by `python -m sibrf.blocks.upmixer --sizes`, vi at tt):

| fingers | hd3 (dBc) | hd3_264 (dBc) | tail (mA) | DRC |
|---|---|---|---|---|
| as committed: mirrors 1 x 19.82 um, input 2 x 15.625 um, source 2 x 30.77 um | -42.1 | -43.0 | 1.820 | clean |
| mirrors 2 x 9.91 um | -46.7 | -42.0 | 1.815 | clean |
| and input 5 x 6.25 um | -47.3 | -43.1 | 1.783 | clean |
| and source PMOS 4 x 15.385 um | -46.3 | -46.9 | 2.066 | fails LU.3: p-diffusion more than 15 um from an n-tap |

Shorter fingers gain 4 to 5 dB at 88 MHz, not the 11 to 16 dB lost. A wider PMOS array needs n-tap
strips inside its ring (LU.3). The sizing's finger study weighed the mirror's ratio and the input's
gm, not M3's gm in the loop, and did not study the PMOS groups. We leave the fingers as the sizing
chose them. The choice is to be confirmed on the extracted core (design review Q21).

The loop settles about 35 % slower than on the schematic (0.1 % at ss_hot in 1.95 ns against
1.20 ns), with the wiring at X and the lower loop gain. The conv benches start from the operating
point with the sine at its zero crossing. For a loop of time constant tau the start leaves a
residue of about 2 pi fbb tau of the signal, decaying as exp(-t / tau). After the 1 ns guard, spread
over the measured period T, it puts about 2 tau / T of what is left into each bin. At ss_hot,
with tau near 0.27 ns (the schematic's fitted 0.169 ns scaled by the extracted settling), that is
about -74 dBc in conv (T = 11.4 ns) and -55 dBc in conv264 (T = 3.8 ns), the plan's floor. This is
a hand estimate, not a run. The guard check against five settling times on the extracted core
stays open under design review X1.

### gm against the hand figure

The schematic reads gm at 88 MHz 2.7 % above the hand 2k/R at tt, 4.8 % below at ss_hot and 7.0 %
above at ff_cold. tests/test_vi_bench.py runs the vi body at tt in plain ngspice and holds gm_88
within 15 % of the hand figure, so a factor of 2 in k, in R or in the differential definition fails.

At the operating point (one `op` and a 20 mV dc sweep of Vbbp on the signoff decks, scratch, not
kept) the parts of the difference are:

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| R, both units in parallel at node A's level (ohm), hand | 296.6, 300 | 344.7, 342 | 249.2, 256 |
| node A's difference over the input's, at dc (hand 1) | 0.961 | 0.956 | 0.968 |
| M7 over M3, dc current (hand 2) | 2.042 | 1.957 | 2.102 |
| 2 x ratio x A's share / R (mS) | 13.23 | 10.86 | 16.33 |
| gm at dc from the same sweep (mS) | 13.68 | 11.12 | 16.72 |

The hand model takes the loop's gain at dc as infinite. It is 22 to 30, so node A follows the
input by 0.96 only. The copy ratio follows M7's Vds at S against M3's at A. At ss_hot and 1.62 V
S sits at 0.35 V, below A at 0.43 V, so M7 copies 2.2 % less than k. The hand's tail_error is
taken at nominal supply, where it is +0.7 % at ss_hot. The product of the three parts stays 2.4
to 3.4 % under the measured gm. We did not split that rest further.

The tail per side at 1.8 V is 2.204, 2.211 and 2.203 mA against the hand 2.244, 2.237 and 2.261
mA (k I1 with tail_error). At ss_hot and 1.62 V it is 2.054 mA, 7.6 % under k I1: the source PMOS
gives 1.044 mA against I1 = 1.111 mA (MNP and MP1 sit at a lower Vds than their diodes) and M7
copies 2.2 % less.

### Where the block's HD3 comes from

The block's figures are those of doc/upmixer-sky130.md ("Results on the schematic", commit
5610dcb), against the vi run above, all at 1.8 V:

| figure (dBc) | tt | ss_hot | ff_cold |
|---|---|---|---|
| block hd3, 88 MHz | -40.38 | -43.21 | -35.95 |
| converter alone, 88 MHz | -54.03 | -52.71 | -51.33 |
| block hd3_264 | -38.81 | -41.88 | -34.96 |
| converter alone, 264 MHz | -47.43 | -50.38 | -43.59 |

The converter's own HD3 lies 9.5 to 15.4 dB under the block's at 88 MHz and 8.5 to 8.6 dB under
it at 264 MHz. Added in phase it would be at most 34 % and 38 % of the block's HD3 in amplitude.
So the converter's conversion of voltage to current is not what sets the block's HD3.

To find the rest, we made one-off probes at tt (scratch decks, not kept):

| probe | HD3 at 88 MHz (dBc) |
|---|---|
| vi deck, one switch per side held on (gate at vdd, drain at VDD) in place of ES1, ES2, so S follows the signal | -53.35 (ff_cold at 1.8 V: -50.69) |
| conv deck, each vi_converter replaced by two ideal linear tails (2.19 mA +- 6.84 mS times the input) | -50.18 |
| the same with 50 fF from each S to VSS | -42.21 |
| the same with 81 fF (M7's drain junction at tt, capbd 10.1 fF for each of its 8 units) | -39.98 |
| the same with 100 fF | -39.52 |
| the same with 200 fF | -39.79 |
| the block on the schematic (doc/upmixer-sky130.md) | -40.38 |

The conv runs were `python -m sibrf.sizing.conv --kit sky130 --core CORE --corner tt` on copies
of build/schematic/sky130/upmixer_core.spice whose vi_converter holds the ideal tails. With S
following the signal through a switch that stays on, the converter reads within 0.7 dB of its
figure with S held. The quads with ideal tails read -50 dBc. Ideal tails with M7's drain
capacitance at S read the block's figure within 0.4 dB. So the block's HD3 comes from the quads
switching with the output mirror's drain capacitance on their common source, not from the
converter's loop and not from the quads alone. We read this as the capacitance taking part of the
tail current during each LO crossing, by a share that depends on the tail current itself. We did
not probe the mechanism further, nor run the probes at the other corners. For review row P2 this
places the HD3 mechanism on the schematic. The hand model has no capacitance at S, which would
explain why it reads 20 to 40 dB low.

### Settling

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| settle_1pct (ns) | 0.712 | 0.810 | 0.612 |
| settle_01pct (ns) | 1.065 | 1.204 | 0.931 |
| hand, one pole at the converter's -3 dB, 1 % and 0.1 % (ns) | 0.49, 0.74 | 0.56, 0.84 | 0.41, 0.61 |
| time constant fitted between 20 % and 0.2 % of the step (ns) | 0.151 | 0.169 | 0.134 |
| hand time constant, 1 / (2 pi f_3dB) (ns) | 0.107 | 0.122 | 0.089 |
| step_gm_ms | 13.72 | 11.18 | 16.75 |

Run: the same command as above. The time constants are a scratch fit to the same records. The
loop settles as one pole 28 to 34 % lower than by hand (0.94 to 1.19 GHz against 1.31 to 1.79
GHz), which also gives the larger fall of gm at 264 MHz. At ss_hot the output is within 0.1 %
1.20 ns after a full-swing step, past the 1 ns guard of the conv benches. Those start from the
operating point with the input at its common mode, not from a step, and the vi deck at tt with a
3 ns guard read gm and HD3 within 0.013 dB of the 1 ns guard (one scratch run).

### Step size

The vi deck at tt with a 0.5 ps maximum step read every figure within 0.006 dB of the 4 ps run.
The vistep deck at ss_hot with a 0.25 ps step and reltol 1e-5 read settle_1pct and
settle_01pct within 0.2 ps of the bench as committed (2 ps, the default reltol). Both were scratch
runs of the signoff decks.
