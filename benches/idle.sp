efpa idle bench: no RF clock with EN high at code 0, 12 ns simulated

.include ../spice/efpa_driver.sp
.include ../spice/efpa_core.sp
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp
.include efpa_bias.inc

* supplies and bias pins
vpa vdd_pa 0 {vdd}
vdr vdd_drv 0 {vdrv}
vcs vcas_src 0 {vcas}
rcs vcas_src vcas {rvcas}
vts vth_src 0 {vth}
rts vth_src vth 100

* RF inputs terminated, no clock
rrp rfin_p 0 50
rrn rfin_n 0 50

* enabled at code 0, detector idle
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
rload out 0 50

.tran 10p 12n
.save i(vpa) i(vdr) v(xdut.gate_p) v(xdut.gate_n) v(rf_ok)
.meas tran ipa avg i(vpa) from=8n to=12n
.meas tran idr avg i(vdr) from=8n to=12n
.meas tran gpk_p max v(xdut.gate_p) from=8n to=12n
.meas tran gpk_n max v(xdut.gate_n) from=8n to=12n
.meas tran rfok find v(rf_ok) at=12n
.meas tran idle_pa_ma param='-1000*ipa'
.meas tran idle_drv_ma param='-1000*idr'
.meas tran idle_gate_v param='max(gpk_p,gpk_n)'
.meas tran idle_rf_ok param='rfok>vdrv/2'
.end
