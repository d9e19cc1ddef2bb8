ac: output impedance of upmixer_core per side and its -3 dB frequency from the dc value
.include ../../build/benches/sky130/ac_body.spice
.end
