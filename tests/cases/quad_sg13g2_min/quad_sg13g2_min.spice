* quad_sg13g2_min: schematic of the cross-quad switching quartet at the kit's smallest sizes, the
* second SG13G2 test instance of sibrf.primitives.quad (layout checks only).
* Hand-written SPICE, kept apart from the layout code; it must agree with params.toml beside it
* (each switch: 2 units, one per row, each one finger w = 0.3 um, l = 0.13 um).
* Ports: LOP LON S1 S2 OUTP OUTN VSS
*   M11: drain OUTP, gate LOP, source S1      M12: drain OUTN, gate LON, source S1
*   M13: drain OUTP, gate LON, source S2      M14: drain OUTN, gate LOP, source S2
* w is the total width of all gates, ng the number of gates (the kit's sg13_lv_nmos subcircuit).
* The four dummy units (gate, source, drain and body on VSS) are left out: netgen drops shorted
* dummies (the quad_sg13g2 instance lists its own and matches either way).

.subckt quad_sg13g2_min LOP LON S1 S2 OUTP OUTN VSS
XM11a OUTP LOP S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM11b OUTP LOP S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12a OUTN LON S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12b OUTN LON S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM13a OUTP LON S2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM13b OUTP LON S2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14a OUTN LOP S2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14b OUTN LOP S2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
