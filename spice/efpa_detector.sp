* efpa_detector

* logic cells
.subckt efpa_detector_inv in out vdd vss wn=0.3u wp=0.6u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends efpa_detector_inv

.subckt efpa_detector_nand2 a b out vdd vss
xna out a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends efpa_detector_nand2

.subckt efpa_detector_nand3 a b c out vdd vss
xna out a mid1 vss sg13_lv_nmos w=0.9u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=0.9u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=0.9u l=0.13u
xpa out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc out c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends efpa_detector_nand3

* compensated 1:4 divider
* Both ratios come from unit counts: 3 to 1 in the 2k rppd units and 3 to 9 in the
* 22.3 fF cmim units. The tap side counts C2 (7 units), the trim, the sample capacitor
* and the sampler switches. The trim was set in the transient at tt so that the
* decision point lands on 4*VTH, because the switch capacitance is not linear.
.subckt efpa_detector_divider drain tap vss
xc1a drain tap cap_cmim w=3.8u l=3.8u
xc1b drain tap cap_cmim w=3.8u l=3.8u
xc1c drain tap cap_cmim w=3.8u l=3.8u
xc2a tap vss cap_cmim w=3.8u l=3.8u
xc2b tap vss cap_cmim w=3.8u l=3.8u
xc2c tap vss cap_cmim w=3.8u l=3.8u
xc2d tap vss cap_cmim w=3.8u l=3.8u
xc2e tap vss cap_cmim w=3.8u l=3.8u
xc2f tap vss cap_cmim w=3.8u l=3.8u
xc2g tap vss cap_cmim w=3.8u l=3.8u
xc2t tap vss cap_cmim w=2.65u l=2.65u
* 2k units keep the resistive branch short, so its own capacitance cannot tilt the ratio over the harmonics
xr1a drain r1 vss rppd w=1u l=7.5u
xr1b r1 r2 vss rppd w=1u l=7.5u
xr1c r2 tap vss rppd w=1u l=7.5u
xr2 tap vss vss rppd w=1u l=7.5u
xwt tap vss cparasitic c=3f
.ends efpa_detector_divider

.subckt efpa_detector DRAIN_P DRAIN_N PRE_P PRE_N VTH STROBE COMP RST_N VDD_DRV VSS

* dividers
xdivp DRAIN_P tap VSS efpa_detector_divider
xdivn DRAIN_N tapn VSS efpa_detector_divider
* sample capacitor and switch capacitance of the P side, so that both drains see the same load
xcsn1 tapn VSS cap_cmim w=2.7u l=2.7u
xcsn2 tapn VSS cap_cmim w=2.7u l=2.7u
xwdp DRAIN_P VSS cparasitic c=3f
xwdn DRAIN_N VSS cparasitic c=3f

* threshold replica
* VTH reaches the comparator through a copy of the tap's impedance, sampler and transfer
* switch, so that injection and kickback are common-mode at the decision point.
xrr1 VTH rr1 VSS rppd w=1u l=7.5u
xrr2 rr1 rr2 VSS rppd w=1u l=7.5u
xrr3 rr2 rep VSS rppd w=1u l=7.5u
xrr4 VTH rep VSS rppd w=1u l=7.5u
* equal to C1 plus C2, the tap's capacitance to AC ground
xcr rep VSS cap_cmim w=12.7u l=12.7u
xwr rep VSS cparasitic c=3f

* samplers
* The hold is set by PRE_P alone. 3.5u keeps PRE_P near 15 fF, and with the series
* switch the sample tracks the tap within 10 ps at tt and 15 ps at ss_hot. The PMOS keeps
* the sample connected over the top of the hump. The series switch closes only two
* stages after PRE_P rises, once the transfer switch has opened, so the hold capacitor
* never sees the tap at the start of tracking.
xsn mid PRE_P tap VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
xsp mid PRE_N tap VDD_DRV sg13_lv_pmos w=3.5u l=0.13u ng=2
xbn samp late mid VSS sg13_lv_nmos w=4u l=0.13u ng=2
xbp samp late_b mid VDD_DRV sg13_lv_pmos w=4u l=0.13u ng=2
* 11.4 fF sample capacitor
xcs samp VSS cap_cmim w=2.7u l=2.7u
* dummy takes back most of the charge that both switches leave on the sample
xds samp late_b samp VSS sg13_lv_nmos w=1.8u l=0.13u ng=2
xsnr midr PRE_P rep VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
xspr midr PRE_N rep VDD_DRV sg13_lv_pmos w=3.5u l=0.13u ng=2
xbnr sampr late midr VSS sg13_lv_nmos w=4u l=0.13u ng=2
xbpr sampr late_b midr VDD_DRV sg13_lv_pmos w=4u l=0.13u ng=2
xcsr sampr VSS cap_cmim w=2.7u l=2.7u
xdsr sampr late_b sampr VSS sg13_lv_nmos w=1.8u l=0.13u ng=2

* late copy of PRE_P
xl1 PRE_P l1 VDD_DRV VSS efpa_detector_inv wn=1u wp=2u
xl2 l1 late VDD_DRV VSS efpa_detector_inv wn=3u wp=6u
xl3 late late_b VDD_DRV VSS efpa_detector_inv wn=2u wp=4u

* transfer clock
* PRE_N passes to the transfer gates while STROBE is low. STROBE pulls them low
* directly, which isolates the hold and threshold capacitors within a few ps.
xxn xfer run PRE_N VSS sg13_lv_nmos w=2u l=0.13u
xxp xfer STROBE PRE_N VDD_DRV sg13_lv_pmos w=2u l=0.13u
xxl xfer STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u

* transfer switches and hold capacitors
* 4 units (45.6 fF) against the 11.4 fF sample settle a 0.4 V drain step to about 1 mV in 7.5 ns at ss_hot.
xt samp xfer hold VSS sg13_lv_nmos w=0.5u l=0.13u
xch1 hold VSS cap_cmim w=2.7u l=2.7u
xch2 hold VSS cap_cmim w=2.7u l=2.7u
xch3 hold VSS cap_cmim w=2.7u l=2.7u
xch4 hold VSS cap_cmim w=2.7u l=2.7u
xtr sampr xfer ref VSS sg13_lv_nmos w=0.5u l=0.13u
xcv1 ref VSS cap_cmim w=2.7u l=2.7u
xcv2 ref VSS cap_cmim w=2.7u l=2.7u
xcv3 ref VSS cap_cmim w=2.7u l=2.7u
xcv4 ref VSS cap_cmim w=2.7u l=2.7u

* strobe delay
xs1 STROBE run VDD_DRV VSS efpa_detector_inv wn=0.5u wp=1u
xs2 run s2 VDD_DRV VSS efpa_detector_inv wn=0.5u wp=1u
xs3 s2 fire_b VDD_DRV VSS efpa_detector_inv wn=2u wp=4u

* comparator, PMOS input
* A StrongARM whose PMOS cross pair is left out. At 1.08 V and -40 C the PMOS and NMOS
* thresholds of the cross-coupled inverters add up to the supply, and the full StrongARM
* took 0.9 ns to resolve 7 mV. The NMOS pair alone resolves it in 0.3 ns, and the losing
* output stays near 0.1 V while STROBE is high.
xmt tail fire_b VDD_DRV VDD_DRV sg13_lv_pmos w=8u l=0.13u ng=2
* 2.8 um2 per input device, about 1.9 mV offset sigma at the tap
xm1 o1 hold tail VDD_DRV sg13_lv_pmos w=8u l=0.35u ng=4
xm2 o2 ref tail VDD_DRV sg13_lv_pmos w=8u l=0.35u ng=4
* 4u holds the losing output low against its input device
xm5 o1 o2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm6 o2 o1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmr1 o1 fire_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2 o2 fire_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SR latch, set when the hold is above the threshold, cleared with COMP low by RST_N
xo1 o1 o1b VDD_DRV VSS efpa_detector_inv
xo2 o2 o2b VDD_DRV VSS efpa_detector_inv
xq o2b qb q VDD_DRV VSS efpa_detector_nand2
xqb o1b q RST_N qb VDD_DRV VSS efpa_detector_nand3
xout qb COMP VDD_DRV VSS efpa_detector_inv wn=1u wp=2u
.ends efpa_detector
