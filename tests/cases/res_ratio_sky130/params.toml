# Test instance of the ratioed resistor array on SKY130 (sibrf.primitives.resistors): R_B = 2 R_A
# from two and four units in series, interdigitated about one centre, at the unit of the up-mixer's
# degeneration resistor (designs/upmixer/sky130/sizes.spice: rdeg_w, rdeg_l).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sky130"
cell = "res_ratio_sky130"
kind = "res_high_po"

# Unit width (one of the kind's fixed widths) and length of the resistor marker, nm.
w_nm = 2850
l_nm = 3950
# Two units of A and four of B in one row, a dummy at each end.
pattern = "xBABBABx"
ports = ["A1", "A2", "B1", "B2", "VSS"]

[letters]
A = {connect = "series", ends = ["A1", "A2"]}
B = {connect = "series", ends = ["B1", "B2"]}
