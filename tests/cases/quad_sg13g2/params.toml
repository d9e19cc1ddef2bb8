# Test instance of the cross-quad switching quartet on SG13G2 (sibrf.primitives.quad).
# The layout generator reads this file; the schematic beside it (quad_sg13g2.spice) is written apart
# from the layout code and must agree with these sizes.
kit = "sg13g2"
cell = "quad_sg13g2"

# Gate length of every switch, nm.
l_nm = 130
# Fingers per unit device; each switch is `units` unit devices, one per row.
nf = 4
units = 2
# Finger width of each switch, nm (W of a switch = units * nf * wf).
[wf_nm]
M11 = 1000
M12 = 1000
M13 = 1000
M14 = 1000
