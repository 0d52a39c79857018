* efpa_balun
* DC blocks on both inputs and a coupled-inductor balun to the 50 ohm load.
* The primary floats, so the common-mode (even-harmonic) current of the drains
* has no path through it and both drains see the same open at 2f0.
* Windings and the trap's inductor are models with Q = 10 at 2.4 GHz as series
* resistors, with k = 0.8. A series trap between the drains shorts 3f0, which the
* tank alone loses with its capacitor 10% off. The trap is differential, so it
* leaves the even harmonics alone, and at f0 it is a capacitor (-j80 ohm) that the
* balun's primary absorbs. Balun and trap together present 49 - j6 ohm
* differential at 2.4 GHz, and the balun passes 76%.
* A lattice of the same inductors passes about 82% with cap_cmim, but its two
* sides differ by 10% at f0 and far more in common mode at 2f0, so it is not used.
.subckt efpa_balun DRAIN_P DRAIN_N OUT VSS

* DC blocks, 3.76 pF each
xbp DRAIN_P inp cap_cmim w=50u l=50u
xbn DRAIN_N inn cap_cmim w=50u l=50u

* primary 3.08 nH, 4.64 ohm
lpri inp pri 3.076n
rpri pri inn 4.638

* secondary 1.18 nH, 1.78 ohm, for a 72 ohm load seen through the 1.70 nH winding
lsec OUT sec 1.1806n
rsec sec VSS 1.7806
kbal lpri lsec 0.8

* DC reference of the floating primary, symmetric and far above its reactance
rlp inp VSS 1meg
rln inn VSS 1meg

* output tuning, 2.35 pF
xco OUT VSS cap_cmim w=39.46u l=39.46u

* 3f0 trap between the drains, 0.66 nH and 0.74 pF
ltrap DRAIN_P trap1 0.66n
rtrap trap1 trap2 0.995
xct trap2 DRAIN_N cap_cmim w=22.19u l=22.19u
.ends efpa_balun
