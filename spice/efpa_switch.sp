* efpa_switch
.subckt efpa_switch DRAIN_P DRAIN_N GATE_P GATE_N VCAS VSS

* side P
* 720 um lv: about 1.2 ohm at 1.2 V of gate drive and 1.1 pF of gate, sized with the hv device
* for 13 dBm at ss_hot with the least driver power
xlp mid_p GATE_P VSS VSS sg13_lv_nmos w=720u l=0.13u ng=72
* 2000 um hv as 200 fingers of 10 um. The kit's hv model puts its 35 ohm gate resistance once
* on an instance, whatever ng, so one 200-finger instance would hide the cascode gate behind
* 35 ohm. Repeated by m, each finger keeps its own, as in the extracted layout.
xhp DRAIN_P VCAS mid_p VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=200

* side N
xln mid_n GATE_N VSS VSS sg13_lv_nmos w=720u l=0.13u ng=72
xhn DRAIN_N VCAS mid_n VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=200

.ends efpa_switch
