* quad_sky130_min: schematic of the cross-quad switching quartet at the kit's smallest sizes, the
* second SKY130 test instance of sibrf.primitives.quad (layout checks only).
* Hand-written SPICE, kept apart from the layout code; it must agree with params.toml beside it
* (each switch: 2 units, one per row, each one finger W = 0.42 um, L = 0.15 um).
* Ports: LOP LON S1 S2 OUTP OUTN VSS
*   M11: drain OUTP, gate LOP, source S1      M12: drain OUTN, gate LON, source S1
*   M13: drain OUTP, gate LON, source S2      M14: drain OUTN, gate LOP, source S2
* The four dummy units (gate, source, drain and body on VSS) are left out: netgen drops shorted
* dummies (the quad_sky130 instance lists its own and matches either way).

.subckt quad_sky130_min LOP LON S1 S2 OUTP OUTN VSS
XM11a OUTP LOP S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM11b OUTP LOP S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM12a OUTN LON S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM12b OUTN LON S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM13a OUTP LON S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM13b OUTP LON S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM14a OUTN LOP S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM14b OUTN LOP S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
