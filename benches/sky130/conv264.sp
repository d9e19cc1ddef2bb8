conv264: gain, flatness and HD3 of upmixer_core at the three LO tones, baseband at 3 fbb = 264 MHz
.param bb_multiple = 3
.include ../../build/benches/sky130/conv_body.spice
.end
