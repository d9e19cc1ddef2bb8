spiral_r: DC resistance of spiral_2n_sky130 from P1 to P2
* CONDITIONS
* 10 mV across, P2 at 0 V: the kit's metal resistor has no voltage coefficient
* SUB, the p-tap ring, at 0 V
* vdd does not enter, because the spiral has no supply pin

.param vr = 10m

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../tests/cases/spiral_2n_sky130/spiral_2n_sky130.spice

Xdut P1 P2 SUB spiral_2n_sky130

Vp P1 0 {vr}
Vn P2 0 0
Vsub SUB 0 0

.control
set num_threads=1
op

* MEASUREMENTS
let ir = i(vn)
if ir > 0
  let r_ohm = (v(p1) - v(p2)) / ir
  print r_ohm
end
.endc
.end
