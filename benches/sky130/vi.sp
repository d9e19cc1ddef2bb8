vi: gm and HD3 of vi_converter's output current, baseband at fbb and at 3 fbb = 264 MHz
.include ../../build/benches/sky130/vi_body.spice
.end
