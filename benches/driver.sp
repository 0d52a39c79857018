efpa driver bench
* Runs 30 ns of simulated time: a 2 ns VDD_DRV ramp, then the input stage settles with the clock running.

.include ../spice/efpa_driver.sp
.include efpa_bias.inc

* supplies
vdrv vdd_drv 0 pwl(0 0 2n {vdrv})
vpa vdd_pa 0 {vdd}
vcas vcas 0 {vcas}
ren vdd_drv en 1k

* clock, 0 dBm available from 50 ohm each side
vclkp clk_p 0 dc 0 sin(0 0.6325 2.4g)
vclkn clk_n 0 dc 0 sin(0 -0.6325 2.4g)
rsrcp clk_p rfin_p 50
rsrcn clk_n rfin_n 50

* driver into the switch pair
xdrv rfin_p rfin_n en pre_p pre_n gate_p gate_n rf_ok vdd_drv 0 efpa_driver
xsw drain_p drain_n gate_p gate_n vcas 0 efpa_switch
rloadp vdd_pa drain_p 20
rloadn vdd_pa drain_n 20

* detector sampling switches, 20 fF on each PRE
xsampp pre_p 0 cparasitic c=20f
xsampn pre_n 0 cparasitic c=20f

* Build a replica of efpa_drv_in from its own two parts, opened at the P-side feedback resistor.
* vprobe and iprobe inject in turn (double injection), so the opening keeps the DC bias and both loads.
* The replica has no clock, so its clock-loss detector holds RUN low, as the real circuit does at DC.
vrep vdd_rep 0 {vdrv}
rrepp rep_rfin_p 0 50
rrepn rep_rfin_n 0 50
xreppas rep_rfin_p rep_rfin_n rep_gin_p rep_gin_n rep_fb_p rep_gin_n rep_a_p rep_a_n 0 efpa_drv_in_passive
xrepchain rep_gin_p rep_gin_n rep_a_p rep_a_n vdd_rep rep_pre_p rep_pre_n rep_rf_ok vdd_rep 0 efpa_drv_in_chain
vprobe rep_gin_p rep_fb_p dc 0 ac 1
iprobe 0 rep_fb_p dc 0 ac 0
xrepsampp rep_pre_p 0 cparasitic c=20f
xrepsampn rep_pre_n 0 cparasitic c=20f
xrepout rep_pre_p rep_pre_n rep_gate_p rep_gate_n vdd_rep 0 efpa_drv_out
xrepsw rep_drain_p rep_drain_n rep_gate_p rep_gate_n vcas 0 efpa_switch
rrepdp vdd_pa rep_drain_p 20
rrepdn vdd_pa rep_drain_n 20

.control
save v(gate_p) v(gate_n) v(vdd_drv) i(vdrv) v(xdrv.xin.gin_p) v(xdrv.xin.gin_n) v(rep_gin_p) v(rep_fb_p) i(vprobe)

* run the start-up, 200 points a carrier period
let tper = 1/2.4e9
let tstep = tper/200
tran $&tstep 30n 0 $&tstep

* window of the last 8 periods
let tstop = 30e-9
let start = tstop - 8*tper
meas tran vsupply avg v(vdd_drv) from=$&start to=$&tstop
let low = 0.1*vsupply
let high = 0.9*vsupply
let half = 0.5*vsupply

* measure 10-90% edges
meas tran p_rise10 when v(gate_p)=$&low rise=1 td=$&start
meas tran p_rise90 when v(gate_p)=$&high rise=1 td=$&p_rise10
meas tran p_fall90 when v(gate_p)=$&high fall=1 td=$&start
meas tran p_fall10 when v(gate_p)=$&low fall=1 td=$&p_fall90
meas tran n_rise10 when v(gate_n)=$&low rise=1 td=$&start
meas tran n_rise90 when v(gate_n)=$&high rise=1 td=$&n_rise10
meas tran n_fall90 when v(gate_n)=$&high fall=1 td=$&start
meas tran n_fall10 when v(gate_n)=$&low fall=1 td=$&n_fall90
let gate_rise_p_ps = 1e12*(p_rise90 - p_rise10)
let gate_rise_n_ps = 1e12*(n_rise90 - n_rise10)
let gate_fall_p_ps = 1e12*(p_fall10 - p_fall90)
let gate_fall_n_ps = 1e12*(n_fall10 - n_fall90)
let gate_rise_ps = gate_rise_p_ps
if gate_rise_n_ps > gate_rise_p_ps
  let gate_rise_ps = gate_rise_n_ps
end
let gate_fall_ps = gate_fall_p_ps
if gate_fall_n_ps > gate_fall_p_ps
  let gate_fall_ps = gate_fall_n_ps
end

* measure duty at half supply, and turn-on spacing against half a period
meas tran p_on when v(gate_p)=$&half rise=1 td=$&start
meas tran p_off when v(gate_p)=$&half fall=1 td=$&p_on
meas tran p_next when v(gate_p)=$&half rise=1 td=$&p_off
meas tran n_on when v(gate_n)=$&half rise=1 td=$&p_on
meas tran n_off when v(gate_n)=$&half fall=1 td=$&n_on
meas tran n_next when v(gate_n)=$&half rise=1 td=$&n_off
let duty_p_pct = 100*(p_off - p_on)/(p_next - p_on)
let duty_n_pct = 100*(n_off - n_on)/(n_next - n_on)
let duty_pct = duty_p_pct
if abs(duty_n_pct - 50) > abs(duty_p_pct - 50)
  let duty_pct = duty_n_pct
end
let skew_ps = 1e12*abs(n_on - p_on - tper/2)

* measure the driver supply current
meas tran idrv avg i(vdrv) from=$&start to=$&tstop
let idrv_ma = -1000*idrv
print gate_rise_ps gate_fall_ps duty_pct duty_p_pct duty_n_pct skew_ps idrv_ma

* measure bias settling
* bias_settle_ns runs from the end of the ramp to the end of the last carrier period whose mean GIN_P or
* GIN_N lies outside +/-5 mV of its final value, the mean of the last 4 periods.
linearize v(xdrv.xin.gin_p) v(xdrv.xin.gin_n)
let ramp = 2e-9
let first = floor(ramp/tstep + 0.5)
let periods = floor((length(time) - 1 - first)/200)
let gin_p = v(xdrv.xin.gin_p)
let gin_n = v(xdrv.xin.gin_n)
let bias_p = vector(periods)
let bias_n = vector(periods)
let k = 0
while k < periods
  let lower = first + 200*k
  let upper = lower + 199
  let bias_p[k] = mean(gin_p[lower,upper])
  let bias_n[k] = mean(gin_n[lower,upper])
  let k = k + 1
end
let last = periods - 4
let final_p = mean(bias_p[last,periods-1])
let final_n = mean(bias_n[last,periods-1])
let settled = 0
let k = 0
while k < periods
  if abs(bias_p[k] - final_p) > 5e-3 | abs(bias_n[k] - final_n) > 5e-3
    let settled = k + 1
  end
  let k = k + 1
end
let bias_settle_ns = 1e9*settled*tper
let bias_final_v = final_p
print bias_final_v bias_settle_ns

* measure loop gain and phase margin
ac dec 20 1e5 1e11
let loop_v = -v(rep_fb_p)/v(rep_gin_p)
set voltage_plot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1e5 1e11
let loop_i = (1 + i(vprobe))/(-i(vprobe))
let loop = ({$voltage_plot}.loop_v*loop_i - 1)/({$voltage_plot}.loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let loop_dc_db = loop_db[0]
meas ac loop_ugf_hz when loop_db=0
meas ac loop_ugf_phase find loop_phase at=loop_ugf_hz
let loop_pm_deg = 180 + loop_ugf_phase
print loop_dc_db loop_pm_deg

.endc
