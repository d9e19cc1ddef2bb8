# Test instance of the cross-quad switching quartet on SKY130 at the smallest sizes the kit draws:
# one finger of 420 nm (difftap.2) and 150 nm (poly.1a) per unit, so the gate strip is at its
# narrowest and both rows' gate stubs of a column share one x. Layout only (DRC, LVS, extraction);
# the on-resistance rows are the quad_sky130 instance's. Schematic: quad_sky130_min.spice beside it.
kit = "sky130"
cell = "quad_sky130_min"

l_nm = 150
nf = 1
units = 2

[wf_nm]
M11 = 420
M12 = 420
M13 = 420
M14 = 420
