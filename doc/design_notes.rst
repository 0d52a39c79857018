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

Driver chain too slow at a fanout of four
-----------------------------------------

**Seen.** Inner edges of about 100 ps, and the chain stopped toggling at
ss_cold. **Cause.** The effective input capacitance of an sg13_lv inverter is
about 2.4 fF/um, more than the taper assumed. **Fix.** A fanout of about 2.2
and six inversions from the input stage to PRE.

Switch gate duty pulled off 50% by its own charge
-------------------------------------------------

**Seen.** The output stage added about 2.4% of duty. **Cause.** The switch
gate holds more charge above mid-rail, where its channel is inverted, so the
falling edge crosses 50% late. **Fix.** The output NMOS is wider than an
equal rise and fall would need.

Both switch gates high with EN high and no clock
------------------------------------------------

**Seen.** With the clock missing, the chain rested with both switch gates
high, a DC path from VDD_PA through both tanks and switches. An offset built
into the chain fixed that but cost 6 to 16% of duty. **Fix.** A clock-loss
detector watches the second stage and gates the third stage after about 3 to
7 ns without edges, which forces both gates low.

Input phase error amplified by a floating termination tap
---------------------------------------------------------

**Seen.** 11.6 ps of phase error between the inputs gave 16 ps of skew at the
gates. **Cause.** Each inverter senses one side, and the floating centre tap
passed the common mode on. **Fix.** 4 pF from the centre tap to VSS.

Detector transfer pulse overlapping the next tracking phase
-----------------------------------------------------------

**Seen.** At ss the hold node was pulled towards the tap (gain 0.14 to 0.19
in place of 0.25). **Cause.** A transfer pulse built from gate delays ran past
PRE_P rising. **Fix.** The transfer is clocked from PRE_N through a pass gate,
with a second series sampling switch that closes only after the transfer
switch opens.

Detector hold node walking off by injection
-------------------------------------------

**Seen.** The hold node settled at -0.26 V. **Cause.** Averaging over cycles
multiplies each cycle's injected charge. **Fix.** A dummy switch on the sample
capacitor and a replica path on the VTH side, so that injection is common
to both comparator inputs.

StrongARM too slow near a 1.08 V supply
---------------------------------------

**Seen.** More than 1 ns to resolve 7 mV at ss_cold. **Cause.** The PMOS and
NMOS cross-pair thresholds add up to about the supply. **Fix.** The PMOS
cross pair is removed. The NMOS pair alone resolves in about 0.3 ns.

Co-simulation paths and queues
------------------------------

**Seen.** Icarus could not pass queues, and d_cosim could not open a compiled
file whose path held capitals. **Cause.** Icarus's limited SystemVerilog, and
ngspice lowercases ``sim_args``. **Fix.** The search keeps its trials in a
plain vector, and benches give the compiled file as ``$ROOT/build/...``, which
the sign-off tool links into the run folder (the trim sweep links it
itself).

The search walks away from the smallest turn-on voltage at slow corners
-----------------------------------------------------------------------

**Seen.** trim_sweep at ss_cold and ss_hot: the search ended at code 0 while
code 15 had the smallest turn-on voltage, 15 codes off. At tt and ff_hot the
smallest was code 1 and code 0, and the search was within one code.

**Cause.** Hard-switched, the turn-on voltage is 1.3 to 1.8 V and moves by
less than 60 mV over all 16 codes. At the slow corners it even falls a
little as capacitance is added. Every code is far above the detector's
threshold, so COMP is high for every trial and the search keeps no bit.

**Fix.** None yet. The search rule is right for a switch that reaches ZVS,
so this waits for the switch. The row stands in ``signoff/pending``.
