* efpa_switch
.subckt efpa_switch DRAIN_P DRAIN_N GATE_P GATE_N VCAS VSS

* side P
* 720 um lv: about 1.2 ohm at 1.2 V of gate drive and 1.1 pF of gate, sized with the hv device
* for 13 dBm at ss_hot with the least driver power. Fingers of 2 um keep each source strip's
* DC current within the kit's Metal1 limit where it leaves the device at ff_hot.
xlp mid_p GATE_P VSS VSS sg13_lv_nmos w=720u l=0.13u ng=360
* 2000 um hv as 200 fingers of 10 um. The kit's hv model puts its 35 ohm gate resistance once
* on an instance, whatever ng, so one 200-finger instance would hide the cascode gate behind
* 35 ohm. Repeated by m, each finger keeps its own, as in the extracted layout.
xhp DRAIN_P VCAS mid_p VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=200

* side N
xln mid_n GATE_N VSS VSS sg13_lv_nmos w=720u l=0.13u ng=360
xhn DRAIN_N VCAS mid_n VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=200

* VCAS decoupling, 20 pF in all
* The cascode gates take back the charge of both mid nodes at every edge, so fed through 200 ohm
* VCAS needs about 20 pF to stay within about 50 mV of its level at ff_hot.
* over each cascode
xcp VSS VCAS cap_cmim w=17.51u l=220.4u
xcn VSS VCAS cap_cmim w=17.51u l=220.4u
* below the devices
xc1 VSS VCAS cap_cmim w=13.6u l=90u
xc2 VSS VCAS cap_cmim w=13.6u l=90u
xc3 VSS VCAS cap_cmim w=13.6u l=90u
xc4 VSS VCAS cap_cmim w=13.6u l=90u

.ends efpa_switch
