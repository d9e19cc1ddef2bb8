vistep: settling of vi_converter's output current after a baseband step from -vbb_pp / 2 to vbb_pp / 2
.include ../../build/benches/sky130/vistep_body.spice
.end
