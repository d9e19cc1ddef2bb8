* mirror_1to4_sg13g2: ratioed current mirror 1:4, test instance of sibrf.primitives.mirror
* Hand-written from params.toml beside it; tests/test_mirror_schematic.py holds the two together.
* w is the total width of the ng gates (4 x 8.92 um).

.subckt mirror_1to4_sg13g2 REF OUT S VSS
* reference, diode-connected
XMA REF REF S VSS sg13_lv_nmos w=35.68u l=0.5u ng=4

* output, 4 units
XMBa OUT REF S VSS sg13_lv_nmos w=35.68u l=0.5u ng=4
XMBb OUT REF S VSS sg13_lv_nmos w=35.68u l=0.5u ng=4
XMBc OUT REF S VSS sg13_lv_nmos w=35.68u l=0.5u ng=4
XMBd OUT REF S VSS sg13_lv_nmos w=35.68u l=0.5u ng=4

* dummies at the row ends
XD1 VSS VSS VSS VSS sg13_lv_nmos w=35.68u l=0.5u ng=4
XD2 VSS VSS VSS VSS sg13_lv_nmos w=35.68u l=0.5u ng=4
.ends mirror_1to4_sg13g2
