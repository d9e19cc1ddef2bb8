# Test instance of the common-centroid differential pair on SKY130 (sibrf.primitives.pair), at the
# up-mixer's input pair M1, M2 (designs/upmixer/sky130/sizes.spice: input_l, input_wf, input_nf, input_units).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sky130"
cell = "pair_1_sky130"

# Gate length, nm.
l_nm = 500
# Fingers per unit device and their width, nm.
nf = 1
wf_nm = 31250
# Unit devices of each of M1 and M2, half in each of the two rows.
units = 4
