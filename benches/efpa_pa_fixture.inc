* efpa amplifier fixture

.include efpa_bias.inc

* supplies and bias pins
vpa vdd_pa 0 {vdd}
vdr vdd_drv 0 {vdrv}
* VCAS from the highest source impedance that the datasheet allows
vcs vcas_src 0 {vcas}
rcs vcas_src vcas {rvcas}
vts vth_src 0 {vth}
rts vth_src vth 100

* RF clock, 0 dBm available from 50 ohm on each side
vrp rfp_src 0 sin(0 0.6325 {f0} 0 0 0)
vrn rfn_src 0 sin(0 0.6325 {f0} 0 0 180)
rrp rfp_src rfin_p 50
rrn rfn_src rfin_n 50

* reset and enable through 100 ohm
* RST_N falls after power-up, because an asynchronous reset acts on its edge in the logic's simulation
vrs rs_src 0 pwl(0 {vdrv} 0.5n {vdrv} 0.55n 0 2n 0 2.05n {vdrv})
rrs rs_src rst_n 100
ven en_src 0 {vdrv}
ren en_src en 100

* trim logic, amplifier, tanks, balun and load
xlogic trim_clk rst_n en trim_start comp code_in3 code_in2 code_in1 code_in0 code_load rf_ok
+ code3 code2 code1 code0 sar_strobe trim_done trim_fault vdd_drv 0 efpa_trim_logic
xdut rfin_p rfin_n en rst_n code3 code2 code1 code0 vcas vth strobe_det comp rf_ok drain_p drain_n vdd_pa vdd_drv 0 efpa_core
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

* start the detector's latch cleared, as RST_N leaves it at 2 ns
.ic v(xdut.xdet.q)=0
