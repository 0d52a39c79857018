* efpa_balun
* DC blocks on both inputs and a coupled-inductor balun to the 50 ohm load.
* The primary floats, so the common-mode (even-harmonic) current of the drains
* has no path through it and both drains see the same open at 2f0.
* Windings are models with Q = 10 at 2.4 GHz as series resistors, with k = 0.8.
* The input is 38 - j10 ohm differential at 2.4 GHz, and the balun passes 76%.
.subckt efpa_balun DRAIN_P DRAIN_N OUT VSS

* DC blocks, 3.76 pF each
xbp DRAIN_P inp cap_cmim w=50u l=50u
xbn DRAIN_N inn cap_cmim w=50u l=50u

* primary 2.35 nH, 3.54 ohm
lpri inp pri 2.35n
rpri pri inn 3.541

* secondary 1.80 nH, 2.71 ohm
lsec OUT sec 1.8n
rsec sec VSS 2.714
kbal lpri lsec 0.8

* DC reference of the floating primary, symmetric and far above its reactance
rlp inp VSS 1meg
rln inn VSS 1meg

* output tuning, 2.16 pF
xco OUT VSS cap_cmim w=37.86u l=37.86u
.ends efpa_balun
