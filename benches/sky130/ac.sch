v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {upmixer_core.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -140 -80 0 0 {name=l46 sig_type=std_logic lab=BBIP}
C {lab_pin.sym} -140 -60 0 0 {name=l47 sig_type=std_logic lab=BBIN}
C {lab_pin.sym} -140 -40 0 0 {name=l48 sig_type=std_logic lab=BBQP}
C {lab_pin.sym} -140 -20 0 0 {name=l49 sig_type=std_logic lab=BBQN}
C {lab_pin.sym} -140 0 0 0 {name=l50 sig_type=std_logic lab=LOIP}
C {lab_pin.sym} -140 20 0 0 {name=l51 sig_type=std_logic lab=LOIN}
C {lab_pin.sym} -140 40 0 0 {name=l52 sig_type=std_logic lab=LOQP}
C {lab_pin.sym} -140 60 0 0 {name=l53 sig_type=std_logic lab=LOQN}
C {lab_pin.sym} -140 80 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 140 -80 0 1 {name=l55 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 140 -60 0 1 {name=l56 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 140 -40 0 1 {name=l57 sig_type=std_logic lab=LP}
C {lab_pin.sym} 140 -20 0 1 {name=l58 sig_type=std_logic lab=LN}
C {lab_pin.sym} 0 -120 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {vsource.sym} -700 -300 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -330 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -270 0 0 {name=l62 sig_type=std_logic lab=0}
C {vsource.sym} -620 -300 0 0 {name=Vvss value="0" savecurrent=false}
C {lab_pin.sym} -620 -330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -270 0 0 {name=l64 sig_type=std_logic lab=0}
C {isource.sym} -540 -300 0 0 {name=Iref value="\{i_ref\}"}
C {lab_pin.sym} -540 -330 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -540 -270 0 0 {name=l66 sig_type=std_logic lab=IBIAS}
C {spiral_model.sym} 300 -120 0 0 {name=xspiralp model=spiral_sky130}
C {lab_pin.sym} 300 -160 0 0 {name=l67 sig_type=std_logic lab=LP}
C {lab_pin.sym} 300 -80 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -120 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {spiral_model.sym} 420 -120 0 0 {name=xspiraln model=spiral_sky130}
C {lab_pin.sym} 420 -160 0 0 {name=l70 sig_type=std_logic lab=LN}
C {lab_pin.sym} 420 -80 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -120 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {rated_load.sym} 300 40 0 0 {name=xloadp}
C {lab_pin.sym} 300 0 0 0 {name=l73 sig_type=std_logic lab=RFP}
C {rated_load.sym} 420 40 0 0 {name=xloadn}
C {lab_pin.sym} 420 0 0 0 {name=l74 sig_type=std_logic lab=RFN}
C {vsource.sym} -700 -60 0 0 {name=Vbbip value="\{vbb_cm\}" savecurrent=false}
C {lab_pin.sym} -700 -90 0 0 {name=l75 sig_type=std_logic lab=BBIP}
C {lab_pin.sym} -700 -30 0 0 {name=l76 sig_type=std_logic lab=0}
C {vsource.sym} -620 -60 0 0 {name=Vbbin value="\{vbb_cm\}" savecurrent=false}
C {lab_pin.sym} -620 -90 0 0 {name=l77 sig_type=std_logic lab=BBIN}
C {lab_pin.sym} -620 -30 0 0 {name=l78 sig_type=std_logic lab=0}
C {vsource.sym} -540 -60 0 0 {name=Vbbqp value="\{vbb_cm\}" savecurrent=false}
C {lab_pin.sym} -540 -90 0 0 {name=l79 sig_type=std_logic lab=BBQP}
C {lab_pin.sym} -540 -30 0 0 {name=l80 sig_type=std_logic lab=0}
C {vsource.sym} -460 -60 0 0 {name=Vbbqn value="\{vbb_cm\}" savecurrent=false}
C {lab_pin.sym} -460 -90 0 0 {name=l81 sig_type=std_logic lab=BBQN}
C {lab_pin.sym} -460 -30 0 0 {name=l82 sig_type=std_logic lab=0}
C {vsource.sym} -700 180 0 0 {name=Vloip value="\{lo_cm + vlo_pk\}" savecurrent=false}
C {lab_pin.sym} -700 150 0 0 {name=l83 sig_type=std_logic lab=LOIP}
C {lab_pin.sym} -700 210 0 0 {name=l84 sig_type=std_logic lab=0}
C {vsource.sym} -620 180 0 0 {name=Vloin value="\{lo_cm - vlo_pk\}" savecurrent=false}
C {lab_pin.sym} -620 150 0 0 {name=l85 sig_type=std_logic lab=LOIN}
C {lab_pin.sym} -620 210 0 0 {name=l86 sig_type=std_logic lab=0}
C {vsource.sym} -540 180 0 0 {name=Vloqp value="\{lo_cm + vlo_pk\}" savecurrent=false}
C {lab_pin.sym} -540 150 0 0 {name=l87 sig_type=std_logic lab=LOQP}
C {lab_pin.sym} -540 210 0 0 {name=l88 sig_type=std_logic lab=0}
C {vsource.sym} -460 180 0 0 {name=Vloqn value="\{lo_cm - vlo_pk\}" savecurrent=false}
C {lab_pin.sym} -460 150 0 0 {name=l89 sig_type=std_logic lab=LOQN}
C {lab_pin.sym} -460 210 0 0 {name=l90 sig_type=std_logic lab=0}
C {isource.sym} 620 -300 0 0 {name=Iacp value="dc 0 ac 0.5"}
C {lab_pin.sym} 620 -330 0 0 {name=l91 sig_type=std_logic lab=0}
C {lab_pin.sym} 620 -270 0 0 {name=l92 sig_type=std_logic lab=RFP}
C {isource.sym} 700 -300 0 0 {name=Iacn value="dc 0 ac 0.5"}
C {lab_pin.sym} 700 -330 0 0 {name=l93 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 700 -270 0 0 {name=l94 sig_type=std_logic lab=0}
C {code_shown.sym} -700 320 0 0 {name=control only_toplevel=false value="
* CONDITIONS
* LO held at its peak on both paths: one switch of each pair on, so no switch pair bridges RFP and RFN
.param lo_cm = \{vdd - lo_cm_below_vdd\}
.csparam ftone = \{flo1 + fbb\}

.control
set num_threads=1
ac dec 200 10meg 20g
let zside = mag(v(rfp) - v(rfn))

* MEASUREMENTS
let zdc = zside[0]
let zthreshold = zdc / sqrt(2)
meas ac bw_hz when zside = $&zthreshold fall=last
let bw_ghz = bw_hz / 1e9
meas ac z_ch1_ohm find zside at = $&ftone
print bw_ghz z_ch1_ohm zdc
.endc
"}
