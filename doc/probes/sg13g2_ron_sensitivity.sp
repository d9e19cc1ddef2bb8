ron_sensitivity: dln(Ron)/dln(x) of one sg13_lv_nmos finger in triode, x = factuo, w, l, and gm/Id
* at the quad_ron bench's tt point: Vgs 0.98 V, source 0.41 V, Vds 50 mV
* the PSP model is instanced directly for factuo, so its card is read at the top level too
.param pre_layout=1 rfmode=0 ng=1 swsoa=0 w=1u l=0.13u
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib
.temp 27
VD d 0 0.46
VS s 0 0.41
VG g 0 1.39
V0 d d0 0
V1 d d1 0
V2 d d2 0
V3 d d3 0
V4 d d4 0
XM0 d0 g s 0 sg13_lv_nmos w=1u l=0.13u ng=1
N1 d1 g s 0 sg13g2_lv_nmos_psp w=1u l=0.13u nf=1 ngcon=2 factuo=1.01
XM2 d2 g s 0 sg13_lv_nmos w=1.004u l=0.13u ng=1
XM3 d3 g s 0 sg13_lv_nmos w=1u l=0.132u ng=1
N4 d4 g s 0 sg13g2_lv_nmos_psp w=1u l=0.13u nf=1 ngcon=2 delvto=0.001
.control
set num_threads=1
op
let s_beta = (i(V0) / i(V1) - 1) / 0.01
let s_w = (i(V0) / i(V2) - 1) / 0.004
let s_l = (i(V0) / i(V3) - 1) / (0.002 / 0.13)
let gm_id = (1 - i(V4) / i(V0)) / 0.001
print s_beta s_w s_l gm_id
.endc
.end
