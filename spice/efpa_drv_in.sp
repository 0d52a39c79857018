* efpa_drv_in
.subckt efpa_drv_in RFIN_P RFIN_N EN PRE_P PRE_N RF_OK VDD_DRV VSS
* The feedback resistor ends (FB) are tied to the inverter gates here. The driver testbench opens them in a copy.
xpassive RFIN_P RFIN_N GIN_P GIN_N GIN_P GIN_N A_P A_N VSS efpa_drv_in_passive
xchain GIN_P GIN_N A_P A_N EN PRE_P PRE_N RF_OK VDD_DRV VSS efpa_drv_in_chain
.ends efpa_drv_in

* termination, coupling and feedback resistors
.subckt efpa_drv_in_passive RFIN_P RFIN_N GIN_P GIN_N FB_P FB_N OUT_P OUT_N VSS

* 100 ohm differential termination
* The 4 pF centre-tap decoupling terminates the common mode too. Each inverter senses one side, and with a
* floating centre tap a phase error between the inputs would reach the gates about doubled.
xtp RFIN_P TERM_MID VSS rppd w=8u l=1.27u
xtn TERM_MID RFIN_N VSS rppd w=8u l=1.27u
xtc TERM_MID VSS cap_cmim w=52u l=52u

* 450 fF coupling, about seven times the input stage, so 85% of the swing reaches its gate
xcp GIN_P RFIN_P cap_cmim w=17.3u l=17.3u
xcn GIN_N RFIN_N cap_cmim w=17.3u l=17.3u

* 10 kohm feedback, well above the inverter output resistance, with Rf*C near 5 ns for start-up
xfp OUT_P FB_P VSS rppd w=0.5u l=20u
xfn OUT_N FB_N VSS rppd w=0.5u l=20u

* estimated wire loads
xwrp RFIN_P VSS cparasitic c=15f
xwrn RFIN_N VSS cparasitic c=15f
xwgp GIN_P VSS cparasitic c=3f
xwgn GIN_N VSS cparasitic c=3f
.ends efpa_drv_in_passive

* self-biased inverters and tapered chains
.subckt efpa_drv_in_chain GIN_P GIN_N A_P A_N EN PRE_P PRE_N RF_OK VDD_DRV VSS

* enable inverse
xenbn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xenbp ENB EN VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u

* clock-loss detector
* Each rising edge of B_P or B_N turns on a stack for three inverter delays and discharges DET, and Rdet recharges it.
* Without edges for about 3 ns DET crosses the NOR threshold and RUN falls. B sits ahead of the gated stage, so
* gating cannot stop the edges that it watches.
* A clock-less B rests near the stage-2 trip point. The first inverter trips about 70 mV lower, so its output
* and the stack gates still sit at logic levels and the stack stays off.
xddp1p BD1_P B_P VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddp1n BD1_P B_P VSS VSS sg13_lv_nmos w=2u l=0.13u
xddp2p BD2_P BD1_P VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddp2n BD2_P BD1_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xddp3p BD3_P BD2_P VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddp3n BD3_P BD2_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xddp4p BD4_P BD3_P VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddp4n BD4_P BD3_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xddp5p BD5_P BD4_P VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddp5n BD5_P BD4_P VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdsp1 DET BD2_P DS_P VSS sg13_lv_nmos w=2u l=0.13u
xdsp2 DS_P BD5_P VSS VSS sg13_lv_nmos w=2u l=0.13u
xddn1p BD1_N B_N VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddn1n BD1_N B_N VSS VSS sg13_lv_nmos w=2u l=0.13u
xddn2p BD2_N BD1_N VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddn2n BD2_N BD1_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xddn3p BD3_N BD2_N VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddn3n BD3_N BD2_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xddn4p BD4_N BD3_N VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddn4n BD4_N BD3_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xddn5p BD5_N BD4_N VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xddn5n BD5_N BD4_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdsn1 DET BD2_N DS_N VSS sg13_lv_nmos w=2u l=0.13u
xdsn2 DS_N BD5_N VSS VSS sg13_lv_nmos w=2u l=0.13u
* While RUN is low or after a time-out, these pull-downs hold a clock-less B low.
xdhp B_P KENB VSS VSS sg13_lv_nmos w=1u l=0.13u
xdhn B_N KENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* 25 kohm and 150 fF: 3.8 ns, so DET rises about 0.12 V between edges
xrdet VDD_DRV DET VSS rppd w=0.5u l=48u
xcdet DET VSS cap_cmim w=10u l=10u

* gate-high limit
* Each side's timer T charges through Rt while B is high and is cleared at once when B falls. When B
* stays high too long, ARM falls, stage 3 holds C high and that switch gate falls, whatever phase the
* clock stopped at. TI trips below the resting level of a clock-less B, so a chain left near mid-rail
* is released too. A side that has timed out (TX low) stops both timers from clearing, pulls the other
* one up, pulls both B low and pulls DET up, so both gates stay low until RUN falls, and the input
* drifting back through its trip point cannot start another pulse. RUN low clears the timers, and
* returning edges restart the driver through the detector.
xlpip TI_P B_P VDD_DRV VDD_DRV sg13_lv_pmos w=2u l=0.13u
xlpin TI_P B_P VSS VSS sg13_lv_nmos w=4u l=0.13u
xlpc TR_P TI_P VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u
* Rt*Ct trips on B high for about 290 ps at ff_hot and 450 ps at ss_cold, against 208 ps in operation
xlpr TR_P T_P VSS rppd w=0.5u l=10u
xlpt T_P VSS cap_cmim w=2u l=2u
* clears T within one low half period at ss_cold, against the keeper and the other side's pull-up
xlpd T_P TI_P TS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xlpx T_P TX_N DU VDD_DRV sg13_lv_pmos w=1u l=0.13u
xlpop TX_P T_P VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xlpon TX_P T_P VSS VSS sg13_lv_nmos w=1u l=0.13u
xlpk T_P TX_P VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xlnip TI_N B_N VDD_DRV VDD_DRV sg13_lv_pmos w=2u l=0.13u
xlnin TI_N B_N VSS VSS sg13_lv_nmos w=4u l=0.13u
xlnc TR_N TI_N VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u
xlnr TR_N T_N VSS rppd w=0.5u l=10u
xlnt T_N VSS cap_cmim w=2u l=2u
xlnd T_N TI_N TS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xlnx T_N TX_P DU VDD_DRV sg13_lv_pmos w=1u l=0.13u
xlnop TX_N T_N VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xlnon TX_N T_N VSS VSS sg13_lv_nmos w=1u l=0.13u
xlnk T_N TX_N VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u

* timers cleared while neither side has timed out, or while RUN is low
xlcp TS TX_P TC VSS sg13_lv_nmos w=8u l=0.13u ng=2
xlcn TC TX_N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xlcr TS RUNB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* ARM = RUN and not T, each side
* PMOS-heavy, so the threshold on T falls as a share of VDD_DRV at the slow corners, where Rt*Ct is largest
xlpar AR_P RUNB VDD_DRV VDD_DRV sg13_lv_pmos w=16u l=0.13u ng=4
xlpat ARM_P T_P AR_P VDD_DRV sg13_lv_pmos w=16u l=0.13u ng=4
xlpnt ARM_P T_P VSS VSS sg13_lv_nmos w=4u l=0.13u
xlpnr ARM_P RUNB VSS VSS sg13_lv_nmos w=4u l=0.13u
xlnar AR_N RUNB VDD_DRV VDD_DRV sg13_lv_pmos w=16u l=0.13u ng=4
xlnat ARM_N T_N AR_N VDD_DRV sg13_lv_pmos w=16u l=0.13u ng=4
xlnnt ARM_N T_N VSS VSS sg13_lv_nmos w=4u l=0.13u
xlnnr ARM_N RUNB VSS VSS sg13_lv_nmos w=4u l=0.13u

* KEN = ARM_P and ARM_N
xlkp1 KENB ARM_P VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u
xlkp2 KENB ARM_N VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u
xlkn1 KENB ARM_P KS VSS sg13_lv_nmos w=4u l=0.13u
xlkn2 KS ARM_N VSS VSS sg13_lv_nmos w=4u l=0.13u
xlkip KEN KENB VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u
xlkin KEN KENB VSS VSS sg13_lv_nmos w=2u l=0.13u

* DET pull-up after a time-out while RUN is high
xldr DU RUNB VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u
xldp DET TX_P DU VDD_DRV sg13_lv_pmos w=2u l=0.13u
xldn DET TX_N DU VDD_DRV sg13_lv_pmos w=2u l=0.13u

* RUN = EN and not DET
xrnp1 RN1 ENB VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u ng=2
xrnp2 RUN DET RN1 VDD_DRV sg13_lv_pmos w=4u l=0.13u ng=2
xrnn1 RUN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
xrnn2 RUN DET VSS VSS sg13_lv_nmos w=1u l=0.13u
xrbp RUNB RUN VDD_DRV VDD_DRV sg13_lv_pmos w=4u l=0.13u
xrbn RUNB RUN VSS VSS sg13_lv_nmos w=2u l=0.13u

* clock present, to the trim logic
xokp RF_OK RUNB VDD_DRV VDD_DRV sg13_lv_pmos w=1u l=0.13u
xokn RF_OK RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* side P input stage
* A NAND with EN: EN low pulls A high, turns the footer off and lets Rf pull GIN high, so no node rests at mid-rail.
xs1pp A_P GIN_P VDD_DRV VDD_DRV sg13_lv_pmos w=14u l=0.13u ng=4
xs1pn A_P GIN_P S1_P VSS sg13_lv_nmos w=7u l=0.13u ng=2
* footer twice the input device, so it barely moves the trip point
xs1pf S1_P EN VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4
* the pull-up only has to hold A while EN is low
xs1pu A_P EN VDD_DRV VDD_DRV sg13_lv_pmos w=0.5u l=0.13u

* side P chain
* Stage 3 is a NAND with RUN, which holds C high (both switch gates low) while EN is low or the clock is missing.
* Fanout about 2.2 keeps every edge well inside a half period at ss. PMOS about 2.2 times the NMOS balances rise and fall delay.
xs2pp B_P A_P VDD_DRV VDD_DRV sg13_lv_pmos w=14u l=0.13u ng=4
xs2pn B_P A_P VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=2
xs3pp C_P B_P VDD_DRV VDD_DRV sg13_lv_pmos w=24u l=0.13u ng=8
xs3pr C_P ARM_P VDD_DRV VDD_DRV sg13_lv_pmos w=16u l=0.13u ng=4
* NMOS stack twice the inverter width, so the fall matches stage 3 without the gating
xs3pn C_P B_P S3_P VSS sg13_lv_nmos w=16u l=0.13u ng=4
xs3ps S3_P ARM_P VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xs4pp D_P C_P VDD_DRV VDD_DRV sg13_lv_pmos w=42u l=0.13u ng=14
xs4pn D_P C_P VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6
xs5pp E_P D_P VDD_DRV VDD_DRV sg13_lv_pmos w=96u l=0.13u ng=24
xs5pn E_P D_P VSS VSS sg13_lv_nmos w=44u l=0.13u ng=11
* Stage 6 PMOS at 168 um sets the rise of F and so the switch gate's on-time. A narrower one
* delays the gate most at the slow corners, where it cost 0.7 dB at ss_hot, so the drain current
* is set by the balun's load instead.
xs6pp F_P E_P VDD_DRV VDD_DRV sg13_lv_pmos w=168u l=0.13u ng=42
xs6pn F_P E_P VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
* PRE stage at fanout 1.6 into efpa_drv_out, since its fall edge sets the switch turn-on edge
xs7pp PRE_P F_P VDD_DRV VDD_DRV sg13_lv_pmos w=328u l=0.13u ng=82
xs7pn PRE_P F_P VSS VSS sg13_lv_nmos w=152u l=0.13u ng=38

* side N input stage
xs1np A_N GIN_N VDD_DRV VDD_DRV sg13_lv_pmos w=14u l=0.13u ng=4
xs1nn A_N GIN_N S1_N VSS sg13_lv_nmos w=7u l=0.13u ng=2
xs1nf S1_N EN VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4
xs1nu A_N EN VDD_DRV VDD_DRV sg13_lv_pmos w=0.5u l=0.13u

* side N chain
xs2np B_N A_N VDD_DRV VDD_DRV sg13_lv_pmos w=14u l=0.13u ng=4
xs2nn B_N A_N VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=2
xs3np C_N B_N VDD_DRV VDD_DRV sg13_lv_pmos w=24u l=0.13u ng=8
xs3nr C_N ARM_N VDD_DRV VDD_DRV sg13_lv_pmos w=16u l=0.13u ng=4
* NMOS stack twice the inverter width, so the fall matches stage 3 without the gating
xs3nn C_N B_N S3_N VSS sg13_lv_nmos w=16u l=0.13u ng=4
xs3ns S3_N ARM_N VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xs4np D_N C_N VDD_DRV VDD_DRV sg13_lv_pmos w=42u l=0.13u ng=14
xs4nn D_N C_N VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6
xs5np E_N D_N VDD_DRV VDD_DRV sg13_lv_pmos w=96u l=0.13u ng=24
xs5nn E_N D_N VSS VSS sg13_lv_nmos w=44u l=0.13u ng=11
xs6np F_N E_N VDD_DRV VDD_DRV sg13_lv_pmos w=168u l=0.13u ng=42
xs6nn F_N E_N VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
xs7np PRE_N F_N VDD_DRV VDD_DRV sg13_lv_pmos w=328u l=0.13u ng=82
xs7nn PRE_N F_N VSS VSS sg13_lv_nmos w=152u l=0.13u ng=38

* cross-coupling of D_P and D_N
* The tristates are off while RUN is low, so that the sides do not fight while both are held.
* Stacked, they have about a seventh of the stage-4 drive: enough to pull the phases together, too little to set the edges.
xkpe1 KP1 KENB VDD_DRV VDD_DRV sg13_lv_pmos w=12u l=0.13u ng=4
xkpp D_N D_P KP1 VDD_DRV sg13_lv_pmos w=12u l=0.13u ng=4
xkpn D_N D_P KP2 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
xkpe2 KP2 KEN VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
xkne1 KN1 KENB VDD_DRV VDD_DRV sg13_lv_pmos w=12u l=0.13u ng=4
xknp D_P D_N KN1 VDD_DRV sg13_lv_pmos w=12u l=0.13u ng=4
xknn D_P D_N KN2 VSS sg13_lv_nmos w=4.8u l=0.13u ng=2
xkne2 KN2 KEN VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=2

* estimated wire loads
xwap A_P VSS cparasitic c=2f
xwan A_N VSS cparasitic c=2f
xwbp B_P VSS cparasitic c=2f
xwbn B_N VSS cparasitic c=2f
xwcp C_P VSS cparasitic c=3f
xwcn C_N VSS cparasitic c=3f
xwdp D_P VSS cparasitic c=5f
xwdn D_N VSS cparasitic c=5f
xwep E_P VSS cparasitic c=8f
xwen E_N VSS cparasitic c=8f
xwfp F_P VSS cparasitic c=12f
xwfn F_N VSS cparasitic c=12f
xwpp PRE_P VSS cparasitic c=20f
xwpn PRE_N VSS cparasitic c=20f
.ends efpa_drv_in_chain
