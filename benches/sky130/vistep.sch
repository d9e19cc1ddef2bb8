v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -100 0 0 {name=Vbbp value="pulse(\{vbb_low\} \{vbb_high\} \{t_step\} \{t_edge\} \{t_edge\} 1 2)" savecurrent=false}
C {lab_pin.sym} -700 -130 0 0 {name=l1 sig_type=std_logic lab=BBP}
C {lab_pin.sym} -700 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -620 -100 0 0 {name=Vbbn value="pulse(\{vbb_high\} \{vbb_low\} \{t_step\} \{t_edge\} \{t_edge\} 1 2)" savecurrent=false}
C {lab_pin.sym} -620 -130 0 0 {name=l3 sig_type=std_logic lab=BBN}
C {lab_pin.sym} -620 -70 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -700 -460 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -490 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -430 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -620 -460 0 0 {name=Vvss value="0" savecurrent=false}
C {lab_pin.sym} -620 -490 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -430 0 0 {name=l8 sig_type=std_logic lab=0}
C {isource.sym} -460 -410 0 0 {name=Iref value="\{i_ref\}"}
C {lab_pin.sym} -460 -440 0 0 {name=l9 sig_type=std_logic lab=VDD}
N -460 -380 -460 -350 {lab=IBIAS}
N -460 -350 -460 -330 {lab=IBIAS}
N -500 -300 -520 -300 {lab=IBIAS}
N -520 -300 -520 -350 {lab=IBIAS}
N -520 -350 -460 -350 {lab=IBIAS}
N -460 -350 -400 -350 {lab=IBIAS}
N -400 -350 -400 -300 {lab=IBIAS}
N -400 -300 -340 -300 {lab=IBIAS}
C {lab_pin.sym} -520 -350 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -480 -300 0 0 {name=MNB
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
N -460 -300 -440 -300 {lab=VSS}
C {lab_pin.sym} -440 -300 2 0 {name=l11 sig_type=std_logic lab=VSS}
N -460 -270 -460 -250 {lab=VSS}
C {lab_pin.sym} -460 -250 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -320 -300 0 0 {name=MNP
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
N -300 -300 -280 -300 {lab=VSS}
C {lab_pin.sym} -280 -300 2 0 {name=l13 sig_type=std_logic lab=VSS}
N -300 -270 -300 -250 {lab=VSS}
C {lab_pin.sym} -300 -250 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -320 -460 0 0 {name=MPB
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
N -300 -490 -300 -510 {lab=VDD}
C {lab_pin.sym} -300 -510 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -300 -460 -280 -460 {lab=VDD}
C {lab_pin.sym} -280 -460 2 0 {name=l16 sig_type=std_logic lab=VDD}
N -300 -430 -300 -380 {lab=VBP}
N -300 -380 -300 -330 {lab=VBP}
N -340 -460 -360 -460 {lab=VBP}
N -360 -460 -360 -380 {lab=VBP}
N -360 -380 -300 -380 {lab=VBP}
N -300 -380 -200 -380 {lab=VBP}
C {lab_pin.sym} -200 -380 2 0 {name=l17 sig_type=std_logic lab=VBP}
C {vi_converter.sym} 100 -300 0 0 {name=xdut}
N 0 -340 -40 -340 {lab=BBP}
C {lab_pin.sym} -40 -340 0 0 {name=l18 sig_type=std_logic lab=BBP}
N 0 -320 -40 -320 {lab=BBN}
C {lab_pin.sym} -40 -320 0 0 {name=l19 sig_type=std_logic lab=BBN}
N 0 -260 -40 -260 {lab=VBP}
C {lab_pin.sym} -40 -260 0 0 {name=l20 sig_type=std_logic lab=VBP}
N 100 -380 100 -400 {lab=VDD}
C {lab_pin.sym} 100 -400 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 100 -220 100 -200 {lab=VSS}
C {lab_pin.sym} 100 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 200 -340 220 -340 {lab=S1}
N 220 -340 220 -420 {lab=S1}
N 220 -420 360 -420 {lab=S1}
C {lab_pin.sym} 220 -420 0 0 {name=l23 sig_type=std_logic lab=S1}
C {vcvs.sym} 360 -390 0 0 {name=ES1 value=1}
N 360 -360 360 -340 {lab=VSS}
C {lab_pin.sym} 360 -340 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 320 -410 300 -410 {lab=SREP}
C {lab_pin.sym} 300 -410 0 0 {name=l25 sig_type=std_logic lab=SREP}
N 320 -370 300 -370 {lab=VSS}
C {lab_pin.sym} 300 -370 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 200 -320 220 -320 {lab=S2}
N 220 -320 220 -240 {lab=S2}
N 220 -240 360 -240 {lab=S2}
C {lab_pin.sym} 220 -240 0 0 {name=l27 sig_type=std_logic lab=S2}
C {vcvs.sym} 360 -210 0 0 {name=ES2 value=1}
N 360 -180 360 -160 {lab=VSS}
C {lab_pin.sym} 360 -160 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 320 -230 300 -230 {lab=SREP}
C {lab_pin.sym} 300 -230 0 0 {name=l29 sig_type=std_logic lab=SREP}
N 320 -190 300 -190 {lab=VSS}
C {lab_pin.sym} 300 -190 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {vsource.sym} 520 -300 0 0 {name=Vlo value="\{vdd - lo_cm_below_vdd\}" savecurrent=false}
N 520 -330 600 -330 {lab=LOCM}
C {lab_pin.sym} 520 -330 0 0 {name=l31 sig_type=std_logic lab=LOCM}
N 520 -270 520 -250 {lab=0}
C {lab_pin.sym} 520 -250 0 0 {name=l32 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 620 -330 0 0 {name=MSW[1:0]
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
N 640 -360 640 -380 {lab=VDD}
C {lab_pin.sym} 640 -380 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 640 -330 660 -330 {lab=VSS}
C {lab_pin.sym} 660 -330 2 0 {name=l34 sig_type=std_logic lab=VSS}
N 640 -300 640 -260 {lab=SREP}
C {isource.sym} 640 -230 0 0 {name=Iswitch value="\{i_switch\}"}
N 640 -200 640 -180 {lab=VSS}
C {lab_pin.sym} 640 -180 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 640 -260 700 -260 {lab=SREP}
C {lab_pin.sym} 700 -260 2 0 {name=l36 sig_type=std_logic lab=SREP}
C {code_shown.sym} -700 0 0 0 {name=control only_toplevel=false value="
* CONDITIONS
.param i_switch = \{i_ref * source_units / bias_p_units * output_units / mirror_units / 2\}
.param t_step = 1n
* An edge far faster than the loop, so the figure is the converter's own.
.param t_edge = 10p
.param t_settle = 10n
.param vbb_low = \{vbb_cm - vbb_pp / 4\}
.param vbb_high = \{vbb_cm + vbb_pp / 4\}
.csparam tstop = \{t_step + t_settle\}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 2p
* The branch currents of ES1 and ES2 are minus the currents into S1 and S2, so iout is I(S1) - I(S2).
let vin = v(bbp) - v(bbn)
let iout = i(es2) - i(es1)
wrdata vistep.dat vin iout
.endc
"}
