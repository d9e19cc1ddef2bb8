# Test instance of the resistor array on SKY130 (sibrf.primitives.resistors): a 50 ohm resistor of
# four res_high_po units in parallel, at the width of the up-mixer's load unit (designs/upmixer/sky130/
# sizes.spice: rload_w, rload_parallel), with the length set for 50.03 ohm at tt and 27 C as extracted
# (49.06 ohm by the model alone and 0.97 ohm of wiring: python -m sibrf.sizing.resistors).
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sky130"
cell = "res_50_sky130"
kind = "res_high_po"

# Unit width (one of the kind's fixed widths) and length of the resistor marker, nm.
w_nm = 5730
l_nm = 2180
# Four units of A between a dummy at each end.
pattern = "xAAAAx"
ports = ["P", "N", "VSS"]

[letters]
A = {connect = "parallel", ends = ["P", "N"]}
