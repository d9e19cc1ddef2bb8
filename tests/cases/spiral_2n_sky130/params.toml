# Test instance of the planar spiral on SKY130 (sibrf.primitives.spiral) at the up-mixer's 2 nH design
# point (designs/upmixer/sky130/spiral.toml). The layout generator reads this file; the schematic beside
# it is written apart from the layout code.
kit = "sky130"
cell = "spiral_2n_sky130"

# turns, width, spacing and inner size across the flats, um
n = 4
w = 4.0
s = 2.0
d = 54.0
