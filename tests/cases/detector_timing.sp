* Detector sampler timing against the switch gate threshold

* detector with quiet inputs
xdet DRAIN_P DRAIN_N PRE_P PRE_N VTH STROBE COMP RST_N vdd_bench 0 efpa_detector
vdrain_p DRAIN_P 0 0.1
vdrain_n DRAIN_N 0 0.1
vvth VTH 0 0.02
vstrobe STROBE 0 0
vrst RST_N 0 0

* threshold devices: the switch's lv transistor and the sampler
vgate_lv gate_lv 0 0
vdrain_lv drain_lv 0 0.05
xlv drain_lv gate_lv 0 0 sg13_lv_nmos w=320u l=0.13u ng=32
vgate_s gate_s 0 0
vdrain_s drain_s 0 0.05
xs drain_s gate_s 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=2

.options method=gear reltol=1e-4 rshunt=1e12

.control
* constant-current thresholds at 100 nA per square
* The sampler holds once PRE_P falls to its threshold above the tap, taken as 20 mV.
dc vgate_lv 0 1 1m
meas dc vt_lv when i(vdrain_lv)=-246.15u
set vt_gate = $&vt_lv
dc vgate_s 0 1 1m
meas dc vt_sampler when i(vdrain_s)=-2.692u
let vt_hold = vt_sampler + 0.02
set vt_hold = $&vt_hold

* second falling PRE_P edge and the GATE_P edge that follows it
tran 1p 1.7n
let vdrv_90 = 0.9*v(vdd_bench)[0]
let vdrv_10 = 0.1*v(vdd_bench)[0]
meas tran t_pre when v(PRE_P)=$vt_hold fall=2
meas tran t_gate when v(GATE_P)=$vt_gate rise=1 td=$&t_pre
meas tran t_pre_90 when v(PRE_P)=$&vdrv_90 fall=2
meas tran t_pre_10 when v(PRE_P)=$&vdrv_10 fall=2
let vt_gate = $vt_gate
let hold_advance = t_gate - t_pre
let pre_fall = t_pre_10 - t_pre_90
let ton = t_gate - 416.6667p*floor(t_gate/416.6667p)
print vt_gate hold_advance pre_fall ton
.endc
