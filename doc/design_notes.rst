Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures name the run that made them. Unless said otherwise they come
from schematic transistor runs at the typical corner.

The cascode switch cannot reach zero-voltage switching
------------------------------------------------------

**Seen.** With the sg13_hv cascode on its gate bias, no load, shunt
capacitance or tank tuning gave a turn-on voltage below about 0.75 V, and the
drain never swung above about 1.9 V. The same network with the sg13_lv device
alone, or with an ideal switch, reached 0.1 to 0.35 V at turn-on and 2.4 to
2.6 V peaks (power stage runs with ideal gate pulses, tt, in the scratch
exploration that preceded the pa bench).

**Cause.** Below VCAS less its threshold the hv device conducts, and its
channel charge (about 1.45 fF/um of gate, measured by an .ac run of a
1000 um device) hangs on the drain. At VCAS = 1.75 V the stack saturates near
0.1 mA/um of hv width. The charge that the channel holds for each unit of
saturation current is about 22 ps, against about 33 ps of total charge per
unit of peak current that the E/F2,3 waveform allows (ω·C_S·R_L = 0.32,
peak current 2.67 I_DC). The switch alone therefore takes most of the shunt
capacitance before any bank, detector or wiring is added, and it must run
close to saturation at its current peak. The optimiser runs over load,
tank tuning and shunt capacitance found no point with the turn-on voltage
under 0.7 V.

**Fix so far.** None within the block diagram. Power is delivered with the
switch hard-switched: the hv device is sized for current (2000 um) and VCAS
is raised to 2.5 V, which gives the pa bench its 13 dBm at tt. This puts the
sg13_lv drain near 1.8 V when the switch is off, over its 1.32 V limit, and
the turn-on voltage, efficiency, total power and search rows stay unmet. The
rows stand in ``signoff/pending`` with their figures.

A 3f0 short that was not one
----------------------------

**Seen.** With the parallel L2-C2 resonance placed at 2.89 f0, the tank
showed 19 + j8 ohm at 3f0 once the inductors had their Q = 10 resistors.

**Cause.** Near its parallel resonance the L2-C2 branch is large and lossy,
and the series resonance with L1 only cancels the reactance.

**Fix.** The parallel resonance was moved to 2.58 f0 (ω0²·L2·C2 = 0.15).
The passives check now reads 2.2 ohm at 3f0 at typ and 3.6 ohm at bcs.

A floating balun primary has no operating point
-----------------------------------------------

**Seen.** The first pa run stopped with a singular matrix at the balun's
primary and no operating point.

**Cause.** DC blocks on both balun inputs leave the primary with no DC path.

**Fix.** Two 1 Mohm resistors tie the primary ends to VSS. They are
symmetric, so they do not unbalance the common mode.
