conv: gain, flatness, HD3, carrier and sideband of upmixer_core at the three LO tones, baseband at fbb
.param bb_multiple = 1
.include ../../build/benches/sky130/conv_body.spice
.end
