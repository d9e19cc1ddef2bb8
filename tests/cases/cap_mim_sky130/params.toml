# Test instance of the MIM capacitor on SKY130 (sibrf.primitives.mim): one sky130_fd_pr__cap_mim_m3_1
# at the size of the up-mixer's tuning MIM (designs/upmixer/sky130/sizes.spice: ctune_w, ctune_l).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sky130"
cell = "cap_mim_sky130"

# The capm box, which Magic extracts as W and L, nm.
w_nm = 13960
l_nm = 13960
