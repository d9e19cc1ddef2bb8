ac: CACE template of the ac bench
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}
.temp CACE{temperature}
.param vdd = CACE{vdd}
.param fbb = CACE{fbb} flo1 = CACE{flo1} flo2 = CACE{flo2} flo3 = CACE{flo3}
.param vbb_pp = CACE{vbb_pp} vlo_pk = CACE{vlo_pk}
.include CACE{DUT_path}
.include ../../designs/upmixer/sky130/sizes.spice
.include ../../designs/upmixer/sky130/spiral.spice
.include ../../build/benches/sky130/ac_body.spice
.end
