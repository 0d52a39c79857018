efpa load mismatch bench: whole core at code 0 into a 2:1 VSWR load, 16 ns simulated

.include ../spice/efpa_driver.sp
.include ../spice/efpa_core.sp
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp
.include efpa_bias.inc

* load case: 1 is 25 ohm, 2 is 100 ohm, 3 is 40 + j30 ohm, 4 is 40 - j30 ohm, 0 is 50 ohm
.param zcase=0
.param rl={zcase==1 ? 25 : zcase==2 ? 100 : zcase>=3 ? 40 : 50}
.param ll={zcase==3 ? 1.989n : 1f}
.param cl={zcase==4 ? 2.210p : 1}

* supplies and bias pins
vpa vdd_pa 0 {vdd}
vdr vdd_drv 0 {vdrv}
vcs vcas_src 0 {vcas}
rcs vcas_src vcas {rvcas}
vts vth_src 0 {vth}
rts vth_src vth 100

* RF clock, 0 dBm available from 50 ohm on each side
vrp rfp_src 0 sin(0 0.6325 {f0} 0 0 0)
vrn rfn_src 0 sin(0 0.6325 {f0} 0 0 180)
rrp rfp_src rfin_p 50
rrn rfn_src rfin_n 50

* enabled at code 0 after a reset, detector idle
vrs rs_src 0 pwl(0 0 1n 0 1.05n {vdrv})
rrs rs_src rst_n 100
ven en_src 0 {vdrv}
ren en_src en 100
rc3 code3 0 100
rc2 code2 0 100
rc1 code1 0 100
rc0 code0 0 100
rsb strobe 0 100

xdut rfin_p rfin_n en rst_n code3 code2 code1 code0 vcas vth strobe comp rf_ok drain_p drain_n vdd_pa vdd_drv 0 efpa_core
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun

* load, a series resistor, inductor and capacitor that give each case at f0
rload out zl1 {rl}
lload zl1 zl2 {ll}
cload zl2 0 {cl}

* fundamental at the load resistor
bc1 oc1 0 v=v(out,zl1)*cos(2*pi*f0*time)
bs1 os1 0 v=v(out,zl1)*sin(2*pi*f0*time)

.tran 1p 16n 0 2p
.save v(out) v(zl1) v(drain_p) v(drain_n) v(xdut.xsw.mid_p) v(xdut.xsw.mid_n) i(vpa) i(vdr) v(oc1) v(os1)

* window of the last 8 cycles
.meas tran ic1 integ v(oc1) from=12.6667n to=16n
.meas tran is1 integ v(os1) from=12.6667n to=16n
.meas tran ipa avg i(vpa) from=12.6667n to=16n
.meas tran idr avg i(vdr) from=12.6667n to=16n
.meas tran dpk_p max v(drain_p) from=12.6667n to=16n
.meas tran dpk_n max v(drain_n) from=12.6667n to=16n
.meas tran mpk_p max v(xdut.xsw.mid_p) from=12.6667n to=16n
.meas tran mpk_n max v(xdut.xsw.mid_n) from=12.6667n to=16n

* load power is the current's fundamental squared times the resistor
.meas tran pload param='((2*ic1/3.3333n)^2+(2*is1/3.3333n)^2)/(2*rl)'
.meas tran mismatch_pout_dbm param='10*log10(pload*1000)'
.meas tran mismatch_eff_pct param='-100*pload/(ipa*vdd)'
.meas tran mismatch_ptotal_mw param='-1000*(ipa*vdd+idr*vdrv)'
.meas tran mismatch_drain_peak_v param='max(dpk_p,dpk_n)'
.meas tran mismatch_lv_peak_v param='max(mpk_p,mpk_n)'
.end
