mim: capacitance TOP to BOT of cap_mim_sky130 (ac)
* CONDITIONS
* TOP at vdd with 1 V of ac, BOT at 0 V: the kit's MIM model has no voltage coefficient
* 10 MHz, where the plates' series resistance leaves the reading alone
* the cell has no substrate tie, and the extracted view ties its substrate to ground

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../tests/cases/cap_mim_sky130/cap_mim_sky130.spice

Xdut TOP BOT cap_mim_sky130

Vtop TOP 0 dc {vdd} ac 1
Vbot BOT 0 0

.control
set num_threads=1
ac lin 1 10meg 10meg

* MEASUREMENTS
let c_mim = -imag(i(vtop)) / (2 * pi * real(frequency))
print c_mim
.endc
.end
