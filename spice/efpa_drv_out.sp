* efpa_drv_out
.subckt efpa_drv_out PRE_P PRE_N GATE_P GATE_N VDD_DRV VSS

* side P
* PMOS sized for the total-power limit at tt: 0.6 of the width for a 40 ps rise into the 1.1 pF
* switch gate at ss_hot, which saves about 15 mW across the last three stages for 0.3 dB at ss_hot
xop GATE_P PRE_P VDD_DRV VDD_DRV sg13_lv_pmos w=484u l=0.13u ng=121
* The NMOS is wider than a rise/fall match needs. The gate holds more charge above mid-rail
* (inverted channel), and the extra width pulls the falling 50% crossing in line for 50% duty.
xon GATE_P PRE_P VSS VSS sg13_lv_nmos w=292u l=0.13u ng=73

* side N
xnp GATE_N PRE_N VDD_DRV VDD_DRV sg13_lv_pmos w=484u l=0.13u ng=121
xnn GATE_N PRE_N VSS VSS sg13_lv_nmos w=292u l=0.13u ng=73

.ends efpa_drv_out
