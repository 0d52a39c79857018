efpa ramp bench: supplies ramped in three orders with the RF clock on and EN high, runs of 14, 14 and 12 ns simulated

.include ../spice/efpa_driver.sp
.include ../spice/efpa_core.sp
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp
.include efpa_bias.inc

* ramp starts, VDD_DRV first in the first run
* The input stage starts switching up to 8 ns after VDD_DRV at ss_cold, so VDD_PA follows it at 9 ns
* in the first run, and the runs last until the driver has switched for a few nanoseconds.
.param tramp=2n tdrv=0.2n tpa=9n

* supplies ramped from zero
vpa vdd_pa 0 pwl(0 0 {tpa} 0 {tpa+tramp} {vdd})
vdr vdd_drv 0 pwl(0 0 {tdrv} 0 {tdrv+tramp} {vdrv})

* VCAS ramps with VDD_PA, through the largest source impedance allowed
vcs vcas_src 0 pwl(0 0 {tpa} 0 {tpa+tramp} {vcas})
rcs vcas_src vcas {rvcas}
vts vth_src 0 {vth}
rts vth_src vth 100

* RF clock on from the start, 0 dBm available from 50 ohm on each side
vrp rfp_src 0 sin(0 0.6325 {f0} 0 0 0)
vrn rfn_src 0 sin(0 0.6325 {f0} 0 0 180)
rrp rfp_src rfin_p 50
rrn rfn_src rfin_n 50

* EN tied high through 100 ohm, code 0, detector idle
ren vdd_drv en 100
rc3 code3 0 100
rc2 code2 0 100
rc1 code1 0 100
rc0 code0 0 100
rsb strobe 0 100
* reset held through power-up, as the test procedure holds it
rrs rst_n 0 100

xdut rfin_p rfin_n en rst_n code3 code2 code1 code0 vcas vth strobe comp rf_ok drain_p drain_n vdd_pa vdd_drv 0 efpa_core
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

* Measure each gate's high stretch: the node ramps 1 V a nanosecond while the gate is above half of
* VDD_DRV's final value and is reset within 10 ps when it falls. It loads nothing in the circuit.
bhighp high_p 0 v=(v(xdut.gate_p)>vdrv/2)
bhighn high_n 0 v=(v(xdut.gate_n)>vdrv/2)
bstretchp 0 stretch_p i=1m*v(high_p)-0.1*(1-v(high_p))*v(stretch_p)
cstretchp stretch_p 0 1p
bstretchn 0 stretch_n i=1m*v(high_n)-0.1*(1-v(high_n))*v(stretch_n)
cstretchn stretch_n 0 1p

.control
save v(drain_p) v(drain_n) v(xdut.xsw.mid_p) v(xdut.xsw.mid_n) v(stretch_p) v(stretch_n)
+ v(xdut.xbank.botp0) v(xdut.xbank.botp1) v(xdut.xbank.botp2) v(xdut.xbank.botp3)
+ v(xdut.xbank.botn0) v(xdut.xbank.botn1) v(xdut.xbank.botn2) v(xdut.xbank.botn3)

* run the three orders
tran 2p 14n 0 2p
set first = $curplot
alterparam tdrv=2.5n
alterparam tpa=0.2n
reset
tran 2p 14n 0 2p
set second = $curplot
alterparam tdrv=0.2n
alterparam tpa=0.2n
reset
tran 2p 12n 0 2p
set third = $curplot

* measure the peaks of each run
foreach run $first $second $third
  setplot $run
  let drain = vecmax(v(drain_p))
  if vecmax(v(drain_n)) > drain
    let drain = vecmax(v(drain_n))
  end
  let lv = vecmax(v(xdut.xsw.mid_p))
  if vecmax(v(xdut.xsw.mid_n)) > lv
    let lv = vecmax(v(xdut.xsw.mid_n))
  end
  let plate = vecmax(v(xdut.xbank.botp0))
  foreach node botp1 botp2 botp3 botn0 botn1 botn2 botn3
    if vecmax(v(xdut.xbank.$node)) > plate
      let plate = vecmax(v(xdut.xbank.$node))
    end
  end
  let stretch = vecmax(v(stretch_p))
  if vecmax(v(stretch_n)) > stretch
    let stretch = vecmax(v(stretch_n))
  end
end

* print each order and the worst
let ramp_drv_first_drain_v = {$first}.drain
let ramp_pa_first_drain_v = {$second}.drain
let ramp_together_drain_v = {$third}.drain
let ramp_drv_first_lv_v = {$first}.lv
let ramp_pa_first_lv_v = {$second}.lv
let ramp_together_lv_v = {$third}.lv
let ramp_drain_peak_v = max(max(ramp_drv_first_drain_v, ramp_pa_first_drain_v), ramp_together_drain_v)
let ramp_lv_peak_v = max(max(ramp_drv_first_lv_v, ramp_pa_first_lv_v), ramp_together_lv_v)
let ramp_plate_peak_v = max(max({$first}.plate, {$second}.plate), {$third}.plate)
let ramp_gate_high_ps = 1000*max(max({$first}.stretch, {$second}.stretch), {$third}.stretch)
print ramp_drv_first_drain_v ramp_pa_first_drain_v ramp_together_drain_v
print ramp_drv_first_lv_v ramp_pa_first_lv_v ramp_together_lv_v
print ramp_drain_peak_v ramp_lv_peak_v ramp_plate_peak_v ramp_gate_high_ps
.endc
.end
