* efpa_trim_bank
.subckt efpa_trim_bank DRAIN_P DRAIN_N CODE3 CODE2 CODE1 CODE0 VCAS VDD_PA VDD_DRV VSS

* bit 0, 1 unit a side
xls0 CODE0 gate0 VCAS VDD_DRV VSS efpa_trim_shift
xcp0_0 DRAIN_P botp0 cap_cmim w=5u l=5u  $ 38 fF unit, the step is the unit less its off capacitance
xmp0_0 botp0 gate0 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4  $ 24 um: Q of 11 or more with VCAS at 1.8 V in the bank check, at every corner
xrp0 botp0 VDD_PA VSS rppd w=0.5u l=20u  $ 10 kohm a unit: a bit's plates settle in about 4 ns, and an on unit draws 90 uA
xcn0_0 DRAIN_N botn0 cap_cmim w=5u l=5u
xmn0_0 botn0 gate0 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xrn0 botn0 VDD_PA VSS rppd w=0.5u l=20u

* bit 1, 2 units a side
xls1 CODE1 gate1 VCAS VDD_DRV VSS efpa_trim_shift
xcp1_0 DRAIN_P botp1 cap_cmim w=5u l=5u
xcp1_1 DRAIN_P botp1 cap_cmim w=5u l=5u
xmp1_0 botp1 gate1 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp1_1 botp1 gate1 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xrp1 botp1 VDD_PA VSS rppd w=1u l=20u  $ each bit's width scales with its unit count
xcn1_0 DRAIN_N botn1 cap_cmim w=5u l=5u
xcn1_1 DRAIN_N botn1 cap_cmim w=5u l=5u
xmn1_0 botn1 gate1 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn1_1 botn1 gate1 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xrn1 botn1 VDD_PA VSS rppd w=1u l=20u

* bit 2, 4 units a side
xls2 CODE2 gate2 VCAS VDD_DRV VSS efpa_trim_shift
xcp2_0 DRAIN_P botp2 cap_cmim w=5u l=5u
xcp2_1 DRAIN_P botp2 cap_cmim w=5u l=5u
xcp2_2 DRAIN_P botp2 cap_cmim w=5u l=5u
xcp2_3 DRAIN_P botp2 cap_cmim w=5u l=5u
xmp2_0 botp2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp2_1 botp2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp2_2 botp2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp2_3 botp2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xrp2 botp2 VDD_PA VSS rppd w=2u l=20u
xcn2_0 DRAIN_N botn2 cap_cmim w=5u l=5u
xcn2_1 DRAIN_N botn2 cap_cmim w=5u l=5u
xcn2_2 DRAIN_N botn2 cap_cmim w=5u l=5u
xcn2_3 DRAIN_N botn2 cap_cmim w=5u l=5u
xmn2_0 botn2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn2_1 botn2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn2_2 botn2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn2_3 botn2 gate2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xrn2 botn2 VDD_PA VSS rppd w=2u l=20u

* bit 3, 8 units a side
xls3 CODE3 gate3 VCAS VDD_DRV VSS efpa_trim_shift
xcp3_0 DRAIN_P botp3 cap_cmim w=5u l=5u
xcp3_1 DRAIN_P botp3 cap_cmim w=5u l=5u
xcp3_2 DRAIN_P botp3 cap_cmim w=5u l=5u
xcp3_3 DRAIN_P botp3 cap_cmim w=5u l=5u
xcp3_4 DRAIN_P botp3 cap_cmim w=5u l=5u
xcp3_5 DRAIN_P botp3 cap_cmim w=5u l=5u
xcp3_6 DRAIN_P botp3 cap_cmim w=5u l=5u
xcp3_7 DRAIN_P botp3 cap_cmim w=5u l=5u
xmp3_0 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp3_1 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp3_2 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp3_3 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp3_4 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp3_5 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp3_6 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmp3_7 botp3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xrp3 botp3 VDD_PA VSS rppd w=4u l=20u
xcn3_0 DRAIN_N botn3 cap_cmim w=5u l=5u
xcn3_1 DRAIN_N botn3 cap_cmim w=5u l=5u
xcn3_2 DRAIN_N botn3 cap_cmim w=5u l=5u
xcn3_3 DRAIN_N botn3 cap_cmim w=5u l=5u
xcn3_4 DRAIN_N botn3 cap_cmim w=5u l=5u
xcn3_5 DRAIN_N botn3 cap_cmim w=5u l=5u
xcn3_6 DRAIN_N botn3 cap_cmim w=5u l=5u
xcn3_7 DRAIN_N botn3 cap_cmim w=5u l=5u
xmn3_0 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn3_1 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn3_2 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn3_3 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn3_4 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn3_5 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn3_6 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xmn3_7 botn3 gate3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
xrn3 botn3 VDD_PA VSS rppd w=4u l=20u

.ends efpa_trim_bank

* VDD_DRV logic to a VCAS-rail gate drive, no static current
.subckt efpa_trim_shift IN OUT VCAS VDD_DRV VSS
xinp inb IN VDD_DRV VDD_DRV sg13_lv_pmos w=2u l=0.13u
xinn inb IN VSS VSS sg13_lv_nmos w=1u l=0.13u
* pull-downs outsize the cross-coupled loads eightfold, so b falls early even at ss_cold
xn1 a IN VSS VSS sg13_hv_nmos w=8u l=0.45u
xn2 b inb VSS VSS sg13_hv_nmos w=8u l=0.45u
xp1 a b VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp2 b a VCAS VCAS sg13_hv_pmos w=1u l=0.45u
* buffer the output from b, whose falling edge is the fast one, so a bit turns off without waiting for a
xbn bb b VSS VSS sg13_hv_nmos w=3u l=0.45u
xbp bb b VCAS VCAS sg13_hv_pmos w=6u l=0.45u
* output stage for up to 0.7 pF of switch gates
xon OUT bb VSS VSS sg13_hv_nmos w=12u l=0.45u
xop OUT bb VCAS VCAS sg13_hv_pmos w=12u l=0.45u
.ends efpa_trim_shift
