# Test instance of the cross-quad switching quartet on SG13G2 at the smallest sizes the kit draws:
# one finger of 300 nm (Cnt.a + 2 Cnt.c, the narrowest Activ that holds a contact) and 130 nm
# (Gat.a1) per unit, so the gate strip is at its narrowest and both rows' gate stubs of a column
# share one x. Layout only (DRC, LVS, extraction); the on-resistance rows are the quad_sg13g2
# instance's. Schematic: quad_sg13g2_min.spice beside it.
kit = "sg13g2"
cell = "quad_sg13g2_min"

# Gate length of every switch, nm.
l_nm = 130
# Fingers per unit device; each switch is `units` unit devices, one per row.
nf = 1
units = 2
# Finger width of each switch, nm (W of a switch = units * nf * wf).
[wf_nm]
M11 = 300
M12 = 300
M13 = 300
M14 = 300
