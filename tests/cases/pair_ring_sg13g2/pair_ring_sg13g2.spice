* pair_ring_sg13g2: the common-centroid pair xABx/xBAx in a double guard ring
* Each unit is ng = 2 gates of 1 um (w = 2 um), l = 0.13 um; suffix a in the lower row, b in the upper.
* VSS is the p+ ring and the bodies; VDD is the n+ ring in its NWell, which holds no device.

.subckt pair_ring_sg13g2 G1 G2 D1 D2 S VSS VDD
* M1
XM1a D1 G1 S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM1b D1 G1 S VSS sg13_lv_nmos w=2u l=0.13u ng=2

* M2
XM2a D2 G2 S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2b D2 G2 S VSS sg13_lv_nmos w=2u l=0.13u ng=2

* dummies at the row ends, wholly on VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XD2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XD3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XD4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends pair_ring_sg13g2
