* spiral_2n_sky130: square spiral of n = 4 turns, w = 4 um, s = 2 um, d = 54 um, met5 over a met4 underpass
* The met5 winding under the resistor marker is one res_generic_m5 of the turns' width. Its length is the
* centre line between the two plain met5 pads: n concentric turns, 4 n (d + w + (n - 1)(w + s)) = 1216 um,
* less one pitch w + s where the ends lie apart on the bottom side (the jogs give back what they cut), less
* w/2 at each pad: 1216 - 6 - 4 = 1206 um. The underpass, the P1 lead and the via4 arrays are wires.
* SUB is the p-tap ring round the spiral and touches no device.

.subckt spiral_2n_sky130 P1 P2 SUB
R1 P1 P2 sky130_fd_pr__res_generic_m5 W=4 L=1206 m=1
.ends spiral_2n_sky130
