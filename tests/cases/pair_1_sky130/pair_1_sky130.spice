* pair_1_sky130: the common-centroid pair xABABx/xBABAx at the up-mixer's input pair M1, M2
* Each unit is nf = 5 fingers of 6.25 um (W = 31.25 um), L = 0.5 um; suffixes a, b in the lower row, c, d in the upper.

.subckt pair_1_sky130 G1 G2 D1 D2 S VSS
* M1
XM1a D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XM1b D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XM1c D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XM1d D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5

* M2
XM2a D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XM2b D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XM2c D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XM2d D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5

* dummies at the row ends, wholly on VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=31.25 nf=5
.ends pair_1_sky130
