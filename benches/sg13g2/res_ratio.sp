res_ratio: R_A, R_B and the ratio error of res_ratio_sg13g2 (DC)
* CONDITIONS
* 10 mV across each resistor, A2, B2 and VSS at 0 V: the rsil's bias dependence stays under 1e-5
* ratio error against the drawn 1:2, 100 (R_B / (2 R_A) - 1)
* vdd does not enter, because the array has no supply pin

.param vtest = 10m
.csparam vtest_a = {vtest}

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../tests/cases/res_ratio_sg13g2/res_ratio_sg13g2.spice

Xdut A1 A2 B1 B2 VSS res_ratio_sg13g2

Va1 A1 0 {vtest}
Va2 A2 0 0
Vb1 B1 0 {vtest}
Vb2 B2 0 0
Vvss VSS 0 0

.control
set num_threads=1
op

* MEASUREMENTS
if -i(va1) > 0 and -i(vb1) > 0
  let r_a_ohm = vtest_a / -i(va1)
  let r_b_ohm = vtest_a / -i(vb1)
  let ratio_err_pct = 100 * (r_b_ohm / (2 * r_a_ohm) - 1)
  print r_a_ohm
  print r_b_ohm
  print ratio_err_pct
end
.endc
.end
