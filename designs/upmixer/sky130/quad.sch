v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -420 0 0 {name=p1 lab=LOP}
C {ipin.sym} 60 -390 0 0 {name=p2 lab=LON}
C {iopin.sym} 60 -340 0 0 {name=p3 lab=S1}
C {iopin.sym} 60 -310 0 0 {name=p4 lab=S2}
C {opin.sym} 140 -420 0 0 {name=p5 lab=OUTP}
C {opin.sym} 140 -390 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 60 -260 0 0 {name=p7 lab=VSS}
N 320 -330 320 -350 {lab=OUTP}
N 320 -270 320 -250 {lab=S1}
N 280 -300 260 -300 {lab=LOP}
N 320 -300 340 -300 {lab=VSS}
C {lab_pin.sym} 320 -350 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -250 0 0 {name=l2 sig_type=std_logic lab=S1}
C {lab_pin.sym} 260 -300 0 0 {name=l3 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 340 -300 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M11_0
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -130 320 -150 {lab=OUTP}
N 320 -70 320 -50 {lab=S1}
N 280 -100 260 -100 {lab=LOP}
N 320 -100 340 -100 {lab=VSS}
C {lab_pin.sym} 320 -150 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -50 0 0 {name=l6 sig_type=std_logic lab=S1}
C {lab_pin.sym} 260 -100 0 0 {name=l7 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 340 -100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M11_1
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 540 -330 540 -350 {lab=OUTN}
N 540 -270 540 -250 {lab=S1}
N 500 -300 480 -300 {lab=LON}
N 540 -300 560 -300 {lab=VSS}
C {lab_pin.sym} 540 -350 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 540 -250 0 0 {name=l10 sig_type=std_logic lab=S1}
C {lab_pin.sym} 480 -300 0 0 {name=l11 sig_type=std_logic lab=LON}
C {lab_pin.sym} 560 -300 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M12_0
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 540 -130 540 -150 {lab=OUTN}
N 540 -70 540 -50 {lab=S1}
N 500 -100 480 -100 {lab=LON}
N 540 -100 560 -100 {lab=VSS}
C {lab_pin.sym} 540 -150 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 540 -50 0 0 {name=l14 sig_type=std_logic lab=S1}
C {lab_pin.sym} 480 -100 0 0 {name=l15 sig_type=std_logic lab=LON}
C {lab_pin.sym} 560 -100 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=M12_1
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 760 -330 760 -350 {lab=OUTP}
N 760 -270 760 -250 {lab=S2}
N 720 -300 700 -300 {lab=LON}
N 760 -300 780 -300 {lab=VSS}
C {lab_pin.sym} 760 -350 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 -250 0 0 {name=l18 sig_type=std_logic lab=S2}
C {lab_pin.sym} 700 -300 0 0 {name=l19 sig_type=std_logic lab=LON}
C {lab_pin.sym} 780 -300 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 0 {name=M13_0
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 760 -130 760 -150 {lab=OUTP}
N 760 -70 760 -50 {lab=S2}
N 720 -100 700 -100 {lab=LON}
N 760 -100 780 -100 {lab=VSS}
C {lab_pin.sym} 760 -150 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 -50 0 0 {name=l22 sig_type=std_logic lab=S2}
C {lab_pin.sym} 700 -100 0 0 {name=l23 sig_type=std_logic lab=LON}
C {lab_pin.sym} 780 -100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -100 0 0 {name=M13_1
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 980 -330 980 -350 {lab=OUTN}
N 980 -270 980 -250 {lab=S2}
N 940 -300 920 -300 {lab=LOP}
N 980 -300 1000 -300 {lab=VSS}
C {lab_pin.sym} 980 -350 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 -250 0 0 {name=l26 sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 -300 0 0 {name=l27 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 1000 -300 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=M14_0
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 980 -130 980 -150 {lab=OUTN}
N 980 -70 980 -50 {lab=S2}
N 940 -100 920 -100 {lab=LOP}
N 980 -100 1000 -100 {lab=VSS}
C {lab_pin.sym} 980 -150 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 -50 0 0 {name=l30 sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 -100 0 0 {name=l31 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 1000 -100 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=M14_1
L="tcleval([l switch])"
W="tcleval([w switch])"
nf="tcleval([nf switch])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
