* res_ratio_sg13g2: R_A of two rsil units and R_B of four, each in series, row xBABBABx
* Each unit is w = 0.5 um, l = 46.33 um; suffixes a, b, ... from the left. The body terminal is the
* substrate (VSS). A series chain turns at every unit, so its joins alternate between the upper and
* the lower heads. The dummies at the row ends have both heads on VSS, so LVS drops them, and they are
* left out here.

.subckt res_ratio_sg13g2 A1 A2 B1 B2 VSS
* A: A1, slot 3, slot 6, A2
XRAa A1 A_J1 VSS rsil w=0.5u l=46.33u
XRAb A2 A_J1 VSS rsil w=0.5u l=46.33u

* B: B1, slot 2, slot 4, slot 5, slot 7, B2
XRBa B1 B_J1 VSS rsil w=0.5u l=46.33u
XRBb B_J2 B_J1 VSS rsil w=0.5u l=46.33u
XRBc B_J2 B_J3 VSS rsil w=0.5u l=46.33u
XRBd B2 B_J3 VSS rsil w=0.5u l=46.33u
.ends res_ratio_sg13g2
