* efpa_switch
.subckt efpa_switch DRAIN_P DRAIN_N GATE_P GATE_N VCAS VSS

* side P
* 640 um lv: 1.0 ohm at 1.2 V of gate drive, 1.0 pF of gate for the driver
xlp mid_p GATE_P VSS VSS sg13_lv_nmos w=640u l=0.13u ng=64
* 2000 um hv: the stack saturates near 280 mA with VCAS at 2.5 V
* (0.14 mA/um), and that current, not the on-resistance, sets the power
xhp DRAIN_P VCAS mid_p VSS sg13_hv_nmos w=2000u l=0.45u ng=200

* side N
xln mid_n GATE_N VSS VSS sg13_lv_nmos w=640u l=0.13u ng=64
xhn DRAIN_N VCAS mid_n VSS sg13_hv_nmos w=2000u l=0.45u ng=200

.ends efpa_switch
