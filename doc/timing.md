# Timings

Each figure names the run that made it. Machine: the project's 8-core machine (24 GiB); two cores
by `taskset -c 0,1` on the same machine. All on 2026-12-22; the first three rows at the commit that
added the third (configuration primitives-sky130 with the cells quad_sky130 and quad_sky130_min),
the fourth at the commit that added it.

| what | command | 8 cores | 2 cores |
|---|---|---|---|
| build of both quad test instances | `make gds` (from an empty build/gds) | 0.44 s, 80 MB | not run |
| `signoff run` whole (lock, drc, lvs, pex of two cells; spec with 20 samples; the fault quad_switch_w) | `signoff run signoff/primitives-sky130.toml` | 6.2 s wall, 15.7 s CPU, 411 MB | 11.9 s wall, 16.9 s CPU |
| CI on a fresh clone with shared/ beside it, empty HOME | `git clone` to /tmp, `HOME=<empty> CI=true bash .ci/run` | 22.4 s wall (venv install, 79 tests, signoff, pending) | 33.5 s wall (`taskset -c 0,1`) |
| CI on a fresh clone with shared/ beside it, empty HOME, with the up-mixer sizing (tables, spiral models, sizes; 275 tests, two transistor-level conv runs among them) | the same | 72.5 s wall | not run |
| CI on a fresh clone with shared/ beside it, empty HOME, with the SKY130 schematics and bench bodies (347 tests) | the same | 83.9 s wall | not run |
| build of both SG13G2 quad test instances (2026-12-23, at the commit that added primitives-sg13g2) | `make build/gds/quad_sg13g2.gds build/gds/quad_sg13g2_min.gds` (from no GDS) | 0.36 s, 80 MB | not run |
| `signoff run` whole on SG13G2 (lock, drc, lvs, pex of quad_sg13g2 and quad_sg13g2_min; spec with 20 samples; the fault quad_sg13g2_switch_w), same commit | `signoff run signoff/primitives-sg13g2.toml` | 9.5 s wall, 30.1 s CPU, 417 MB | 16.0 s wall, 27.2 s CPU (`taskset -c 0,1`) |
| CI on a fresh clone with shared/ beside it, empty HOME, with primitives-sg13g2 judged whole beside primitives-sky130 (401 tests), at ca7c564 | the same | 106.0 s wall | not run |
| up-mixer schematics and bench bodies of SKY130 (xschem, 4 netlists) | `make schematics benches` (from an empty build/schematic and build/benches) | 0.6 s wall | not run |
| up-mixer benches on SKY130's schematic: conv, conv264 and ac at three corners, conv at 40 samples (2026-12-23, after the sizing iteration of doc/upmixer-sky130.md) | `signoff sim signoff/upmixer-sky130.toml conv conv264 ac --schematic -j 8` | 49.8 s wall, 6.0 min CPU | not run |
| `signoff run` whole on both primitives configurations side by side, with the pair and mirror test instances (four cells each; spec with the pair's and mirror's 40 samples beside the quad's 20; the quad's fault), at 4fac735 | `signoff run signoff/primitives-K.toml -j 4`, both at once | SKY130 41.4 s wall, 143.7 s CPU; SG13G2 38.2 s wall, 131.3 s CPU; at most 411 MB | not run |
| the planted faults alone (the quad's and mirror_ratio on each kit), at e586a27 | `signoff run signoff/primitives-K.toml --only faults -j 4`, both at once | SKY130 66 s, SG13G2 56 s (faults group) | not run |
| CI on a fresh clone with shared/ beside it, empty HOME, with the pair and mirror (634 tests, both configurations whole with two faults each), at fffa3a3 | the same | 146.7 s wall, 322 s CPU | 197.0 s wall, 258 s CPU (`taskset -c 0,1`) |
| CI on a fresh clone with shared/ beside it, empty HOME, with the resistor arrays, the pair in a double ring and the ring check (803 tests; `make rings` on 14 instances; both configurations whole, seven cells each, three faults each), at 42d2928 | the same | 180.7 s wall, 413 s CPU | 296.3 s wall, 423 s CPU (`taskset -c 0,1`) |
| CI on a fresh clone with shared/ beside it, empty HOME, with the spirals (919 tests; `make spirals` on both instances, one drawn in `klayout -zz`; both configurations whole, eight cells each, four faults each), at 98a557b | the same | 207.4 s wall, 417 s CPU | 296.4 s wall, 419 s CPU (`taskset -c 0,1`) |
| build of the up-mixer's vi_converter and load on SKY130 (2026-12-23, at 0c12cf3) | `make -B build/gds/upmixer-sky130/vi_converter.gds build/gds/upmixer-sky130/load.gds` | 0.8 s wall | not run |
| drc, lvs and pex of vi_converter and load (80 and 12 devices extracted), same commit | `signoff run signoff/upmixer-sky130.toml --only drc,lvs,pex -j 8` | 8.5 s wall, 17.1 s CPU | not run |
| `signoff run` whole on upmixer-sky130 (the two cells' layout checks; the vi bench on the extracted converter at three corners and at 1.8 V; the block's rows on the schematic, conv at 40 samples), on the tree of 0c12cf3 | `signoff run signoff/upmixer-sky130.toml -j 4` | 108.3 s wall, 393 s CPU | not run |
| CI on a fresh clone with shared/ beside it, empty HOME, with upmixer-sky130 judged whole beside both primitives configurations (1051 tests), at 338e225 | the same | 235.0 s wall, with two `signoff sim` runs of the vi bench at -j 2 beside it | not run |

Budget in core-minutes (architecture, section 9): with the pair and mirror, primitives-sky130 takes
about 2.4 core-minutes of `signoff run` (143.7 s of CPU) and primitives-sg13g2 about 2.2 (131.3 s),
far inside the CI budget of 60 minutes on 8 cores and 120 minutes on 2. Before, with the quads alone,
they took 0.3 (15.7 s) and 0.5 (30.1 s).
With the resistor arrays and the pair in a double ring the whole CI takes 413 s of CPU (6.9
core-minutes, the fresh-clone row at 42d2928), of which pytest is 83 s of wall time.
The up-mixer's budget (T, one conv run of the extracted core, at most 45 s) is not measured yet: the
first up-mixer issue times the conv bench on both kits before layout (review finding R12).

## Cost of one conv run

We time the three-tone conv deck before layout, on a netlist of the size that extraction will
give, so that the device count N can still be set from the budget (architecture, section 9).
Runs of 2026-12-22 at commit 7a7f923, one ngspice 45 thread each, at most two at a time on the
8-core machine (load average 0.3 to 2.2 from other work), corner tt.

### The deck and its measure

`python -m sibrf.sizing.conv --kit K --core NETLIST [--bench conv264] [--fixed-step 0.5e-12] [--run NAME]`
writes build/sizing/K/NAME/conv.sp, runs it and prints the figures of `sibrf.bench.fft`.

- The models are loaded once. The three LO tones are set by `alter` of the four LO sources
  (tones from `.csparam`), with no `reset` and no `alterparam`.
- Each tone runs 1 ns of guard and one baseband period (11.364 ns; conv264 3.788 ns) at 4 ps
  maximum step. The tran runs 10 ps past the window, because `$&` passes six digits to `tran`.
- `rated_load` is attached on RFP and RFN, the spiral model from LP and LN to VDD, the reference
  current from VDD into IBIAS. The record holds vout = v(rfp) - v(rfn) and idd = -i(vvdd).
- The fft module resamples each window by linear interpolation onto 4096 uniform points (a power
  of two; 2.8 ps apart at 88 MHz, 0.92 ps at 264 MHz) and reads the bins of a rectangular-window FFT.

### The expected extracted view

`python -m sibrf.sizing.expand NETLIST --kit K --out VIEW` writes the view and prints its counts.

| item | rule |
|---|---|
| fingers | a unit of nf (SKY130) or ng (SG13G2) fingers becomes nf instances of W/nf, and a SKY130 finger gets as = ad = 0.29 um x W and ps = pd = 2 (W + 0.29 um) (SG13G2 leaves them to the model) |
| transistor dummies | units of one model, L, finger width, finger count and body form a row when a drain or source net inside the block joins them or when two nets of one such group drive their gates, a group of four devices (the quad) takes two rows, and each row end gets one dummy unit with all its fingers |
| resistor dummies | units of one model, W and L in one group form an array with one dummy unit at each end |
| wire RC | each unit terminal but the body reaches its net through a pi of 20 um of 0.5 um metal2, 5.0 ohm and 1.69 fF on SKY130 and 3.5 ohm and 1.57 fF on SG13G2 (typical values of the kits' Magic extraction rules) |

N counts every transistor finger and dummy; resistors are counted apart. On the sizing netlists
(copies of build/sizing/K/upmixer_core.spice as `python -m sibrf.sizing.upmixer --kit K` wrote
them, not yet committed):

| kit | N | of it dummies | resistor units (dummies) | wire R | the sizing's own count |
|---|---|---|---|---|---|
| SKY130 | 300 | 80 | 20 (8) | 333 | 292 (72 dummies) |
| SG13G2 | 584 | 164 | 16 (8) | 361 | 508 (88 dummies) |

The sizing counts two dummy fingers at each end of a converter row; we count a whole dummy unit,
as the pair's pattern D A B B A D places it, and give the three bias devices rows of their own.

### T as a function of N

T is the wall time of one run (`wall_s` of the command above); ngspice's own `rusage time`
gives the analysis time. The stand-ins are a degenerated Gilbert cell per path (input pair, tail
mirror, quad) written at unit level with 1 to 19 fingers per unit and expanded by the same
command. They are not committed. Every run takes the spiral model designs/upmixer/K/spiral.spice;
the sizing netlists take designs/upmixer/K/sizes.spice.

| kit | netlist | N | T (s) | analysis (s) |
|---|---|---|---|---|
| SKY130 | stand-in | 160 | 14.7 | 10.2 |
| SKY130 | stand-in | 268 | 24.1 | 19.0 |
| SKY130 | sizing, expanded | 300 | 27.5 | 22.9 |
| SKY130 | stand-in | 556 | 43.9 | 36.6 |
| SKY130 | sizing, expanded, conv264 | 300 | 13.0 | 8.4 |
| SG13G2 | stand-in | 196 | 28.9 | 28.5 |
| SG13G2 | stand-in | 412 | 55.8 | 54.9 |
| SG13G2 | sizing, expanded | 584 | 79.1 | 78.0 |
| SG13G2 | stand-in | 808 | 117.8 | 116.4 |
| SG13G2 | sizing, expanded, conv264 | 584 | 31.9 | 30.8 |

A straight-line fit gives T = 4.4 s + 7.2 s x N/100 on SKY130 and T = -1.7 s + 14.7 s x N/100 on
SG13G2 (residuals under 3 s). The plan's probe figure (4.7 s + 20 s x N/50) predicts 125 s at
N = 300 on SKY130; this deck takes 27.5 s.

Model load, from the sizing deck at N = 300 and 584 with every `tran` removed (`ngspice -b conv.sp`,
three runs each): SKY130 4.2 s (4.18, 4.20, 4.65), SG13G2 1.0 s. Of the SKY130 figure, 3.5 s is
`.lib sky130.lib.spice tt` itself: the same section's files given as `.include` lines load in 0.75 s
(three runs). Under signoff the models are its own, so T there may differ by that much.

### Step check

The sizing decks run once at 4 ps maximum step and once with `--fixed-step 0.5e-12` (0.5 ps
maximum step; T 179 s on SKY130, 505 s on SG13G2):

| figure | SKY130 4 ps | 0.5 ps | change | SG13G2 4 ps | 0.5 ps | change |
|---|---|---|---|---|---|---|
| gain_ch1_db | 1.5169 | 1.5202 | +0.0033 | 0.8517 | 0.8538 | +0.0021 |
| gain_ch2_db | 1.6487 | 1.6534 | +0.0047 | 0.9138 | 0.9165 | +0.0027 |
| gain_ch3_db | 1.5210 | 1.5284 | +0.0074 | 0.8134 | 0.8180 | +0.0046 |
| flatness_db | 0.1318 | 0.1332 | +0.0014 | 0.1004 | 0.0985 | -0.0019 |
| hd3_dbc | -39.713 | -39.673 | +0.040 | -35.615 | -35.616 | 0.000 |
| cs_dbc | 95.80 | 95.70 | -0.10 | 48.901 | 48.896 | -0.004 |
| sbr_dbc | 95.65 | 95.52 | -0.13 | 47.833 | 47.834 | 0.000 |
| idd_ma | 12.354 | 12.354 | 0.000 | 15.589 | 15.595 | +0.006 |

The stand-ins at N = 268 (SKY130) and 412 (SG13G2) moved by at most 0.007 dB in gain, 0.006 dB in
HD3 and 0.24 dB in cs and sbr (both near 90 dBc). So a 4 ps step reads the gains up to 0.007 dB
low.

### Critical path of CI

Each up-mixer configuration runs 46 conv and 3 to 6 conv264 runs (we take 6), and its faults
switch_w (40 conv runs), load_r and load_r_flatness (3 each); with lo_short, ring and spiral that
is six faults. We assume `signoff run -j 12`, so switch_w gets 12 / 6 = 2 slots. The build chain
(layout, DRC, LVS, extraction, tests) is not measured: no layout exists. Section 9 of the plan
leaves it about 20 minutes, so the simulation must fit in 40 minutes on 8 cores and in 100 on 2.
Path = (46 T + 6 T264) / cores + 40 T / slots, at the T and T264 of the table above.

| arrangement | cores | SKY130 (min) | SG13G2 (min) | CI simulation (min) | room left of 60 / 120 (min) |
|---|---|---|---|---|---|
| side by side (make -j2), half the cores each | 8 (4 each, 2 slots) | 5.6 + 9.2 = 14.8 | 16.0 + 26.4 = 42.3 | 42.3 | 17.7 |
| side by side | 2 (1 each, 1 slot) | 22.4 + 18.3 = 40.7 | 63.8 + 52.7 = 116.6 | 116.6 | 3.4 |
| one after the other, all cores | 8 (2 slots) | 2.8 + 9.2 = 12.0 | 8.0 + 26.4 = 34.3 | 46.3 | 13.7 |
| one after the other | 2 (2 slots) | 11.2 + 9.2 = 20.4 | 31.9 + 26.4 = 58.3 | 78.7 | 41.3 |

SKY130 at N = 300 fits everywhere. SG13G2 at N = 584 (T = 79.1 s) does not: side by side it takes
2.3 minutes past 40 on 8 cores and 16.6 past 100 on 2 cores, and one after the other 6.3 past 40
on 8 cores. Side by side on 2 cores, SG13G2 gets the second core once SKY130 ends, so the true
figure lies between the total work over two cores (84 minutes) and 116.6. The SG13G2 chain is
32.1 T on 8 cores and 88.4 T on 2 (side by side), so it fits at T <= 74.8 s and 67.9 s, that is
N <= 521 and 474 by the fit; one after the other on 8 cores it needs T(SKY130) + T(SG13G2) <= 92 s,
that is N <= 452 on SG13G2 beside SKY130 at 300. The plan's T <= 45 s holds SKY130 up to N = 560
and SG13G2 up to N = 318.

Not run: any `signoff` run of the conv bench (no up-mixer configuration exists), corners other
than tt and mismatch samples in the timing, the build chain, and a Magic extraction to check the
expanded view's count.

### The committed sizing

The sizes changed after the runs above (M1 and M2 in their own wells, wider SKY130 switches, SG13G2
fingers held to the model's 10 um). On the netlists that `make sizing` writes at the commit that
added this paragraph, expanded as above and run once each at tt with one thread, two at a time
(`python -m sibrf.sizing.conv --kit K --core build/sizing/K/upmixer_core_x.spice --sizes
designs/upmixer/K/sizes.spice --spiral designs/upmixer/K/spiral.spice --corner tt`):

| kit | fingers | N, one dummy finger per row end | N, expanded | T, expanded |
|---|---|---|---|---|
| SKY130 | 172 | 220 | 236 | 23.2 s |
| SG13G2 | 719 | 775 | 1105 | 185.5 s |

SKY130 keeps inside every arrangement of the critical path above. SG13G2 at T = 185.5 s needs
(46 x 185.5 + 6 x 70) / 4 + 40 x 185.5 / 2 = 2237 + 3710 s, about 99 minutes of simulation on
8 cores side by side (conv264 T taken as 70 s, not run), against 40. The fit predicts 112 s at N = 775,
the count with one dummy finger per row end, still 2.5 times the 45 s that the budget allows. The SG13G2 up-mixer does
not fit CI as sized; doc/upmixer-sizing.md says why and what would change it. The sizing now
reports N on the expanded view (`python -m sibrf.sizing.upmixer` writes it to
build/sizing/K/upmixer_core_x.spice), so the two counts are one.

## Fingers under load

The finger study's DC sweep (doc/upmixer-sizing.md, "Fingers") kept every finger of sizes.spice on
both kits, and each dummy became one finger; its gate study then split SKY130's M1 and M2 into two
fingers and the switches into six (N = 254, at the end of this section). The expected extracted view therefore shrinks from N = 212 to 190 on
SKY130 and from 1105 to 773 on SG13G2 (`python -m sibrf.sizing.expand` on the sizing's core netlist,
before at commit 072893d, after at 3aef545). The dummies are shorted on their own rail, so both
views give the same figures to every printed digit. One three-tone conv run at tt, one thread,
`python -m sibrf.sizing.conv --kit K --core VIEW --sizes designs/upmixer/K/sizes.spice --spiral
designs/upmixer/K/spiral.spice --corner tt [--max-step 10e-12]`, on 2026-12-23 at commit 3aef545:

| load beside the run | load average | step | SKY130 N = 212 | SKY130 N = 190 | SG13G2 N = 1105 | SG13G2 N = 773 |
|---|---|---|---|---|---|---|
| CI on a fresh clone (`.ci/run`, empty HOME), the four views at once from 60 s into it | 2.5 to 5.4 | 4 ps | 18.1 s | 16.6 s | 145.1 s | 97.3 s |
| CI on a fresh clone, two runs at once from 60 s into it | 1.0 to 1.7 | 10 ps | | 9.7 s | | 45.0 s |
| eight conv runs on 8 cores (three timed, five SKY130 runs in a loop) | 5.4 to 6.4 | 4 ps | | 17.4 s | | 113.5 s |
| the same | 5.4 to 6.4 | 10 ps | | | | 49.7 s |
| 24 conv runs on 8 cores (three timed, 21 SKY130 runs in a loop), the load of review Y1 | up to 22.6 | 4 ps | | 65.6 s | | 344.3 s |
| the same | up to 22.6 | 10 ps | | | | 164.7 s |

Today's CI holds the primitives' configurations alone and keeps the machine at a load of 1 to 5; the
CI runs beside these timings passed (946 tests, primitives-sg13g2 SIGNOFF PASS, primitives-sky130
SIGNOFF OPEN on its 'tool:' row), in 148 s wall for the first.

SKY130 at the chosen fingers takes 16.6 to 17.4 s as long as CI keeps one process per core, inside
the 45 s. Three processes per core (review Y1) make it 65.6 s, past 45 s, so the up-mixer
configurations must run `signoff run` with no more jobs than cores, not the -j 12 that the critical
path above assumed. SG13G2 at 4 ps takes 97 to 114 s, two to 2.5 times the budget.

### Step comparison on SG13G2

Because SG13G2 exceeds 45 s, the conv run of its N = 773 view at tt was repeated at 10 ps and at a
0.5 ps fixed step (`--fixed-step 0.5e-12`, 599.8 s), the two beside each other on a quiet machine
(10 ps 42.7 s there):

| figure | 0.5 ps | 4 ps | 10 ps | 10 ps less 0.5 ps | bound |
|---|---|---|---|---|---|
| gain_ch1_db | 1.4079 | 1.4054 | 1.3901 | -0.018 | 0.1 |
| gain_ch2_db | 1.2734 | 1.2691 | 1.2402 | -0.033 | 0.1 |
| gain_ch3_db | 0.8847 | 0.8773 | 0.8274 | -0.057 | 0.1 |
| flatness_db | 0.5232 | 0.5280 | 0.5628 | +0.040 | 0.1 |
| hd3_dbc | -42.794 | -42.826 | -42.975 | -0.18 | 0.5 |
| cs_dbc | 53.233 | 53.234 | 53.228 | -0.005 | 0.5 |
| sbr_dbc | 52.659 | 52.661 | 52.628 | -0.03 | 0.5 |

Every figure at 10 ps lies within its bound of the 0.5 ps run. The gains read low and flatness
high, on the rows' safe side. HD3 reads 0.18 dB better, so an HD3 row judged at 10 ps needs more
than 0.18 dB of margin. Carrier and image stay near 53 dBc at every step, because the 1 ns guard
does not let the SG13G2 converter settle (review P1); the step is not what limits them. Only tt and
the nominal die were run; ff_cold and the least of 40 samples are the SG13G2 fit issue's.

What the benches will use and the gap left: the SKY130 benches keep 4 ps (16.6 to 17.4 s). On
SG13G2, 10 ps with the 1 ns guard takes 45.0 to 49.7 s, up to 10% over the budget, and the guard
that lets the converter settle (6 ns, doc/upmixer-sizing.md) lengthens each tone's tran from 12.4
to 17.4 ns, which by the simulated time alone makes about 63 to 70 s. One continuous tran with a
single 6 ns lead-in and the tones stepped with continuous phase (plan section 5.3) would simulate
40.1 ns instead of 52.1, about 49 to 54 s by the same scaling; that is a hand estimate, not a run,
and whether a tone step needs settling of its own is not known. So SG13G2 stays over the budget by
about 10 to 20% with the single lead-in, and N must fall from 773 to about 600 or less. The SG13G2
fit issue sets SG13G2's final sizes from this sweep and these figures.

### At the gate study's fingers

The gate study (doc/upmixer-sizing.md, "The gates") brought SKY130's view to N = 254. The same
conv run at tt, 4 ps, at commit e8722b0, and SG13G2's view (N = 773; its follower's finger moved
from 9.82 to 9.825 um with the 5 nm grid) beside it:

| load beside the run | load average | SKY130 N = 254, 4 ps | SG13G2 N = 773, 4 ps | SG13G2 N = 773, 10 ps |
|---|---|---|---|---|
| CI on a fresh clone (960 tests, both configurations whole, passed in 153 s wall), the three runs at once from 60 s into it | 0.6 to 4.0 | 21.1 s | 104.3 s | 46.9 s |
| eight conv runs on 8 cores (one timed, seven SKY130 runs in a loop) | up to 3.7 when it ended, 40 s in | 22.6 s | | |
| 24 conv runs on 8 cores (one timed, 23 in a loop) | 20.5 when it ended | 85.3 s | | |

SKY130 at N = 254 keeps within the 45 s at up to one process per core (21.1 and 22.6 s), and
passes it at three per core (85.3 s). The load averages of the two loop runs lag, since they
were read when the timed run ended.
