* pair_1_sg13g2: the common-centroid pair xABABx/xBABAx at the up-mixer's input pair M1, M2
* Each unit is ng = 8 gates of 9.72 um (w = 77.76 um in all), l = 0.5 um; suffixes a, b in the
* lower row, c, d in the upper.

.subckt pair_1_sg13g2 G1 G2 D1 D2 S VSS
* M1
XM1a D1 G1 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XM1b D1 G1 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XM1c D1 G1 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XM1d D1 G1 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8

* M2
XM2a D2 G2 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XM2b D2 G2 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XM2c D2 G2 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XM2d D2 G2 S VSS sg13_lv_nmos w=77.76u l=0.5u ng=8

* dummies at the row ends, wholly on VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XD2 VSS VSS VSS VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XD3 VSS VSS VSS VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
XD4 VSS VSS VSS VSS sg13_lv_nmos w=77.76u l=0.5u ng=8
.ends pair_1_sg13g2
