v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 -460 0 0 {name=p1 lab=RFP}
C {iopin.sym} 60 -430 0 0 {name=p2 lab=RFN}
C {iopin.sym} 60 -400 0 0 {name=p3 lab=LP}
C {iopin.sym} 60 -370 0 0 {name=p4 lab=LN}
C {iopin.sym} 60 -340 0 0 {name=p5 lab=VSS}
N 260 -330 260 -350 {lab=LP}
N 260 -270 260 -250 {lab=RFP}
N 240 -300 220 -300 {lab=VSS}
C {lab_pin.sym} 260 -350 0 0 {name=l1 sig_type=std_logic lab=LP}
C {lab_pin.sym} 260 -250 0 0 {name=l2 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 220 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 -300 0 0 {name=RLP[3:0]
L="tcleval([size rload_l])"
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 -330 460 -350 {lab=LN}
N 460 -270 460 -250 {lab=RFN}
N 440 -300 420 -300 {lab=VSS}
C {lab_pin.sym} 460 -350 0 0 {name=l4 sig_type=std_logic lab=LN}
C {lab_pin.sym} 460 -250 0 0 {name=l5 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 420 -300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 -300 0 0 {name=RLN[3:0]
L="tcleval([size rload_l])"
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 260 -250 260 -180 {lab=RFP}
N 260 -120 260 -100 {lab=VSS}
C {lab_pin.sym} 260 -100 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -150 0 0 {name=CTP
model=cap_mim_m3_1
W="tcleval([size ctune_w])"
L="tcleval([size ctune_l])"
MF=1
spiceprefix=X}
N 460 -250 460 -180 {lab=RFN}
N 460 -120 460 -100 {lab=VSS}
C {lab_pin.sym} 460 -100 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -150 0 0 {name=CTN
model=cap_mim_m3_1
W="tcleval([size ctune_w])"
L="tcleval([size ctune_l])"
MF=1
spiceprefix=X}
