source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The kit's rc opens TCP port 2022 for a waveform viewer, which a netlist run does not need.
set bespice_listen_port {}

set block_dir [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$block_dir
set top_is_subckt 1

# sizes
if {[info exists env(SIBRF_SIZES)]} {set sizes_file $env(SIBRF_SIZES)} else {set sizes_file $block_dir/sizes.spice}
if {[info exists env(SIBRF_SPIRAL)]} {set spiral_file $env(SIBRF_SPIRAL)} else {set spiral_file $block_dir/spiral.toml}
source $block_dir/../sizes.tcl
