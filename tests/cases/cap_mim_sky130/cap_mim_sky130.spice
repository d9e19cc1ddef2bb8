* cap_mim_sky130: one sky130_fd_pr__cap_mim_m3_1 of W = L = 13.96 um
* The top plate (met4) is TOP, the bottom plate (met3) is BOT. The cell has no substrate tie.

.subckt cap_mim_sky130 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=13.96 L=13.96 MF=1 m=1
.ends cap_mim_sky130
