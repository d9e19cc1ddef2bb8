quad_ron: on-resistance of the four switches of quad_sg13g2 and the mismatch of each LO pair (DC)
* CONDITIONS
* on-gate at the LO high level vdd + 0.19 V (LO common mode vdd - 0.21 V plus vlo_pk), off-gate
* 2 vlo_pk below it
* common-source nodes 0.79 V below vdd, so Vgs on is 0.98 V at every supply
* drains 50 mV above the sources, body at 0 V
* the off switch on each drain adds its leakage, at most 1.7e-4 of the on current

.param vdd = 1.2
.param lo_high_below_vdd = -0.19
.param s_below_vdd = 0.79
.param vlo_pk = 0.4
.param vds = 0.05
.param vlo_high = {vdd - lo_high_below_vdd}
.param vs = {vdd - s_below_vdd}

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../tests/cases/quad_sg13g2/quad_sg13g2.spice

Xdut LOP LON S1 S2 OUTP OUTN VSS quad_sg13g2

Vvss VSS 0 0
Vs1 S1 0 {vs}
Vs2 S2 0 {vs}
Vop OUTP 0 {vs + vds}
Von OUTN 0 {vs + vds}
Vlop LOP 0 {vlo_high}
Vlon LON 0 {vlo_high - 2 * vlo_pk}

.control
set num_threads=1

* LOP HIGH: M11 AND M14 ON
op
let vhi = v(lop)
let vlo = v(lon)
set vhi = "$&vhi"
set vlo = "$&vlo"
let i11 = -i(vop)
let i14 = -i(von)
if i11 > 0
  let ron_m11 = (v(outp) - v(s1)) / i11
  set r11 = "$&ron_m11"
  print ron_m11
end
if i14 > 0
  let ron_m14 = (v(outn) - v(s2)) / i14
  set r14 = "$&ron_m14"
  print ron_m14
end

* LON HIGH: M12 AND M13 ON
* The gates are swapped by alter, not by a second deck, so the models load once.
alter vlop dc = $vlo
alter vlon dc = $vhi
op
let i13 = -i(vop)
let i12 = -i(von)
if i12 > 0
  let ron_m12 = (v(outn) - v(s1)) / i12
  print ron_m12
  if $?r11
    let ron_mis1_pct = 100 * ($r11 - ron_m12) / (($r11 + ron_m12) / 2)
    print ron_mis1_pct
  end
end
if i13 > 0
  let ron_m13 = (v(outp) - v(s2)) / i13
  print ron_m13
  if $?r14
    let ron_mis2_pct = 100 * ($r14 - ron_m13) / (($r14 + ron_m13) / 2)
    print ron_mis2_pct
  end
end
.endc
.end
