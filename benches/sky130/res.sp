res: resistance of res_50_sky130 from P to N (DC)
* CONDITIONS
* 50 mV across, N at 0 V: the kit's model of res_high_po has no voltage coefficient
* VSS, the bodies' substrate and the ring, at 0 V
* vdd does not enter, because the array has no supply pin

.param vr = 50m

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../tests/cases/res_50_sky130/res_50_sky130.spice

Xdut P N VSS res_50_sky130

Vp P 0 {vr}
Vn N 0 0
Vvss VSS 0 0

.control
set num_threads=1
op

* MEASUREMENTS
let ir = i(vn)
if ir > 0
  let r_ohm = (v(p) - v(n)) / ir
  print r_ohm
end
.endc
.end
