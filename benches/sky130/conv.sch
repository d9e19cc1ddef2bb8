v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {upmixer_core.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -140 -80 0 0 {name=l1 sig_type=std_logic lab=BBIP}
C {lab_pin.sym} -140 -60 0 0 {name=l2 sig_type=std_logic lab=BBIN}
C {lab_pin.sym} -140 -40 0 0 {name=l3 sig_type=std_logic lab=BBQP}
C {lab_pin.sym} -140 -20 0 0 {name=l4 sig_type=std_logic lab=BBQN}
C {lab_pin.sym} -140 0 0 0 {name=l5 sig_type=std_logic lab=LOIP}
C {lab_pin.sym} -140 20 0 0 {name=l6 sig_type=std_logic lab=LOIN}
C {lab_pin.sym} -140 40 0 0 {name=l7 sig_type=std_logic lab=LOQP}
C {lab_pin.sym} -140 60 0 0 {name=l8 sig_type=std_logic lab=LOQN}
C {lab_pin.sym} -140 80 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 140 -80 0 1 {name=l10 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 140 -60 0 1 {name=l11 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 140 -40 0 1 {name=l12 sig_type=std_logic lab=LP}
C {lab_pin.sym} 140 -20 0 1 {name=l13 sig_type=std_logic lab=LN}
C {lab_pin.sym} 0 -120 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {vsource.sym} -700 -300 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -330 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -270 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -620 -300 0 0 {name=Vvss value="0" savecurrent=false}
C {lab_pin.sym} -620 -330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -270 0 0 {name=l19 sig_type=std_logic lab=0}
C {isource.sym} -540 -300 0 0 {name=Iref value="\{i_ref\}"}
C {lab_pin.sym} -540 -330 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -540 -270 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {spiral_model.sym} 300 -120 0 0 {name=xspiralp model=spiral_sky130}
C {lab_pin.sym} 300 -160 0 0 {name=l22 sig_type=std_logic lab=LP}
C {lab_pin.sym} 300 -80 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {spiral_model.sym} 420 -120 0 0 {name=xspiraln model=spiral_sky130}
C {lab_pin.sym} 420 -160 0 0 {name=l25 sig_type=std_logic lab=LN}
C {lab_pin.sym} 420 -80 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {rated_load.sym} 300 40 0 0 {name=xloadp}
C {lab_pin.sym} 300 0 0 0 {name=l28 sig_type=std_logic lab=RFP}
C {rated_load.sym} 420 40 0 0 {name=xloadn}
C {lab_pin.sym} 420 0 0 0 {name=l29 sig_type=std_logic lab=RFN}
C {vsource.sym} -700 -60 0 0 {name=Vbbip value="sin(\{vbb_cm\} \{vbb_pp / 4\} \{fbase\} 0 0 90)" savecurrent=false}
C {lab_pin.sym} -700 -90 0 0 {name=l30 sig_type=std_logic lab=BBIP}
C {lab_pin.sym} -700 -30 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} -620 -60 0 0 {name=Vbbin value="sin(\{vbb_cm\} \{vbb_pp / 4\} \{fbase\} 0 0 270)" savecurrent=false}
C {lab_pin.sym} -620 -90 0 0 {name=l32 sig_type=std_logic lab=BBIN}
C {lab_pin.sym} -620 -30 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} -540 -60 0 0 {name=Vbbqp value="sin(\{vbb_cm\} \{vbb_pp / 4\} \{fbase\} 0 0 0)" savecurrent=false}
C {lab_pin.sym} -540 -90 0 0 {name=l34 sig_type=std_logic lab=BBQP}
C {lab_pin.sym} -540 -30 0 0 {name=l35 sig_type=std_logic lab=0}
C {vsource.sym} -460 -60 0 0 {name=Vbbqn value="sin(\{vbb_cm\} \{vbb_pp / 4\} \{fbase\} 0 0 180)" savecurrent=false}
C {lab_pin.sym} -460 -90 0 0 {name=l36 sig_type=std_logic lab=BBQN}
C {lab_pin.sym} -460 -30 0 0 {name=l37 sig_type=std_logic lab=0}
C {vsource.sym} -700 180 0 0 {name=Vloip value="sin(\{lo_cm\} \{vlo_pk\} \{flo1\} 0 0 90)" savecurrent=false}
C {lab_pin.sym} -700 150 0 0 {name=l38 sig_type=std_logic lab=LOIP}
C {lab_pin.sym} -700 210 0 0 {name=l39 sig_type=std_logic lab=0}
C {vsource.sym} -620 180 0 0 {name=Vloin value="sin(\{lo_cm\} \{vlo_pk\} \{flo1\} 0 0 270)" savecurrent=false}
C {lab_pin.sym} -620 150 0 0 {name=l40 sig_type=std_logic lab=LOIN}
C {lab_pin.sym} -620 210 0 0 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} -540 180 0 0 {name=Vloqp value="sin(\{lo_cm\} \{vlo_pk\} \{flo1\} 0 0 180)" savecurrent=false}
C {lab_pin.sym} -540 150 0 0 {name=l42 sig_type=std_logic lab=LOQP}
C {lab_pin.sym} -540 210 0 0 {name=l43 sig_type=std_logic lab=0}
C {vsource.sym} -460 180 0 0 {name=Vloqn value="sin(\{lo_cm\} \{vlo_pk\} \{flo1\} 0 0 0)" savecurrent=false}
C {lab_pin.sym} -460 150 0 0 {name=l44 sig_type=std_logic lab=LOQN}
C {lab_pin.sym} -460 210 0 0 {name=l45 sig_type=std_logic lab=0}
C {code_shown.sym} -700 320 0 0 {name=control only_toplevel=false value="
* CONDITIONS
.param fbase = \{bb_multiple * fbb\}
.param guard = 1n
.param lo_cm = \{vdd - lo_cm_below_vdd\}
.csparam flo2 = \{flo2\}
.csparam flo3 = \{flo3\}
.csparam lo_cm = \{lo_cm\}
.csparam vlo_pk = \{vlo_pk\}
* The tran runs 10 ps past the window, because $& passes six digits.
.csparam tstop = \{guard + 1 / fbase + 10e-12\}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Tones are changed by alter, not reset. A reset draws a new die in plain ngspice.

* tone 1
tran 4p $&tstop 0 4p
let vout = v(rfp) - v(rfn)
let idd = -i(vvdd)
wrdata conv.dat vout idd
set appendwrite
if $?probe_switch
  let delvto_tone1 = @m.xdut.xquad_i.xm11_0.msky130_fd_pr__nfet_01v8[delvto]
  print delvto_tone1
end

* tone 2
alter @vloip[sin] = [ $&lo_cm $&vlo_pk $&flo2 0 0 90 ]
alter @vloin[sin] = [ $&lo_cm $&vlo_pk $&flo2 0 0 270 ]
alter @vloqp[sin] = [ $&lo_cm $&vlo_pk $&flo2 0 0 180 ]
alter @vloqn[sin] = [ $&lo_cm $&vlo_pk $&flo2 0 0 0 ]
tran 4p $&tstop 0 4p
let vout = v(rfp) - v(rfn)
let idd = -i(vvdd)
wrdata conv.dat vout idd
if $?probe_switch
  let delvto_tone2 = @m.xdut.xquad_i.xm11_0.msky130_fd_pr__nfet_01v8[delvto]
  print delvto_tone2
end

* tone 3
alter @vloip[sin] = [ $&lo_cm $&vlo_pk $&flo3 0 0 90 ]
alter @vloin[sin] = [ $&lo_cm $&vlo_pk $&flo3 0 0 270 ]
alter @vloqp[sin] = [ $&lo_cm $&vlo_pk $&flo3 0 0 180 ]
alter @vloqn[sin] = [ $&lo_cm $&vlo_pk $&flo3 0 0 0 ]
tran 4p $&tstop 0 4p
let vout = v(rfp) - v(rfn)
let idd = -i(vvdd)
wrdata conv.dat vout idd
if $?probe_switch
  let delvto_tone3 = @m.xdut.xquad_i.xm11_0.msky130_fd_pr__nfet_01v8[delvto]
  print delvto_tone3
end
.endc
"}
