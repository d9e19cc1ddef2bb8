# Resistor arrays on SKY130 and SG13G2

`sibrf.primitives.resistors` draws unit resistors of one kind, W and L in one row, strapped in
series or in parallel, with a dummy at each end, inside a p+ ring on VSS. The units come from the
kit layer: `kit.resistor(kind, w, l)` draws sky130_fd_pr__res_high_po at its fixed widths (0.35,
0.69, 1.41, 2.85 and 5.73 um) on SKY130 and rsil on SG13G2, each from the kit's own rules. Plan:
sibrf: architecture, section 4.2.

## Test instances

| cell | kind | unit W x L | pattern | connection | ports |
|---|---|---|---|---|---|
| res_50_sky130 | res_high_po | 5.73 x 2.18 um | xAAAAx | A: 4 in parallel, P to N | P N VSS |
| res_ratio_sky130 | res_high_po | 2.85 x 3.95 um | xBABBABx | A: 2 in series, A1 to A2; B: 4 in series, B1 to B2 | A1 A2 B1 B2 VSS |
| res_50_sg13g2 | rsil | 2 x 26.24 um | xAAx | A: 2 in parallel, P to N | P N VSS |
| res_ratio_sg13g2 | rsil | 0.5 x 46.33 um | xBABBABx | as res_ratio_sky130 | A1 A2 B1 B2 VSS |

The 50 ohm arrays take the width of the up-mixer's load unit (designs/upmixer/K/sizes.spice,
rload_w), with the length set so that the array reads 50 ohm at tt and 27 C as extracted, the view
that signoff judges. The ratio arrays are the up-mixer's degeneration unit (rdeg_w, rdeg_l). The
schematics tests/cases/CELL/CELL.spice are hand-written SPICE, apart from the layout code, and leave
the dummies out (both heads on VSS, so LVS drops them); tests/test_resistors_schematic.py holds
each to its params.toml by ports, models, sizes and the resistance between every two ports.

![res_ratio_sky130](res_ratio_sky130.png)

![res_50_sg13g2](res_50_sg13g2.png)

(Pictures made by `make views`; doc/res_50_sky130.png and doc/res_ratio_sg13g2.png beside them.)

## Drawing

Each unit's body runs along y, with a contacted head below and above it. A head meets its net on a
met2 track through a met1 stub as wide as the head and a via array; tracks lie below the row for
the lower heads and above it for the upper ones. Tracks of one side share a level where their
spans keep 300 nm apart (`resistors.pack`), so res_ratio has one level below and two above. A
series letter chains its units from left to right, joined above and below in turn; a net that ends
on both sides (two letters in a chain, such as a divider's tap) gets a met3 strap between its two
tracks. Dummies tie both heads straight into the ring. Two letters are interdigitated about one
centre (`resistors.pattern_for`, place.interdigitate), so xBABBABx gives A and B one centroid.

| kit | unit pitch | keep to the ring's tap | what sets them |
|---|---|---|---|
| SKY130 | w + 480 nm | 415 to 505 nm by width | poly.9 and the shared psdm and rpm of neighbours (rpm.2, psd.2); the ring's psdm at n/psd.2 from the unit's |
| SG13G2 | w + 180 nm | 340 nm | Gat.b and M1.e between units, one merged EXTBlock; EXTB.c to the ring's pSD |

On SKY130 the units share psdm and rpm only at exactly this pitch; the array draws them there and
nowhere else (design review Q11). signoff's DRC does not check the SKY130 head slot rules (licon.1b,
1c, 2c, rpm.1g to 1k, npc.5); the maker draws them by construction and tests/test_kit_sky130.py
asserts them (design review Q10).

## Hand figures

    python -m sibrf.sizing.resistors tests/cases/CELL/params.toml

prints each letter's resistance at the locked corners in two views, and for two letters the ratio
and its sigma.

- Schematic view: the kit's model (`kit.res_ohm`): SKY130 R = rhead_ps h / (weff + 0.1558) + rsh
  leff / weff with its temperature coefficients and the poly CD of the corner's process; SG13G2 R =
  (rsh l / (w + 0.02 um) + 2 x 4.5 ohm um / w) (1 + tc1 dT + tc2 dT^2). Each constant names its
  model parameter in sibrf/kits/K.py. tests/test_kit_K.py holds it to an ngspice operating point of
  the model at each locked corner (within 15 ppm).
- Extracted view: the model plus Magic's wiring at the typical values of the kits' Magic extract
  rules (`resistors.wiring_of`): the cuts of each head, the met1 stub from the head's middle to its
  via, the vias, and the met2 from via to via or to the pin's middle. On SG13G2 signoff writes
  postsim=1 on each rsil, which drops the model's heads (4.5 ohm um / w each), and Magic's Cont on
  the poly (15 ohm each) takes their place. On SKY130 the model keeps its heads and Magic adds only
  the mcon, via and metal. The wiring does not follow temperature. Left out: li spreading in the
  SKY130 heads, the met3 strap, and the sharing of a parallel letter's tracks.

## Resistance of the 50 ohm arrays

Ohm; hand / simulated. Runs: `signoff sim signoff/primitives-K.toml res res_ratio -j 2` (extracted)
and with `--schematic`; the crossings with `--samples 0 --at temp=-40,85`.

| corner | temp | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
|---|---|---|---|---|---|
| tt | 27 C | 49.06 / 49.059 | 50.03 / 50.128 | 47.72 / 47.715 | 50.00 / 49.976 |
| ss_hot | 85 C | 56.86 / 56.858 | 57.83 / 57.927 | 63.86 / 63.859 | 65.74 / 65.713 |
| ff_cold | -40 C | 41.39 / 41.391 | 42.36 / 42.459 | 32.82 / 32.817 | 35.57 / 35.542 |
| tt | -40 C | 48.08 / 48.079 | 49.05 / 49.148 | 37.87 / 37.869 | 40.62 / 40.594 |
| tt | 85 C | 50.21 / 50.212 | 51.19 / 51.280 | 56.34 / 56.343 | 58.22 / 58.197 |
| ss_hot | -40 C | 54.44 / 54.435 | 55.41 / 55.503 | 42.92 / 42.921 | 45.67 / 45.646 |
| ff_cold | 85 C | 43.21 / 43.212 | 44.18 / 44.280 | 48.83 / 48.827 | 50.71 / 50.681 |

The SKY130 extracted view reads 0.1 ohm above the hand figure at every point, the li spreading in
the heads that the hand leaves out. The rows (res50_tt, res50_ss_hot, res50_ff_cold, one per corner,
and res50_cross over the crossings) hold the extracted figure to its hand value within 1 %. rsil
moves by +3100 ppm/K, so the SG13G2 array spans 35.5 to 65.7 ohm over the corners; res_high_po
moves by +514 ppm/K.

## Ratio of res_ratio

| corner | temp | SKY130 R_A / R_B extracted (ohm) | SKY130 ratio error hand / extracted | SG13G2 R_A / R_B extracted (ohm) | SG13G2 ratio error hand / extracted |
|---|---|---|---|---|---|
| tt | 27 C | 1192.7 / 2383.8 | -0.041 / -0.066 % | 1345.2 / 2689.6 | -0.033 / -0.033 % |
| ss_hot | 85 C | 1385.1 / 2768.6 | -0.035 / -0.056 % | 1777.0 / 3553.1 | -0.025 / -0.025 % |
| ff_cold | -40 C | 1003.3 / 2005.0 | -0.049 / -0.078 % | 949.26 / 1897.6 | -0.047 / -0.047 % |

The schematic's ratio error is under 2e-9 % on both kits. As extracted, R_B gains less than twice
the wiring of R_A: A's two units sit three pitches apart, so its join is the longest track, and its
heads take the farther track level. The row res_ratio_err holds the hand figures within 0.1 %
(SKY130) and 0.03 % (SG13G2) each way.

| kit | hand sigma of the ratio | 40 samples, extracted | 40 samples, schematic |
|---|---|---|---|
| SKY130 | 0.760 % | 0.630 % | 0.734 % |
| SG13G2 | 0.317 % | 0.305 % | 0.323 % |

Hand: the kit's sigma of one unit (SKY130 2.06 % over sqrt(wl) on the body and 6.3 % over sqrt(w)
on the heads; SG13G2 the local variation of rsh, w and l on the body alone) times sqrt(1/2 + 1/4).
Runs: `signoff sim signoff/primitives-K.toml res_ratio -j 2 --corner tt --samples 40`, and with
`--schematic`. The SKY130 extracted figure sits 17 % under the hand value at 40 samples; 300
samples of the committed layout read 0.765 % (`signoff sim signoff/primitives-sky130.toml res_ratio
-j 3 --corner tt --samples 300`, 33 s), so the 40 samples' figure is their spread. The row
res_ratio_mis holds the 40-sample sigma between 0.5 and 1.5 times the hand figure, so a run without
mismatch fails. The SG13G2 mismatch library draws each factor about a mean of 1, so every sample's
resistors shift alike; a shift common to all units leaves the ratio of like units alone.

## Findings

- The up-mixer's sizing leaves out the resistors' temperature coefficients and width offsets, so
  its corner values differ from the kits' models: SG13G2 rsil by +13 to +16 % at ss_hot and -21
  to -23 % at ff_cold (design review Q9, open).
- SG13G2 extraction adds 4.5 % (the 50 ohm unit) to 4.8 % (the 0.5 um unit) to an rsil: Magic's
  Cont and Via1 in place of the model's heads. The up-mixer's SG13G2 load and degeneration resistors
  will see the same when laid out.
