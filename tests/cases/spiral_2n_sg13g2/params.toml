# Test instance of the SG13G2 spiral (sibrf.primitives.inductor2): the kit's inductor2 at the
# up-mixer's design point (designs/upmixer/sg13g2/spiral.toml), in a substrate tie ring on SUB.
# The layout generator reads this file; the schematic beside it is written apart from the layout code.
kit = "sg13g2"
cell = "spiral_2n_sg13g2"

# turns; width, spacing and inner size across the flats, um
n = 3
w = 4.0
s = 2.1
d = 101.0
