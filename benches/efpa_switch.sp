efpa switch_off bench: switch pair on its tanks and balun at 2.4 GHz, 10 ns simulated

.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp

.include efpa_bias.inc
.param tper={1/f0} tedge=35p

* supplies, cascode bias through the datasheet's largest source impedance
vpa vdd_pa 0 {vdd}
vcs vcas_src 0 {vcas}
rcs vcas_src vcas {rvcas}

* complementary gate drive, 50% duty at mid-swing, 2 ohm source
vgp gp_src 0 pulse(0 {vdrv} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vgn gn_src 0 pulse(0 {vdrv} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rgp gp_src gate_p 2
rgn gn_src gate_n 2

* switch pair, tanks, balun and load
xdut drain_p drain_n gate_p gate_n vcas 0 efpa_switch
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

* fundamental at the load
bc1 oc1 0 v=v(out)*cos(2*pi*f0*time)
bs1 os1 0 v=v(out)*sin(2*pi*f0*time)

.tran 1p 10n 0 1p
.save v(xdut.mid_p) v(xdut.mid_n) v(drain_p) v(drain_n) v(oc1) v(os1) i(vpa)

* last 8 carrier cycles
.meas tran mpk_p max v(xdut.mid_p) from=6.6667n to=10n
.meas tran mpk_n max v(xdut.mid_n) from=6.6667n to=10n
.meas tran dpk_p max v(drain_p) from=6.6667n to=10n
.meas tran dpk_n max v(drain_n) from=6.6667n to=10n
.meas tran ic1 integ v(oc1) from=6.6667n to=10n
.meas tran is1 integ v(os1) from=6.6667n to=10n
.meas tran ipa avg i(vpa) from=6.6667n to=10n

* figures
.meas tran mid_peak_v param='max(mpk_p,mpk_n)'
.meas tran vdrain_peak_v param='max(dpk_p,dpk_n)'
.meas tran pout_dbm param='10*log10(1000*((2*ic1/3.3333n)^2+(2*is1/3.3333n)^2)/100)'
.meas tran idd_ma param='-1000*ipa'
.end
