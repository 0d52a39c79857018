* Trim logic, co-simulated in Icarus

* The compiled RTL comes from `make logic` (mk/logic.mk). signoff supplies
* the kit's sg13g2_buf_4 and replaces $ROOT. A deck run outside signoff must
* include the kit's sg13g2_stdcell SPICE library, define vdrv and give the
* compiled file by a lowercase path, because ngspice lowercases sim_args.

.subckt efpa_trim_logic TRIM_CLK RST_N EN TRIM_START COMP CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE_LOAD RF_OK
+ CODE3 CODE2 CODE1 CODE0 STROBE TRIM_DONE TRIM_FAULT VDD_DRV VSS

* Sense the inputs
* Both thresholds sit at half of vdrv, so that an input never reads as
* unknown. An unknown clock would give Verilog two rising edges.
ain [%vd(TRIM_CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(TRIM_START VSS) %vd(COMP VSS)
+ %vd(CODE_IN3 VSS) %vd(CODE_IN2 VSS) %vd(CODE_IN1 VSS) %vd(CODE_IN0 VSS) %vd(CODE_LOAD VSS) %vd(RF_OK VSS)]
+ [d_clk d_rst_n d_en d_start d_comp d_in3 d_in2 d_in1 d_in0 d_load d_rf_ok] efpa_trim_in
.model efpa_trim_in adc_bridge in_low={vdrv/2} in_high={vdrv/2} rise_delay=10p fall_delay=10p

* Run the SAR in Icarus
* Ports follow the module's declaration order, inputs then outputs, each
* vector MSB first.
asar [d_clk d_rst_n d_en d_start d_comp d_in3 d_in2 d_in1 d_in0 d_load d_rf_ok]
+ [d_code3 d_code2 d_code1 d_code0 d_strobe d_done d_fault] efpa_trim_sar
.model efpa_trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/efpa_trim_sar.vvp"] delay=10p

* Drive the outputs from the VDD_DRV rail
aout [d_code3 d_code2 d_code1 d_code0 d_strobe d_done d_fault]
+ [%vd(a_code3 VSS) %vd(a_code2 VSS) %vd(a_code1 VSS) %vd(a_code0 VSS) %vd(a_strobe VSS) %vd(a_done VSS) %vd(a_fault VSS)]
+ efpa_trim_out
.model efpa_trim_out dac_bridge out_low=0 out_high={vdrv} out_undef={vdrv/2} input_load=1f t_rise=20p t_fall=20p

* Buffer every output with a kit cell
xcode3 CODE3 a_code3 VDD_DRV VSS sg13g2_buf_4
xcode2 CODE2 a_code2 VDD_DRV VSS sg13g2_buf_4
xcode1 CODE1 a_code1 VDD_DRV VSS sg13g2_buf_4
xcode0 CODE0 a_code0 VDD_DRV VSS sg13g2_buf_4
xstrobe STROBE a_strobe VDD_DRV VSS sg13g2_buf_4
xdone TRIM_DONE a_done VDD_DRV VSS sg13g2_buf_4
xfault TRIM_FAULT a_fault VDD_DRV VSS sg13g2_buf_4

.ends efpa_trim_logic
