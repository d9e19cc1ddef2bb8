# Test instance of the common-centroid differential pair on SKY130 (sibrf.primitives.pair), at the
# up-mixer's input pair M1, M2 (designs/upmixer/sky130/sizes.spice: input_l, input_units, and the
# unit's W of input_nf x input_wf, here in five fingers of 6.25 um instead of one of 31.25 um:
# Magic's resistance extraction joins a finger's source at one point, and one 31.25 um finger read
# gm 25% low, doc/pair.md).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sky130"
cell = "pair_1_sky130"

# Gate length, nm.
l_nm = 500
# Fingers per unit device and their width, nm.
nf = 5
wf_nm = 6250
# Unit devices of each of M1 and M2, half in each of the two rows.
units = 4
