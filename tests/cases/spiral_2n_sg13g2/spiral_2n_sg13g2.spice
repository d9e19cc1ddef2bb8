* spiral_2n_sg13g2: the kit's inductor2, 3 turns of w = 4 um, s = 2.1 um, inner size d = 101 um
* P1 is the feed LA, P2 the feed LB; the substrate under the spiral is SUB, the p-tap ring round it.

.subckt spiral_2n_sg13g2 P1 P2 SUB
X1 P1 P2 SUB inductor2 w=4u s=2.1u d=101u nr_r=3
.ends spiral_2n_sg13g2
