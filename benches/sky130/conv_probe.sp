conv_probe: the conv bench on the schematic with mismatch on, printing the delvto of one quad switch at each tone
* CONDITIONS
* tt at the minimum supply, one die drawn from seed 7
* M11's first unit in the I path's quad
.control
set probe_switch
.endc
.option seed=7
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param MC_MM_SWITCH=1
.temp 27
.param vdd = 1.62
.param fbb = 88e6 flo1 = 3.432e9 flo2 = 3.96e9 flo3 = 4.488e9
.param vbb_pp = 0.3 vlo_pk = 0.4
.param bb_multiple = 1
.include ../../designs/upmixer/sky130/sizes.spice
.include ../../designs/upmixer/sky130/spiral.spice
.include ../../build/schematic/sky130/upmixer_core.spice
.include ../../build/benches/sky130/conv_body.spice
.end
