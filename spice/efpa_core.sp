* efpa_core
.subckt efpa_core RFIN_P RFIN_N EN RST_N CODE3 CODE2 CODE1 CODE0 VCAS VTH STROBE COMP RF_OK
+ DRAIN_P DRAIN_N VDD_PA VDD_DRV VSS
xdrv RFIN_P RFIN_N EN PRE_P PRE_N GATE_P GATE_N RF_OK VDD_DRV VSS efpa_driver
xsw DRAIN_P DRAIN_N GATE_P GATE_N VCAS VSS efpa_switch
xbank DRAIN_P DRAIN_N CODE3 CODE2 CODE1 CODE0 VCAS VDD_PA VDD_DRV VSS efpa_trim_bank
xdet DRAIN_P DRAIN_N PRE_P PRE_N VTH STROBE COMP RST_N VDD_DRV VSS efpa_detector
.ends efpa_core
