v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -870 0 0 {name=p1 lab=BBIP}
C {ipin.sym} 60 -840 0 0 {name=p2 lab=BBIN}
C {ipin.sym} 60 -810 0 0 {name=p3 lab=BBQP}
C {ipin.sym} 60 -780 0 0 {name=p4 lab=BBQN}
C {ipin.sym} 60 -750 0 0 {name=p5 lab=LOIP}
C {ipin.sym} 60 -720 0 0 {name=p6 lab=LOIN}
C {ipin.sym} 60 -690 0 0 {name=p7 lab=LOQP}
C {ipin.sym} 60 -660 0 0 {name=p8 lab=LOQN}
C {ipin.sym} 60 -630 0 0 {name=p9 lab=IBIAS}
C {opin.sym} 140 -870 0 0 {name=p10 lab=RFP}
C {opin.sym} 140 -840 0 0 {name=p11 lab=RFN}
C {iopin.sym} 240 -870 0 0 {name=p12 lab=LP}
C {iopin.sym} 240 -840 0 0 {name=p13 lab=LN}
C {iopin.sym} 240 -810 0 0 {name=p14 lab=VDD}
C {iopin.sym} 240 -780 0 0 {name=p15 lab=VSS}
N 180 -330 180 -350 {lab=IBIAS}
N 180 -270 180 -250 {lab=VSS}
N 140 -300 120 -300 {lab=IBIAS}
N 180 -300 200 -300 {lab=VSS}
C {lab_pin.sym} 180 -350 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 -250 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -300 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 200 -300 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -300 0 0 {name=MNB
L="tcleval([l bias_n])"
W="tcleval([w bias_n])"
nf="tcleval([nf bias_n])"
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
N 460 -330 460 -350 {lab=VBP}
N 460 -270 460 -250 {lab=VSS}
N 420 -300 400 -300 {lab=IBIAS}
N 460 -300 480 -300 {lab=VSS}
C {lab_pin.sym} 460 -350 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 460 -250 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -300 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 -300 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=MNP
L="tcleval([l bias_n])"
W="tcleval([w bias_n])"
nf="tcleval([nf bias_n])"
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
N 460 -530 460 -550 {lab=VDD}
N 460 -470 460 -450 {lab=VBP}
N 420 -500 400 -500 {lab=VBP}
N 460 -500 480 -500 {lab=VDD}
C {lab_pin.sym} 460 -550 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -450 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 -500 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 -500 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -500 0 0 {name=MPB
L="tcleval([l bias_p])"
W="tcleval([w bias_p])"
nf="tcleval([nf bias_p])"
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
N 600 -640 580 -640 {lab=BBIP}
C {lab_pin.sym} 580 -640 0 0 {name=l13 sig_type=std_logic lab=BBIP}
N 600 -620 580 -620 {lab=BBIN}
C {lab_pin.sym} 580 -620 0 0 {name=l14 sig_type=std_logic lab=BBIN}
N 800 -640 820 -640 {lab=SI1}
C {lab_pin.sym} 820 -640 2 0 {name=l15 sig_type=std_logic lab=SI1}
N 800 -620 820 -620 {lab=SI2}
C {lab_pin.sym} 820 -620 2 0 {name=l16 sig_type=std_logic lab=SI2}
N 600 -560 580 -560 {lab=VBP}
C {lab_pin.sym} 580 -560 0 0 {name=l17 sig_type=std_logic lab=VBP}
N 700 -680 700 -700 {lab=VDD}
C {lab_pin.sym} 700 -700 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 700 -520 700 -500 {lab=VSS}
C {lab_pin.sym} 700 -500 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {vi_converter.sym} 700 -600 0 0 {name=xvi_i}
N 600 -340 580 -340 {lab=BBQP}
C {lab_pin.sym} 580 -340 0 0 {name=l20 sig_type=std_logic lab=BBQP}
N 600 -320 580 -320 {lab=BBQN}
C {lab_pin.sym} 580 -320 0 0 {name=l21 sig_type=std_logic lab=BBQN}
N 800 -340 820 -340 {lab=SQ1}
C {lab_pin.sym} 820 -340 2 0 {name=l22 sig_type=std_logic lab=SQ1}
N 800 -320 820 -320 {lab=SQ2}
C {lab_pin.sym} 820 -320 2 0 {name=l23 sig_type=std_logic lab=SQ2}
N 600 -260 580 -260 {lab=VBP}
C {lab_pin.sym} 580 -260 0 0 {name=l24 sig_type=std_logic lab=VBP}
N 700 -380 700 -400 {lab=VDD}
C {lab_pin.sym} 700 -400 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 700 -220 700 -200 {lab=VSS}
C {lab_pin.sym} 700 -200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {vi_converter.sym} 700 -300 0 0 {name=xvi_q}
N 1000 -640 980 -640 {lab=LOIP}
C {lab_pin.sym} 980 -640 0 0 {name=l27 sig_type=std_logic lab=LOIP}
N 1000 -620 980 -620 {lab=LOIN}
C {lab_pin.sym} 980 -620 0 0 {name=l28 sig_type=std_logic lab=LOIN}
N 1000 -580 980 -580 {lab=SI1}
C {lab_pin.sym} 980 -580 0 0 {name=l29 sig_type=std_logic lab=SI1}
N 1000 -560 980 -560 {lab=SI2}
C {lab_pin.sym} 980 -560 0 0 {name=l30 sig_type=std_logic lab=SI2}
N 1200 -640 1220 -640 {lab=RFP}
C {lab_pin.sym} 1220 -640 2 0 {name=l31 sig_type=std_logic lab=RFP}
N 1200 -620 1220 -620 {lab=RFN}
C {lab_pin.sym} 1220 -620 2 0 {name=l32 sig_type=std_logic lab=RFN}
N 1100 -520 1100 -500 {lab=VSS}
C {lab_pin.sym} 1100 -500 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {quad.sym} 1100 -600 0 0 {name=xquad_i}
N 1000 -340 980 -340 {lab=LOQP}
C {lab_pin.sym} 980 -340 0 0 {name=l34 sig_type=std_logic lab=LOQP}
N 1000 -320 980 -320 {lab=LOQN}
C {lab_pin.sym} 980 -320 0 0 {name=l35 sig_type=std_logic lab=LOQN}
N 1000 -280 980 -280 {lab=SQ1}
C {lab_pin.sym} 980 -280 0 0 {name=l36 sig_type=std_logic lab=SQ1}
N 1000 -260 980 -260 {lab=SQ2}
C {lab_pin.sym} 980 -260 0 0 {name=l37 sig_type=std_logic lab=SQ2}
N 1200 -340 1220 -340 {lab=RFP}
C {lab_pin.sym} 1220 -340 2 0 {name=l38 sig_type=std_logic lab=RFP}
N 1200 -320 1220 -320 {lab=RFN}
C {lab_pin.sym} 1220 -320 2 0 {name=l39 sig_type=std_logic lab=RFN}
N 1100 -220 1100 -200 {lab=VSS}
C {lab_pin.sym} 1100 -200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {quad.sym} 1100 -300 0 0 {name=xquad_q}
N 1400 -490 1380 -490 {lab=RFP}
C {lab_pin.sym} 1380 -490 0 0 {name=l41 sig_type=std_logic lab=RFP}
N 1400 -470 1380 -470 {lab=RFN}
C {lab_pin.sym} 1380 -470 0 0 {name=l42 sig_type=std_logic lab=RFN}
N 1600 -490 1620 -490 {lab=LP}
C {lab_pin.sym} 1620 -490 2 0 {name=l43 sig_type=std_logic lab=LP}
N 1600 -470 1620 -470 {lab=LN}
C {lab_pin.sym} 1620 -470 2 0 {name=l44 sig_type=std_logic lab=LN}
N 1500 -370 1500 -350 {lab=VSS}
C {lab_pin.sym} 1500 -350 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {load.sym} 1500 -450 0 0 {name=xload}
