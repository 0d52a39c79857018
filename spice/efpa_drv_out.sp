* efpa_drv_out
.subckt efpa_drv_out PRE_P PRE_N GATE_P GATE_N VDD_DRV VSS

* side P
* The rise into the 1.1 pF switch gate is the slow edge at ss_hot, so the stage leans on its PMOS:
* 628 um gives a 39 ps rise there, and the NMOS at 240 um falls in 40 ps. The stage is kept
* this small because the total-power limit at tt binds.
xop GATE_P PRE_P VDD_DRV VDD_DRV sg13_lv_pmos w=628u l=0.13u ng=157
xon GATE_P PRE_P VSS VSS sg13_lv_nmos w=240u l=0.13u ng=60

* side N
xnp GATE_N PRE_N VDD_DRV VDD_DRV sg13_lv_pmos w=628u l=0.13u ng=157
xnn GATE_N PRE_N VSS VSS sg13_lv_nmos w=240u l=0.13u ng=60

.ends efpa_drv_out
