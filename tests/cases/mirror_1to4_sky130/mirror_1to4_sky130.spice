* mirror_1to4_sky130: ratioed current mirror 1:4, test instance of sibrf.primitives.mirror
* Hand-written from params.toml beside it; tests/test_mirror_schematic.py holds the two together.
* W is the total width of the nf fingers (the kit's spinit sets ngbehavior=hsa).

.subckt mirror_1to4_sky130 REF OUT S VSS
* reference, diode-connected
XMA REF REF S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1

* output, 4 units
XMBa OUT REF S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1
XMBb OUT REF S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1
XMBc OUT REF S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1
XMBd OUT REF S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1

* dummies at the row ends
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=19.82 nf=1
.ends mirror_1to4_sky130
