res: resistance of res_50_sg13g2 from P to N (DC)
* CONDITIONS
* 10 mV across the array, N and VSS at 0 V: the rsil's bias dependence stays under 1e-5
* vdd does not enter, because the array has no supply pin

.param vtest = 10m
.csparam vtest_a = {vtest}

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../tests/cases/res_50_sg13g2/res_50_sg13g2.spice

Xdut P N VSS res_50_sg13g2

Vp P 0 {vtest}
Vn N 0 0
Vvss VSS 0 0

.control
set num_threads=1
op

* MEASUREMENTS
if -i(vp) > 0
  let r_ohm = vtest_a / -i(vp)
  print r_ohm
end
.endc
.end
