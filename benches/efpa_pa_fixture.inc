* efpa amplifier fixture

* design biases, VTH referred to the detector tap
.param vcas=2.5 vth=0.02 f0=2.4g

* supplies and bias pins
vpa vdd_pa 0 {vdd}
vdr vdd_drv 0 {vdrv}
vcs vcas_src 0 {vcas}
rcs vcas_src vcas 5
vts vth_src 0 {vth}
rts vth_src vth 100

* RF clock, 0 dBm available from 50 ohm on each side
vrp rfp_src 0 sin(0 0.6325 {f0} 0 0 0)
vrn rfn_src 0 sin(0 0.6325 {f0} 0 0 180)
rrp rfp_src rfin_p 50
rrn rfn_src rfin_n 50

* reset and enable through 100 ohm
vrs rs_src 0 pwl(0 0 2n 0 2.05n {vdrv})
rrs rs_src rst_n 100
ven en_src 0 {vdrv}
ren en_src en 100

* trim logic, amplifier, tanks, balun and load
xlogic trim_clk rst_n en trim_start comp code_in3 code_in2 code_in1 code_in0 code_load
+ code3 code2 code1 code0 sar_strobe trim_done trim_fault vdd_drv 0 efpa_trim_logic
xdut rfin_p rfin_n en code3 code2 code1 code0 vcas vth strobe_det comp drain_p drain_n vdd_pa vdd_drv 0 efpa_core
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

* turn-on threshold of the lv switch at 100 nA x W/L
xvt vt vt 0 0 sg13_lv_nmos w=640u l=0.13u ng=64
ivt 0 vt 492u
