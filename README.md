# sibrf

sibrf is a Python library of analog and RF layout primitives written in klayout.db, and the blocks
built from them on two open kits, SKY130 (sky130A) and SG13G2 (ihp-sg13g2). Its first block is an
I/Q direct-conversion up-mixer for Mode 1 of multiband OFDM UWB (Channels 1 to 3, LO 3,432, 3,960
and 4,488 MHz, baseband to 264 MHz). Instead of redrawing pairs, switching quads, resistor loads and
guard rings by hand for each tape-out, a designer calls a primitive with sizes and gets a layout
that is clean in DRC and LVS, with its pins labelled and its matching pattern written in the code.

What exists now: the kit layer of both kits (`sibrf.kits`: SKY130 and SG13G2, each drawing its
transistors, taps and via stacks from its own rules), the unit-pattern placer (`sibrf.place`) and the
Gilbert cell's switching quartet in a cross-quad (`sibrf.primitives.quad`), with two test instances
on each kit (tests/cases/quad_sky130 and quad_sg13g2 with an on-resistance bench, quad_sky130_min and
quad_sg13g2_min at the kits' smallest sizes); datasheet notes doc/quad-sky130.md and doc/quad-sg13g2.md.
The common-centroid differential pair (`sibrf.primitives.pair`, two rows of point-symmetric units)
and the ratioed current mirror (`sibrf.primitives.mirror`, one row interdigitated about its centre),
drawn by the same unit array as the quad (`sibrf.primitives.array`), each with a test instance on
each kit at the up-mixer's sizes (tests/cases/pair_1_K with an offset and gm bench,
mirror_1to4_K with a ratio bench); datasheet notes doc/pair.md and doc/mirror.md. Resistor arrays
(`sibrf.primitives.resistors`: unit resistors of the kit, sky130_fd_pr__res_high_po at its fixed widths
and rsil, in series or parallel by strapping, dummies at both ends, two letters interdigitated about
the centre), with a 50 ohm array and a 1:2 array on each kit (tests/cases/res_50_K, res_ratio_K, with
resistance and ratio benches; hand figures `python -m sibrf.sizing.resistors PARAMS`; doc/resistors.md).
Guard rings (`sibrf.primitives.ring`: p+ on VSS and n+ in n-well on VDD, single or nested), the ring
manifest that every generator writes beside its GDS (build/gds/CELL.rings.toml), and the ring check
`python -m sibrf.checks.rings GDS --manifest MANIFEST` (`make rings` runs it on every test instance),
with a pair in a double ring on each kit (tests/cases/pair_ring_K; doc/rings.md). The 2 nH planar spiral
(`sibrf.primitives.spiral`: sibrf's own square spiral on SKY130 met5 over met4, extracted as
sky130_fd_pr__res_generic_m5; the kit's inductor2 PCell on SG13G2, drawn inside `klayout -zz`), its stated
lumped model (`sibrf.spiral_model`) and the spiral check `python -m sibrf.checks.spiral GDS --model RECORD`
(`make spirals` runs it on both test instances), with a test instance on each kit (tests/cases/spiral_2n_K;
doc/spiral.md). The up-mixer's sizing on both kits: gm/Id
tables (`sibrf.sizing.gmid`), the spiral's lumped model (`sibrf.spiral_model`), the sizing itself
(`sibrf.sizing.upmixer`, writing designs/upmixer/K/sizes.spice and its hand figures), the
three-tone conv deck and its FFT (`sibrf.sizing.conv`, `sibrf.bench.fft`) and the expected
extracted view for timing (`sibrf.sizing.expand`); design note doc/upmixer-sizing.md. The up-mixer
on SKY130 at schematic level: xschem schematics bound to sizes.spice (designs/upmixer/sky130), the
conv, conv264 and ac benches as xschem testbenches with their signoff and CACE tops (benches/sky130),
and its configuration signoff/upmixer-sky130.toml, which stays out of CI's whole run until the
layout exists; after `make`, `signoff sim signoff/upmixer-sky130.toml conv conv264 ac --schematic`
runs its benches on the schematic (datasheet note doc/upmixer-sky130.md). Everything else of the plan is listed, a row
each, in signoff/pending.

## The two commands

On a fresh machine of the project's kind (the tools below on PATH, `$PDK_ROOT` set):

    make          # set up the venv, write the sizing (tables, models, sizes), netlist the schematics and bench bodies, build every layout, run `signoff run` on every configuration
    make test     # the same, then pytest, the ring check and the spiral check on the test instances, then `signoff run` whole on every configuration; CI runs this

`.ci/run` installs what it uses and calls `make test`.

## Tools the project needs

- `signoff`, the project's sign-off command (DRC, LVS, extraction and the specification's rows over
  corners and mismatch). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every
  failing item is on signoff/pending, which is not signed off.
- From the machine image, used where they lie: KLayout 0.30, Magic, Netgen, ngspice 45, xschem, and
  the kits under `$PDK_ROOT`.
- Into the project's venv (.venv) from PyPI: klayout, numpy, pytest. The plan also names cace and
  matplotlib; they come with the parts that import them (the CACE datasheet is not built yet).

## Layout

    sibrf/kits/          kit layer: layers, rules (named after the kit's rules), device makers
    sibrf/place.py       unit patterns ("xABCDx/xDCBAx"), centroids, interdigitation, dummies
    sibrf/primitives/    array.py (unit rows, buses, straps), quad.py (switching quartet), pair.py, mirror.py,
                         resistors.py (resistor arrays), ring.py (guard rings and the ring manifest),
                         spiral.py (the planar spiral), inductor2.py (SG13G2: the kit's PCell and its own extracted netlist)
    sibrf/checks/        rings.py: the ring check (GDS against the ring manifest); spiral.py: the spiral check (GDS against its model record)
    sibrf/sizing/        hand calculations: switch on-resistance, the pair's gm and offset, the mirror's ratio, resistor arrays, gm/Id tables, the up-mixer sizing, its conv deck and expanded view
    sibrf/spiral_model.py  the spiral's lumped pi model (Wheeler and current-sheet inductance)
    sibrf/bench/         fft.py: the conv figures from a record
    sibrf/view.py        pictures of layouts for the docs (`make views`)
    designs/             xschem schematics and symbols (upmixer/sky130), sizes.tcl binding them to sizes.spice; generated and committed: triode and gm/Id tables, spiral models, sizes.spice, hand figures
    tests/cases/         the project's test inputs: test instances (parameters, hand-written schematics)
    benches/K/           xschem testbenches (bench bodies) and the thin signoff and CACE tops that include them (sky130), ngspice decks (both kits)
    signoff/             configurations, equal copies of the locked limits, the pending list
    doc/                 datasheets, design notes with hand calculations, the review table (design_review.rst), timings, probes

build/ holds every generated layout, netlist and run, and is never committed.
