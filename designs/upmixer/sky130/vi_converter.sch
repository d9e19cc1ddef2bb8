v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -760 0 0 {name=p1 lab=BBP}
C {ipin.sym} 60 -730 0 0 {name=p2 lab=BBN}
C {ipin.sym} 60 -700 0 0 {name=p3 lab=VBP}
C {opin.sym} 140 -760 0 0 {name=p4 lab=S1}
C {opin.sym} 140 -730 0 0 {name=p5 lab=S2}
C {iopin.sym} 60 -660 0 0 {name=p6 lab=VDD}
C {iopin.sym} 60 -630 0 0 {name=p7 lab=VSS}
N 220 -590 220 -610 {lab=VDD}
N 220 -530 220 -510 {lab=XP}
N 180 -560 160 -560 {lab=VBP}
N 220 -560 240 -560 {lab=VDD}
C {lab_pin.sym} 220 -610 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -510 0 0 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} 160 -560 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 -560 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MP1[4:0]
L="tcleval([l source])"
W="tcleval([w source])"
nf="tcleval([nf source])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -410 220 -430 {lab=XP}
N 220 -350 220 -330 {lab=AP}
N 180 -380 160 -380 {lab=BBP}
N 220 -380 240 -380 {lab=AP}
C {lab_pin.sym} 220 -430 0 0 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -330 0 0 {name=l6 sig_type=std_logic lab=AP}
C {lab_pin.sym} 160 -380 0 0 {name=l7 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 240 -380 2 0 {name=l8 sig_type=std_logic lab=AP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=M1[3:0]
L="tcleval([l input])"
W="tcleval([w input])"
nf="tcleval([nf input])"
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
N 220 -230 220 -250 {lab=AP}
N 220 -170 220 -150 {lab=VSS}
N 180 -200 160 -200 {lab=XP}
N 220 -200 240 -200 {lab=VSS}
C {lab_pin.sym} 220 -250 0 0 {name=l9 sig_type=std_logic lab=AP}
C {lab_pin.sym} 220 -150 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -200 0 0 {name=l11 sig_type=std_logic lab=XP}
C {lab_pin.sym} 240 -200 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M3[3:0]
L="tcleval([l mirror])"
W="tcleval([w mirror])"
nf="tcleval([nf mirror])"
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
N 420 -230 420 -250 {lab=S1}
N 420 -170 420 -150 {lab=VSS}
N 380 -200 360 -200 {lab=XP}
N 420 -200 440 -200 {lab=VSS}
C {lab_pin.sym} 420 -250 0 0 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 -150 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -200 0 0 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 440 -200 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M7[7:0]
L="tcleval([l output])"
W="tcleval([w output])"
nf="tcleval([nf output])"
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
N 500 -410 500 -430 {lab=AN}
N 500 -350 500 -330 {lab=AP}
N 480 -380 460 -380 {lab=VSS}
C {lab_pin.sym} 500 -430 0 0 {name=l17 sig_type=std_logic lab=AN}
C {lab_pin.sym} 500 -330 0 0 {name=l18 sig_type=std_logic lab=AP}
C {lab_pin.sym} 460 -380 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -380 0 0 {name=RDEG[1:0]
L="tcleval([size rdeg_l])"
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 800 -590 800 -610 {lab=VDD}
N 800 -530 800 -510 {lab=XN}
N 760 -560 740 -560 {lab=VBP}
N 800 -560 820 -560 {lab=VDD}
C {lab_pin.sym} 800 -610 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -510 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 740 -560 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -560 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 -560 0 0 {name=MP2[4:0]
L="tcleval([l source])"
W="tcleval([w source])"
nf="tcleval([nf source])"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 800 -410 800 -430 {lab=XN}
N 800 -350 800 -330 {lab=AN}
N 760 -380 740 -380 {lab=BBN}
N 800 -380 820 -380 {lab=AN}
C {lab_pin.sym} 800 -430 0 0 {name=l24 sig_type=std_logic lab=XN}
C {lab_pin.sym} 800 -330 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 740 -380 0 0 {name=l26 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 820 -380 2 0 {name=l27 sig_type=std_logic lab=AN}
C {sky130_fd_pr/nfet_01v8.sym} 780 -380 0 0 {name=M2[3:0]
L="tcleval([l input])"
W="tcleval([w input])"
nf="tcleval([nf input])"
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
N 800 -230 800 -250 {lab=AN}
N 800 -170 800 -150 {lab=VSS}
N 760 -200 740 -200 {lab=XN}
N 800 -200 820 -200 {lab=VSS}
C {lab_pin.sym} 800 -250 0 0 {name=l28 sig_type=std_logic lab=AN}
C {lab_pin.sym} 800 -150 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -200 0 0 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} 820 -200 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 0 0 {name=M4[3:0]
L="tcleval([l mirror])"
W="tcleval([w mirror])"
nf="tcleval([nf mirror])"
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
N 1000 -230 1000 -250 {lab=S2}
N 1000 -170 1000 -150 {lab=VSS}
N 960 -200 940 -200 {lab=XN}
N 1000 -200 1020 -200 {lab=VSS}
C {lab_pin.sym} 1000 -250 0 0 {name=l32 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1000 -150 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -200 0 0 {name=l34 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 -200 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=M8[7:0]
L="tcleval([l output])"
W="tcleval([w output])"
nf="tcleval([nf output])"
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
