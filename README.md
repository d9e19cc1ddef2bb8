# sibrf

sibrf is a Python library of analog and RF layout primitives written in klayout.db, and the blocks
built from them on two open kits, SKY130 (sky130A) and SG13G2 (ihp-sg13g2). Its first block is an
I/Q direct-conversion up-mixer for Mode 1 of multiband OFDM UWB (Channels 1 to 3, LO 3,432, 3,960
and 4,488 MHz, baseband to 264 MHz). Instead of redrawing pairs, switching quads, resistor loads and
guard rings by hand for each tape-out, a designer calls a primitive with sizes and gets a layout
that is clean in DRC and LVS, with its pins labelled and its matching pattern written in the code.

What exists now: the kit layer of both kits (`sibrf.kits`: each draws its transistors, taps and via
stacks from its own rules), the unit-pattern placer (`sibrf.place`), and these primitives, each
with test instances in tests/cases on both kits, judged by signoff/primitives-K.toml:

| primitive | module | kits | test instances (tests/cases) | datasheet note |
|---|---|---|---|---|
| switching quartet, cross-quad | `sibrf.primitives.quad` | SKY130, SG13G2 | quad_K (on-resistance bench), quad_K_min | doc/quad-sky130.md, doc/quad-sg13g2.md |
| common-centroid differential pair | `sibrf.primitives.pair` | SKY130, SG13G2 | pair_1_K (offset and gm bench) | doc/pair.md |
| ratioed current mirror | `sibrf.primitives.mirror` | SKY130, SG13G2 | mirror_1to4_K (ratio bench) | doc/mirror.md |
| unit array under the three above (rows, buses, straps, single-finger dummies) | `sibrf.primitives.array` | SKY130, SG13G2 | through the three above | doc/pair.md |
| resistor array (res_high_po, rsil) | `sibrf.primitives.resistors` | SKY130, SG13G2 | res_50_K, res_ratio_K (value and ratio benches) | doc/resistors.md |
| guard rings and the ring manifest | `sibrf.primitives.ring`, check `sibrf.checks.rings` | SKY130, SG13G2 | pair_ring_K, and every instance's manifest (`make rings`) | doc/rings.md |
| MIM capacitor (sky130_fd_pr__cap_mim_m3_1) | `sibrf.primitives.mim`, maker `Sky130.mim` | SKY130 | cap_mim_sky130 (capacitance bench at each corner) | doc/mim.md |
| 2 nH planar spiral and its lumped model | `sibrf.primitives.spiral` (SKY130 met5), `sibrf.primitives.inductor2` (SG13G2, the kit's PCell), `sibrf.spiral_model`, check `sibrf.checks.spiral` | SKY130, SG13G2 | spiral_2n_K (`make spirals`) | doc/spiral.md |

A pair on SKY130 at the up-mixer's input size, written to a GDS (tests/test_readme.py runs this
block as it stands):

```python
from sibrf import kits
from sibrf.primitives import pair

kit = kits.get("sky130")
# M1 and M2: 4 units each of 5 fingers of 6.25 um, L = 0.5 um (sizes in nm), two rows xABABx/xBABAx
top = pair.make(kit, l=500, nf=5, wf=6250, units=4, name="my_pair")
kit.layout.write("my_pair.gds")
print(pair.netlist("sky130", l=500, nf=5, wf=6250, units=4, name="my_pair"))
```

The up-mixer's sizing on both kits: gm/Id tables (`sibrf.sizing.gmid`), the sizing itself
(`sibrf.sizing.upmixer`, writing designs/upmixer/K/sizes.spice and its hand figures, each group's
finger from the finger sweep through `sibrf.sizing.fingers`), the three-tone conv deck and its FFT
(`sibrf.sizing.conv`, `sibrf.bench.fft`) and the expected extracted view for timing
(`sibrf.sizing.expand`); design note doc/upmixer-sizing.md. The up-mixer on SKY130 at schematic
level: xschem schematics bound to sizes.spice (designs/upmixer/sky130), the conv, conv264 and ac
benches as xschem testbenches with their signoff and CACE tops (benches/sky130), and its
configuration signoff/upmixer-sky130.toml; after `make`, `signoff sim signoff/upmixer-sky130.toml
conv conv264 ac --schematic` runs its benches on the schematic (datasheet note
doc/upmixer-sky130.md). Its first layout cells, the VI converter and the tuned load, are drawn from
sizes.spice by `python -m sibrf.blocks.upmixer --kit sky130 --cell vi_converter|load` (routing by
role through `sibrf.route`) and judged in CI's whole run of that configuration with the
converter's own bench (vi); the core and the whole block are not laid out yet. Everything else of the plan is
listed, a row each, in signoff/pending.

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
    sibrf/blocks/        upmixer.py (command line), vi_converter.py, load.py: the up-mixer's cells from sizes.spice
    sibrf/route.py       buses, risers, channels and via stacks by routing role
    sibrf/extracted.py   wiring capacitance per net of an extracted netlist
    sibrf/checks/        rings.py: the ring check (GDS against the ring manifest); spiral.py: the spiral check (GDS against its model record)
    sibrf/sizing/        hand calculations: switch on-resistance, the pair's gm and offset, the mirror's ratio, resistor arrays, gm/Id tables, the up-mixer sizing, its conv deck and expanded view
    sibrf/spiral_model.py  the spiral's lumped pi model (Wheeler and current-sheet inductance)
    sibrf/bench/         fft.py: the conv figures from a record; vi.py: the converter's vi and vistep figures
    sibrf/view.py        pictures of layouts for the docs (`make views`)
    designs/             xschem schematics and symbols (upmixer/sky130), sizes.tcl binding them to sizes.spice; generated and committed: triode and gm/Id tables, spiral models, sizes.spice, hand figures
    tests/cases/         the project's test inputs: test instances (parameters, hand-written schematics)
    benches/K/           xschem testbenches (bench bodies) and the thin signoff and CACE tops that include them (sky130), ngspice decks (both kits)
    signoff/             configurations, equal copies of the locked limits, the pending list
    doc/                 datasheets, design notes with hand calculations, the review table (design_review.rst), timings, probes

build/ holds every generated layout, netlist and run, and is never committed.
