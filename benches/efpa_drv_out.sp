efpa drv_out bench: output stage between copies of its driving stage and the switch gates, 2.4 GHz, 6 ns simulated

.include ../spice/efpa_drv_out.sp
.include ../spice/efpa_switch.sp
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp

.include efpa_bias.inc
.param tper={1/2.4e9}

* supplies
vdrv vdd_drv 0 {vdrv}
vpre vdd_pre 0 {vdrv}
vpa vdd_pa 0 {vdd}
vbias vcas_src 0 {vcas}
rcas vcas_src vcas 5

* complementary inputs, 40 ps edges through 10 ohm into copies of the PRE stage of efpa_drv_in
vprep f_p_src 0 pulse(0 {vdrv} {tper/2} 40p 40p {tper/2-40e-12} {tper})
vpren f_n_src 0 pulse(0 {vdrv} 0 40p 40p {tper/2-40e-12} {tper})
rprep f_p_src f_p 10
rpren f_n_src f_n 10
xprepp pre_p f_p vdd_pre vdd_pre sg13_lv_pmos w=328u l=0.13u ng=82
xprepn pre_p f_p 0 0 sg13_lv_nmos w=152u l=0.13u ng=38
xprenp pre_n f_n vdd_pre vdd_pre sg13_lv_pmos w=328u l=0.13u ng=82
xprenn pre_n f_n 0 0 sg13_lv_nmos w=152u l=0.13u ng=38

* output stage into the switch pair, tanks and balun
xdut pre_p pre_n gate_p gate_n vdd_drv 0 efpa_drv_out
xsw drain_p drain_n gate_p gate_n vcas 0 efpa_switch
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

.control
save v(gate_p) v(gate_n) v(vdd_drv) i(vdrv)
tran 0.5p 6n 0 1p

* window of the last 4 periods
let tper = 1/2.4e9
let tstop = 6e-9
let start = tstop - 4*tper
meas tran vsupply avg v(vdd_drv) from=$&start to=$&tstop
let low = 0.1*vsupply
let high = 0.9*vsupply
let half = 0.5*vsupply

* measure 10 to 90% edges of both gates
meas tran p_rise10 when v(gate_p)=$&low rise=1 td=$&start
meas tran p_rise90 when v(gate_p)=$&high rise=1 td=$&p_rise10
meas tran p_fall90 when v(gate_p)=$&high fall=1 td=$&start
meas tran p_fall10 when v(gate_p)=$&low fall=1 td=$&p_fall90
meas tran n_rise10 when v(gate_n)=$&low rise=1 td=$&start
meas tran n_rise90 when v(gate_n)=$&high rise=1 td=$&n_rise10
meas tran n_fall90 when v(gate_n)=$&high fall=1 td=$&start
meas tran n_fall10 when v(gate_n)=$&low fall=1 td=$&n_fall90
let rise_p_ps = 1e12*(p_rise90 - p_rise10)
let fall_p_ps = 1e12*(p_fall10 - p_fall90)
let rise_n_ps = 1e12*(n_rise90 - n_rise10)
let fall_n_ps = 1e12*(n_fall10 - n_fall90)
let gate_edge_ps = rise_p_ps
if fall_p_ps > gate_edge_ps
  let gate_edge_ps = fall_p_ps
end
if rise_n_ps > gate_edge_ps
  let gate_edge_ps = rise_n_ps
end
if fall_n_ps > gate_edge_ps
  let gate_edge_ps = fall_n_ps
end

* measure the duty of GATE_P at half supply
meas tran p_on when v(gate_p)=$&half rise=1 td=$&start
meas tran p_off when v(gate_p)=$&half fall=1 td=$&p_on
meas tran p_next when v(gate_p)=$&half rise=1 td=$&p_off
let duty_p_pct = 100*(p_off - p_on)/(p_next - p_on)

* measure the VDD_DRV supply power
meas tran idrv avg i(vdrv) from=$&start to=$&tstop
let pdrv_mw = -1000*idrv*vsupply

print gate_edge_ps rise_p_ps fall_p_ps rise_n_ps fall_n_ps duty_p_pct pdrv_mw
.endc
.end
