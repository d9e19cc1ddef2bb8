res_ratio: R_A, R_B and the ratio error of res_ratio_sky130 (DC)
* CONDITIONS
* 50 mV across each resistor, its second end at 0 V: the kit's model of res_high_po has no
* voltage coefficient
* VSS, the bodies' substrate and the ring, at 0 V
* vdd does not enter, because the array has no supply pin

.param vr = 50m

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../tests/cases/res_ratio_sky130/res_ratio_sky130.spice

Xdut A1 A2 B1 B2 VSS res_ratio_sky130

Va1 A1 0 {vr}
Va2 A2 0 0
Vb1 B1 0 {vr}
Vb2 B2 0 0
Vvss VSS 0 0

.control
set num_threads=1
op

* MEASUREMENTS
* B is two units in series for every one of A, so R_B / (2 R_A) is 1 when the units match.
let ia = i(va2)
let ib = i(vb2)
if ia > 0 and ib > 0
  let r_a_ohm = (v(a1) - v(a2)) / ia
  let r_b_ohm = (v(b1) - v(b2)) / ib
  let ratio_err_pct = 100 * (r_b_ohm / (2 * r_a_ohm) - 1)
  print r_a_ohm
  print r_b_ohm
  print ratio_err_pct
end
.endc
.end
