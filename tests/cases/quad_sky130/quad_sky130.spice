* quad_sky130: schematic of the cross-quad switching quartet (Gilbert quad), the SKY130 test instance
* of sibrf.primitives.quad.
* Hand-written SPICE, kept apart from the layout code: nothing in sibrf writes or reads this file.
* It must agree with tests/cases/quad_sky130/params.toml (l_nm, nf, units, wf_nm per switch);
* tests/test_quad_schematic.py holds the two to each other.
*
* Ports: LOP LON S1 S2 OUTP OUTN VSS
*   M11: drain OUTP, gate LOP, source S1      M12: drain OUTN, gate LON, source S1
*   M13: drain OUTP, gate LON, source S2      M14: drain OUTN, gate LOP, source S2
* Each switch is 2 unit devices (suffix a: row 1, suffix b: row 2 of the cross-quad), each unit
* nf = 4 fingers of 1.0 um (W = 4 um total width per unit, 8 um per switch), L = 0.15 um, body VSS.
* W is the total width of all fingers (ngspice with the kit's `set ngbehavior=hsa`).
* No ad/as/pd/ps are given: the benches of this cell are DC (on-resistance), where junction areas do
* not enter; the extracted netlist carries the drawn ones.

.subckt quad_sky130 LOP LON S1 S2 OUTP OUTN VSS
XM11a OUTP LOP S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XM11b OUTP LOP S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XM12a OUTN LON S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XM12b OUTN LON S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XM13a OUTP LON S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XM13b OUTP LON S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XM14a OUTN LOP S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XM14b OUTN LOP S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4

* Dummies: 4 units (2 per row, at the row ends), each nf = 4 fingers of 1.0 um; gate, source, drain
* and body on VSS. They carry no current; drop this block if netgen drops shorted dummies.
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
.ends quad_sky130
