* efpa_driver
.subckt efpa_driver RFIN_P RFIN_N EN PRE_P PRE_N GATE_P GATE_N RF_OK VDD_DRV VSS
xin RFIN_P RFIN_N EN PRE_P PRE_N RF_OK VDD_DRV VSS efpa_drv_in
xout PRE_P PRE_N GATE_P GATE_N VDD_DRV VSS efpa_drv_out
.ends efpa_driver
