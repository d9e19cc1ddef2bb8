* res_50_sky130: four res_high_po units of W = 5.73 um, L = 2.18 um in parallel, one row xAAAAx
* Each unit's lower head is on P and its upper head on N; the body sits on VSS, which is also the p+ ring.

.subckt res_50_sky130 P N VSS
* A
XRA1 P N VSS sky130_fd_pr__res_high_po_5p73 L=2.18 mult=1 m=1
XRA2 P N VSS sky130_fd_pr__res_high_po_5p73 L=2.18 mult=1 m=1
XRA3 P N VSS sky130_fd_pr__res_high_po_5p73 L=2.18 mult=1 m=1
XRA4 P N VSS sky130_fd_pr__res_high_po_5p73 L=2.18 mult=1 m=1
.ends res_50_sky130
