# Test instance of the ratioed 1:2 resistor array on SG13G2 (sibrf.primitives.resistors) at the
# up-mixer's degeneration unit (designs/upmixer/sg13g2/sizes.spice: rdeg_w, rdeg_l): R_A of two units
# and R_B of four, each in series, interleaved about the row's centre.
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sg13g2"
cell = "res_ratio_sg13g2"
kind = "rsil"

# Unit body width and length, nm.
w_nm = 500
l_nm = 46330

# One row, a dummy at each end; A and B share one centroid.
pattern = "xBABBABx"
ports = ["A1", "A2", "B1", "B2", "VSS"]

[letters]
A = {connect = "series", ends = ["A1", "A2"]}
B = {connect = "series", ends = ["B1", "B2"]}
