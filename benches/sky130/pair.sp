pair: offset, gm and drain current of pair_1_sky130 at the up-mixer's input pair bias (DC)
* CONDITIONS
* gates at the up-mixer's baseband common mode vbb_cm, plus and minus vid/2
* tail 2 I1 from S, an ideal current source, so each device carries the sizing current I1 at balance
* body VSS follows S (gain 1): the up-mixer's M1, M2 sit in wells tied to their sources
* body and drains follow S only between 0 V and vbb_cm, and the servo's vid stays within 50 mV:
* unbounded, they let ngspice find a second solution with S 25 V up, held by gate tunnelling
* drains vds above S, the Vds of the gm/Id table
* a servo sets vid so that the drain currents are equal, loop gain rt gm (about 1e4)
* gm from the shift of vid when itest is added to one drain's meter, each way, in one dc sweep
* vdd does not enter, because every level follows vbb_cm and S

.param vbb_cm = 1.225
.param i1 = 1.11111m
.param vds = 0.9
.param rt = 1e6
.param itest = 10u
.csparam itest_a = {itest}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../tests/cases/pair_1_sky130/pair_1_sky130.spice

Xdut G1 G2 D1 D2 S VSS pair_1_sky130

* gates, driven by the servo
Vcm CM 0 {vbb_cm}
Eg1 G1 CM VID 0 0.5
Eg2 G2 CM VID 0 -0.5

* tail and body
Itail S 0 {2 * i1}
Bbody VSS 0 V = min(max(v(s), 0), {vbb_cm})

* drains and their meters
Bhold H 0 V = min(max(v(s), 0), {vbb_cm})
Vd1 D1 H {vds}
Vd2 D2 H {vds}
Itest H D1 0

* servo: vid = -rt (meter 1 - meter 2), held within 50 mV
Bvid VID 0 V = 0.05 * tanh({rt} / 0.05 * (i(vd1) - i(vd2)))

.control
set num_threads=1

* BALANCE AND gm
* One sweep of the test current through -itest, 0 and +itest: each point starts from the one before.
let ip = itest_a
let im = -itest_a
let settled = 1e-3 * itest_a
set ip = "$&ip"
set im = "$&im"
set settled = "$&settled"
dc itest $im $ip $ip
let vid = v(g1) - v(g2)
let err = abs(i(vd1) - i(vd2))
let id1 = -i(vd1)

* MEASUREMENTS
* Nothing is printed unless the servo holds the meters equal to a thousandth of itest at every
* point and gm comes out positive. The meters stay equal, so the devices differ by the test current.
if length(vid) = 3
  if vecmax(err) < $settled and vid[2] > vid[0]
    let vos_mv = 1e3 * vid[1]
    let gm_ms = 1e3 * 2 * $ip / (vid[2] - vid[0])
    let id_ua = 1e6 * id1[1]
    print vos_mv
    print gm_ms
    print id_ua
  end
end
.endc
.end
