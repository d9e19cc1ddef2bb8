# Test instance of the pair in a double guard ring on SKY130 (sibrf.primitives.pair): the p+ ring on
# VSS inside, an n+ ring in n-well on VDD outside. Small devices keep extraction fast.
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sky130"
cell = "pair_ring_sky130"

# Gate length, nm.
l_nm = 150
# Fingers per unit device and their width, nm.
nf = 2
wf_nm = 1000
# Unit devices of each of M1 and M2, one in each of the two rows.
units = 2
# Rings from inside out.
rings = [{kind = "ptap", net = "VSS"}, {kind = "ntap", net = "VDD"}]
