# Test instance of the ratioed current mirror on SG13G2 (sibrf.primitives.mirror), from the unit of
# the up-mixer's mirror M3 (designs/upmixer/sg13g2/sizes.spice: mirror_l, mirror_wf, mirror_nf).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sg13g2"
cell = "mirror_1to4_sg13g2"

# Gate length, nm.
l_nm = 500
# Fingers per unit device and their width, nm.
nf = 4
wf_nm = 8920
# Unit devices of the reference MA (diode) and of the output MB.
ratio = [1, 4]
