v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -670 0 0 {name=p1 lab=BBIP}
C {ipin.sym} 60 -640 0 0 {name=p2 lab=BBIN}
C {ipin.sym} 60 -610 0 0 {name=p3 lab=BBQP}
C {ipin.sym} 60 -580 0 0 {name=p4 lab=BBQN}
C {ipin.sym} 60 -550 0 0 {name=p5 lab=LOIP}
C {ipin.sym} 60 -520 0 0 {name=p6 lab=LOIN}
C {ipin.sym} 60 -490 0 0 {name=p7 lab=LOQP}
C {ipin.sym} 60 -460 0 0 {name=p8 lab=LOQN}
C {ipin.sym} 60 -430 0 0 {name=p9 lab=IBIAS}
C {opin.sym} 140 -670 0 0 {name=p10 lab=RFP}
C {opin.sym} 140 -640 0 0 {name=p11 lab=RFN}
C {iopin.sym} 240 -670 0 0 {name=p12 lab=VDD}
C {iopin.sym} 240 -640 0 0 {name=p13 lab=VSS}
N 360 -380 340 -380 {lab=BBIP}
C {lab_pin.sym} 340 -380 0 0 {name=l1 sig_type=std_logic lab=BBIP}
N 360 -360 340 -360 {lab=BBIN}
C {lab_pin.sym} 340 -360 0 0 {name=l2 sig_type=std_logic lab=BBIN}
N 360 -340 340 -340 {lab=BBQP}
C {lab_pin.sym} 340 -340 0 0 {name=l3 sig_type=std_logic lab=BBQP}
N 360 -320 340 -320 {lab=BBQN}
C {lab_pin.sym} 340 -320 0 0 {name=l4 sig_type=std_logic lab=BBQN}
N 360 -300 340 -300 {lab=LOIP}
C {lab_pin.sym} 340 -300 0 0 {name=l5 sig_type=std_logic lab=LOIP}
N 360 -280 340 -280 {lab=LOIN}
C {lab_pin.sym} 340 -280 0 0 {name=l6 sig_type=std_logic lab=LOIN}
N 360 -260 340 -260 {lab=LOQP}
C {lab_pin.sym} 340 -260 0 0 {name=l7 sig_type=std_logic lab=LOQP}
N 360 -240 340 -240 {lab=LOQN}
C {lab_pin.sym} 340 -240 0 0 {name=l8 sig_type=std_logic lab=LOQN}
N 360 -220 340 -220 {lab=IBIAS}
C {lab_pin.sym} 340 -220 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
N 640 -380 660 -380 {lab=RFP}
C {lab_pin.sym} 660 -380 2 0 {name=l10 sig_type=std_logic lab=RFP}
N 640 -360 660 -360 {lab=RFN}
C {lab_pin.sym} 660 -360 2 0 {name=l11 sig_type=std_logic lab=RFN}
N 640 -340 660 -340 {lab=LP}
C {lab_pin.sym} 660 -340 2 0 {name=l12 sig_type=std_logic lab=LP}
N 640 -320 660 -320 {lab=LN}
C {lab_pin.sym} 660 -320 2 0 {name=l13 sig_type=std_logic lab=LN}
N 500 -420 500 -440 {lab=VDD}
C {lab_pin.sym} 500 -440 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 500 -180 500 -160 {lab=VSS}
C {lab_pin.sym} 500 -160 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {upmixer_core.sym} 500 -300 0 0 {name=xcore}
N 820 -370 820 -390 {lab=VDD}
N 820 -310 820 -290 {lab=LP}
C {lab_pin.sym} 820 -390 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -290 0 0 {name=l17 sig_type=std_logic lab=LP}
C {sky130_fd_pr/res_generic_m5.sym} 820 -340 0 0 {name=RSPIRAL_P
W="tcleval([spiral w])"
L="tcleval([spiral model.length])"
model=res_generic_m5
mult=1}
N 960 -370 960 -390 {lab=VDD}
N 960 -310 960 -290 {lab=LN}
C {lab_pin.sym} 960 -390 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -290 0 0 {name=l19 sig_type=std_logic lab=LN}
C {sky130_fd_pr/res_generic_m5.sym} 960 -340 0 0 {name=RSPIRAL_N
W="tcleval([spiral w])"
L="tcleval([spiral model.length])"
model=res_generic_m5
mult=1}
