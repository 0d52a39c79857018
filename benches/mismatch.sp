efpa mismatch bench: driver, switch pair and trim bank at code 8, 14 ns simulated, then four .ac points
.include ../spice/efpa_driver.sp
.include efpa_bias.inc
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp

* supplies and cascode bias
vpa vdd_pa 0 {vdd}
vdr vdd_drv 0 {vdrv}
vcs vcas_src 0 {vcas}
rcs vcas_src vcas {rvcas}

* gates from the driver, so that its sampled skew reaches the turn-on voltages
vrp rfp_src 0 sin(0 0.6325 {f0} 0 0 0)
vrn rfn_src 0 sin(0 0.6325 {f0} 0 0 180)
rrp rfp_src rfin_p 50
rrn rfn_src rfin_n 50
ren vdd_drv en 100
xdrv rfin_p rfin_n en pre_p pre_n gate_p gate_n rf_ok vdd_drv 0 efpa_driver

* code 8 through 100 ohm
vc3 c3_src 0 {vdrv}
vc2 c2_src 0 0
vc1 c1_src 0 0
vc0 c0_src 0 0
rc3 c3_src code3 100
rc2 c2_src code2 100
rc1 c1_src code1 100
rc0 c0_src code0 100
.csparam code_high = {vdrv}

* switch pair and bank on the tanks and balun
xsw drain_p drain_n gate_p gate_n vcas 0 efpa_switch
xbank drain_p drain_n code3 code2 code1 code0 vcas vdd_pa vdd_drv 0 efpa_trim_bank
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

* ac probes, idle in the transient
* Each side's step is measured with the other drain shorted to ground for AC by its
* probe capacitor, so the balun's coupling does not mix the two sides.
ipp 0 drain_p dc 0 ac 1
ipn 0 drain_n dc 0 ac 0
cap_p drain_p 0 1e-18
cap_n drain_n 0 1e-18

.control
save v(drain_p) v(drain_n) v(gate_p) v(gate_n) v(vt) v(vdd_pa)
tran 1p 14n 0 2p

* turn-on voltage of each side, mean of the last four cycles
meas tran onp1 find v(drain_p) when v(gate_p)=v(vt) rise=1 td=12.3n
meas tran onp2 find v(drain_p) when v(gate_p)=v(vt) rise=2 td=12.3n
meas tran onp3 find v(drain_p) when v(gate_p)=v(vt) rise=3 td=12.3n
meas tran onp4 find v(drain_p) when v(gate_p)=v(vt) rise=4 td=12.3n
meas tran onn1 find v(drain_n) when v(gate_n)=v(vt) rise=1 td=12.3n
meas tran onn2 find v(drain_n) when v(gate_n)=v(vt) rise=2 td=12.3n
meas tran onn3 find v(drain_n) when v(gate_n)=v(vt) rise=3 td=12.3n
meas tran onn4 find v(drain_n) when v(gate_n)=v(vt) rise=4 td=12.3n
let von_p_v = (onp1+onp2+onp3+onp4)/4
let von_n_v = (onn1+onn2+onn3+onn4)/4
let supply = v(vdd_pa)[0]
let von_delta_pct = 100*abs(von_p_v - von_n_v)/supply
print von_p_v von_n_v von_delta_pct

* bank step of side P, code 9 against code 8, drain N shorted for AC
alter cap_n = 1
ac lin 1 2.4g 2.4g
alter vc0 dc = code_high
ac lin 1 2.4g 2.4g

* bank step of side N, drain P shorted for AC
alter cap_n = 1e-18
alter cap_p = 1
alter ipp acmag = 0
alter ipn acmag = 1
ac lin 1 2.4g 2.4g
alter vc0 dc = 0
ac lin 1 2.4g 2.4g
let step_p_ff = 1e15*imag(1/ac2.v(drain_p) - 1/ac1.v(drain_p))/(2*pi*2.4e9)
let step_n_ff = 1e15*imag(1/ac3.v(drain_n) - 1/ac4.v(drain_n))/(2*pi*2.4e9)
let step_delta_pct = 100*abs(step_p_ff - step_n_ff)/(0.5*(step_p_ff + step_n_ff))
print step_p_ff step_n_ff step_delta_pct
.endc
.end
