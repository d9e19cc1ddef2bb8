* quad_sg13g2: schematic of the cross-quad switching quartet (Gilbert quad), the SG13G2 test instance
* of sibrf.primitives.quad.
* Hand-written SPICE, kept apart from the layout code: nothing in sibrf writes or reads this file.
* It must agree with tests/cases/quad_sg13g2/params.toml (l_nm, nf, units, wf_nm per switch);
* tests/test_quad_schematic.py holds the two to each other.
*
* Ports: LOP LON S1 S2 OUTP OUTN VSS
*   M11: drain OUTP, gate LOP, source S1      M12: drain OUTN, gate LON, source S1
*   M13: drain OUTP, gate LON, source S2      M14: drain OUTN, gate LOP, source S2
* Each switch is 2 unit devices (suffix a: row 1, suffix b: row 2 of the cross-quad), each unit
* ng = 4 gates of 1.0 um (w = 4 um total width per unit, 8 um per switch), l = 0.13 um, body VSS.
* The parameters are those of the kit's xschem symbol sg13_lv_nmos (w, l, ng, m). w is the total
* width of all gates: the kit's sg13_lv_nmos subcircuit passes w and nf = ng to the PSP model and
* draws its junctions with w/ng per gate.
* No as/ad/ps/pd are given: the subcircuit computes them from w and ng, the benches of this cell are
* DC (on-resistance), where junction areas do not enter, and the extracted netlist carries the drawn ones.

.subckt quad_sg13g2 LOP LON S1 S2 OUTP OUTN VSS
XM11a OUTP LOP S1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XM11b OUTP LOP S1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XM12a OUTN LON S1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XM12b OUTN LON S1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XM13a OUTP LON S2 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XM13b OUTP LON S2 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XM14a OUTN LOP S2 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XM14b OUTN LOP S2 VSS sg13_lv_nmos w=4u l=0.13u ng=4

* Dummies: 4 units (2 per row, at the row ends), each ng = 4 gates of 1.0 um; gate, source, drain
* and body on VSS. They carry no current; drop this block if netgen drops shorted dummies.
XD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XD2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XD3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XD4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
.ends quad_sg13g2
