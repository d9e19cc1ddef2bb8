# Test instance of the 50 ohm resistor array on SG13G2 (sibrf.primitives.resistors): two rsil units in
# parallel, near the up-mixer's load unit (designs/upmixer/sg13g2/sizes.spice: rload_w, rload_l,
# rload_parallel), with the length set so that the pair reads 50.00 ohm at tt and 27 C as extracted
# (47.72 ohm by the model alone; Magic's contacts and wiring in place of the model's heads add 2.29
# ohm: python -m sibrf.sizing.resistors).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sg13g2"
cell = "res_50_sg13g2"
kind = "rsil"

# Unit body width and length, nm.
w_nm = 2000
l_nm = 26240

# One row, a dummy at each end.
pattern = "xAAx"
ports = ["P", "N", "VSS"]

[letters]
A = {connect = "parallel", ends = ["P", "N"]}
