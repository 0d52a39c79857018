* efpa_balun
* DC blocks on both inputs and a coupled-inductor balun to the 50 ohm load.
* The primary floats, so the common-mode (even-harmonic) current of the drains
* has no path through it and both drains see the same open at 2f0.
* Windings are models with Q = 10 at 2.4 GHz as series resistors, with k = 0.8.
* The input is 17 - j14 ohm differential at 2.4 GHz, and the balun passes 78%.
.subckt efpa_balun DRAIN_P DRAIN_N OUT VSS

* DC blocks, 3.76 pF each
xbp DRAIN_P inp cap_cmim w=50u l=50u
xbn DRAIN_N inn cap_cmim w=50u l=50u

* primary 1.40 nH, 2.11 ohm
lpri inp pri 1.4n
rpri pri inn 2.111

* secondary 1.60 nH, 2.41 ohm
lsec OUT sec 1.6n
rsec sec VSS 2.413
kbal lpri lsec 0.8

* DC reference of the floating primary, symmetric and far above its reactance
rlp inp VSS 1meg
rln inn VSS 1meg

* output tuning, 1.65 pF
xco OUT VSS cap_cmim w=33.11u l=33.11u
.ends efpa_balun
