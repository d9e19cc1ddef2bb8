# Test instance of the pair in a double guard ring on SG13G2 (sibrf.primitives.pair): the p+ ring on
# VSS inside, an n+ ring in NWell on VDD outside. Small devices keep extraction fast.
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sg13g2"
cell = "pair_ring_sg13g2"

# Gate length, nm.
l_nm = 130
# Fingers per unit device and their width, nm.
nf = 2
wf_nm = 1000
# Unit devices of each of M1 and M2, one in each of the two rows.
units = 2
# Rings from inside out.
rings = [{kind = "ptap", net = "VSS"}, {kind = "ntap", net = "VDD"}]
