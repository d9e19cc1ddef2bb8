# MIM capacitor (SKY130)

`Sky130.mim(w, l)` draws one sky130_fd_pr__cap_mim_m3_1: a capm box of w x l (what Magic extracts
as W and L) over a met3 bottom plate that encloses it by 0.14 um (capm.3), the top plate contacted
to met4 through an array of via3 that the capm encloses by 0.14 um (capm.4). Its terminals are
`top` (met4) and `bottom` (met3). The top plate comes first in the schematic's line, as signoff's
LVS asks. Sizes under capm.1 (1 um) or off the 5 nm grid are refused before anything is drawn.
The primitive sibrf.primitives.mim draws one MIM with its pins TOP (met4) and BOT (met3), and the
load of the up-mixer draws its two tuning MIMs with the same maker.

![cap_mim_sky130](cap_mim_sky130.png)

## Test instance and rows

tests/cases/cap_mim_sky130 is one MIM at the load's tuning size, 13.96 x 13.96 um
(designs/upmixer/sky130/sizes.spice), with a hand-written schematic. It has no substrate tie and
needs no ring. benches/sky130/mim.sp drives TOP with 1 V of ac at 10 MHz over BOT at ground and
prints the capacitance. Rows c_mim_tt, c_mim_ss_hot and c_mim_ff_cold of
signoff/primitives-sky130.toml hold it at each corner.

The hand figure (`Sky130.mim_farad`) is the continuous model card's
ca (w + dw) (l + dw), with ca 2.00, 2.23 and 1.78 fF/um^2 and dw 0.150, 0.245 and 0.055 um at the
typical, high and low cap corners. tests/test_mim.py holds it to ngspice on the model card at
three sizes and three corners.

| figure (fF) | tt | ss_hot | ff_cold |
|---|---|---|---|
| hand, model card | 398.18 | 449.97 | 349.63 |
| simulated on the extracted cell | 417.72 | 469.51 | 369.17 |
| row window | 390.2 to 426.1 | 441.0 to 478.9 | 342.6 to 376.6 |

Run: `signoff sim signoff/primitives-sky130.toml mim -j 2` on the tree of commit 0c12cf3. Magic's
netlist adds 19.5 fF at every corner. Of it, 17.6 fF is met4 over met3 between the plates, which
Magic counts although the capm lies between them, and 1.9 fF is the top plate to the substrate.
The window runs from the model's figure less 2 % to the extracted figure plus 2 %. The next corner
lies at least 11 % away, so a swapped cap corner fails, and so does a factor of 2.

The ring check reads a via3 over capm as landing on the top plate, not on the met3 under it
(`PLATE_CUTS` of the kit), so a MIM does not join its plates in the check's nets.
