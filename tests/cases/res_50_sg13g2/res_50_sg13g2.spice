* res_50_sg13g2: two rsil units in parallel between P and N, row xAAx
* Each unit is w = 2 um, l = 26.24 um; suffixes a, b from the left. The body terminal is the substrate (VSS).
* The dummies at the row ends have both heads on VSS, so LVS drops them, and they are left out here.

.subckt res_50_sg13g2 P N VSS
* A
XRAa P N VSS rsil w=2u l=26.24u
XRAb P N VSS rsil w=2u l=26.24u
.ends res_50_sg13g2
