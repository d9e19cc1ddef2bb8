mirror: ratio error of mirror_1to4_sg13g2 with the output at the gm/Id table's Vds and at the reference's (DC)
* CONDITIONS
* I1/4 into REF from vdd, the sizing current of one unit of the up-mixer's mirror M3
* OUT at the Vds of the gm/Id table, the reference at Vds = Vgs
* second point by alter: OUT at V(REF), which leaves the cell's own ratio error
* S and the body at 0 V

.param vdd = 1.2
.param i1 = 0.9m
.param vout_table = 0.6
.param i_ref = {i1 / 4}

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../tests/cases/mirror_1to4_sg13g2/mirror_1to4_sg13g2.spice

Xdut REF OUT S VSS mirror_1to4_sg13g2

Vvdd VDD 0 {vdd}
Iref VDD REFIN {i_ref}
Vmeter REFIN REF 0
Vs S 0 0
Vvss VSS 0 0
Vout OUT 0 {vout_table}

.control
set num_threads=1
* units_out / units_ref
let ratio = 4

* OUT AT THE TABLE'S VDS
op
let iin = i(vmeter)
let iout = -i(vout)
let vref_v = v(ref)
set vref = "$&vref_v"
print vref_v
if iin > 0
  let ratio_err_pct = 100 * (iout / (ratio * iin) - 1)
  print ratio_err_pct
end

* OUT AT V(REF)
* The output level is changed by alter, not reset, so the sample's mismatch stays.
alter vout dc = $vref
op
let iin = i(vmeter)
let iout = -i(vout)
if iin > 0
  let ratio_err_matched_pct = 100 * (iout / (ratio * iin) - 1)
  print ratio_err_matched_pct
end
.endc
.end
