* pair_ring_sky130: the common-centroid pair xABx/xBAx in a double guard ring
* Each unit is nf = 2 fingers of 1 um (W = 2 um), L = 0.15 um; suffix a in the lower row, b in the upper.
* VSS is the p+ ring and the bodies; VDD is the n+ ring in its n-well, which holds no device.

.subckt pair_ring_sky130 G1 G2 D1 D2 S VSS VDD
* M1
XM1a D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XM1b D1 G1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2

* M2
XM2a D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XM2b D2 G2 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2

* dummies at the row ends, wholly on VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
.ends pair_ring_sky130
