# Test instance of the ratioed current mirror on SKY130 (sibrf.primitives.mirror), from the unit of
# the up-mixer's mirror M3 (designs/upmixer/sky130/sizes.spice: mirror_l, mirror_wf, mirror_nf).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sky130"
cell = "mirror_1to4_sky130"

# Gate length, nm.
l_nm = 500
# Fingers per unit device and their width, nm.
nf = 1
wf_nm = 19820
# Unit devices of the reference MA (diode) and of the output MB.
ratio = [1, 4]
