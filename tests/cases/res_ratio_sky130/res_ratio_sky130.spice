* res_ratio_sky130: R_B = 2 R_A from units of W = 2.85 um, L = 3.95 um in series, one row xBABBABx
* Units are numbered from the left within each letter; B12 joins B's first and second unit, and so on.
* The bodies sit on VSS, which is also the p+ ring.

.subckt res_ratio_sky130 A1 A2 B1 B2 VSS
* A: A1, A12, A2
XRA1 A1 A12 VSS sky130_fd_pr__res_high_po_2p85 L=3.95 mult=1 m=1
XRA2 A2 A12 VSS sky130_fd_pr__res_high_po_2p85 L=3.95 mult=1 m=1

* B: B1, B12, B23, B34, B2
XRB1 B1 B12 VSS sky130_fd_pr__res_high_po_2p85 L=3.95 mult=1 m=1
XRB2 B23 B12 VSS sky130_fd_pr__res_high_po_2p85 L=3.95 mult=1 m=1
XRB3 B23 B34 VSS sky130_fd_pr__res_high_po_2p85 L=3.95 mult=1 m=1
XRB4 B2 B34 VSS sky130_fd_pr__res_high_po_2p85 L=3.95 mult=1 m=1
.ends res_ratio_sky130
