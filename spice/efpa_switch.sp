* efpa_switch
.subckt efpa_switch DRAIN_P DRAIN_N GATE_P GATE_N VCAS VSS

* side P
* 720 um lv: about 1.2 ohm at 1.2 V of gate drive and 1.1 pF of gate, sized with the hv device
* for 13 dBm at ss_hot with the least driver power. Fingers of 4 um give more output power at
* ss_hot than shorter ones, and the layout carries their current on Metal2.
xlp mid_p GATE_P VSS VSS sg13_lv_nmos w=720u l=0.13u ng=180
* 2000 um hv as 200 fingers of 10 um. The kit's hv model puts its 35 ohm gate resistance once
* on an instance, whatever ng, so one 200-finger instance would hide the cascode gate behind
* 35 ohm. Repeated by m, each finger keeps its own, as in the extracted layout.
xhp DRAIN_P VCAS mid_p VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=200

* side N
xln mid_n GATE_N VSS VSS sg13_lv_nmos w=720u l=0.13u ng=180
xhn DRAIN_N VCAS mid_n VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=200

* VCAS decoupling, 39 pF in all
* The cascode gates take back the charge of both mid nodes at every edge. When the clock stops,
* the channel charge of the cascode that was on and the last drain ring return about 5 pC to
* VCAS, far faster than its 200 ohm source can take it away, and the mid nodes follow VCAS up.
* 39 pF holds that rise to about 0.16 V at ff_hot, which keeps the lv drain near 1.26 V.
* over each cascode
xcp VSS VCAS cap_cmim w=18.2u l=177.1u
xcn VSS VCAS cap_cmim w=18.2u l=177.1u
* below the devices
xc1 VSS VCAS cap_cmim w=15.5u l=315u
xc2 VSS VCAS cap_cmim w=15.5u l=315u
xc3 VSS VCAS cap_cmim w=15.5u l=315u
xc4 VSS VCAS cap_cmim w=15.5u l=315u

.ends efpa_switch
