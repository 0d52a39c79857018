Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures name the run that made them. Unless said otherwise they come
from schematic transistor runs at the typical corner.

The cascode switch cannot reach zero-voltage switching
------------------------------------------------------

**Seen.** No tuning of the DC-biased stack gave a turn-on voltage under
0.27 V (28% of the drain supply) at tt, and that only at 12 dBm and 13%
(``make attempt-2``, switch study on kit transistors). A cascode gate boosted
from the switch gate reached 0.07 V at tt but 0.22 V at ss_hot, at 11 dBm
and 14% (``make attempt-3``). Loaded for power, every form turned on at 0.8
to 1.6 V. The three records in ``doc/attempts`` give the figures, and
``doc/attempts/zvs_tradeoff.png`` the trade-off of every point.

**Cause.** Below about 1.2 V on the drain the hv channel forms and the mid
node joins the drain. That charge (about 3.3 of the 4.4 fC per um of hv width
from 0 to 3 V) meets almost no network current, because the E/F2,3 waveform
has nearly zero slope just before turn-on. Per unit of saturation current the
charge is about 21 ps (3.3 fC/um over 0.155 mA/um), which is already the
whole E/F2,3 shunt-capacitance budget (ωC_S·R = 0.32, 21 ps at 2.4 GHz),
whatever the width. Tuning for a steeper slope trades it for power, and a
boosted gate moves the charge to the driver.

**Fix.** None within the block list. The switch is run hard-switched at the
operating point that meets the most rows (see "Operating point" below), and
the turn-on, mismatch, decision and search rows stand in ``signoff/pending``
as out of reach after three recorded attempts.

The cascode's gate resistance was counted once for 200 fingers
---------------------------------------------------------------

**Seen.** The switch's own bench (``signoff run signoff/efpa_switch.toml``,
VCAS 1.5 V, tt) gave 14.7 dBm and a 0.82 V mid-node peak on the extracted
layout, against 8.2 dBm and 1.23 V on the schematic.

**Cause.** The kit's sg13_hv_nmos model carries a gate resistance (rgo =
35 ohm) that is applied once per instance and not divided by ng. The first
cut wrote each cascode as one 200-finger instance, so the whole 4 pF gate sat
behind 35 ohm and followed the drain through its overlap capacitance. The
extracted layout has one device per finger, about 0.2 ohm in all. The lv
model takes its gate resistance only in RF mode, so the lv devices were not
affected.

**Fix.** The schematic writes the cascode as one 10 um finger repeated by m,
which the kit's subcircuit passes to the model's multiplier. The first cut's
VCAS of 2.5 V, its attempt record and the first switch studies all rested on
the wrong model and were rerun.

Operating point
---------------

**Seen.** With the corrected model, a DC VCAS of 1.6 to 1.9 V keeps the lv
drain at 1.0 to 1.2 V at ff_hot, and the stack delivers 13 dBm at ss_hot at
31 to 36% after the balun (``make operating-point`` and attempt 2).

**Choice.** 720 um of lv under 2000 um of hv a side, VCAS 1.8 V, the tank
for 0.70 pF and a balun that presents 38 - j10 ohm. In the switch study this
gives 15.3 dBm and 35.8% at tt, 13.7 dBm and 31.3% at ss_hot, and 1.12 V on
the lv drain and 2.21 V on the drain at ff_hot. It keeps rows 1, 2 and 4, the
function rows and the lv drain limit together, which no ZVS-tuned point did.
It is hard-switched (1.0 to 1.4 V at turn-on), so the search ends at code 0
with TRIM_FAULT, and the operating point is tuned at code 0.

**Driver.** At this point the whole circuit took 146.9 mW at tt (pa,
extracted core), 91 mW in the drains and 56 mW in the driver chain, whose
output stage had 0.7 times its load as input capacitance. Cutting the output
stage and the two stages before it to 0.6 of their width brings the chain to
about 41 mW, so the total meets its 130 mW limit, and costs about 0.3 dB at
ss_hot. The switch gate's 10 to 90% rise at ss_hot grows from 37 to 46 ps,
past the 40 ps edge budget of the architecture, which stays listed.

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

The reset code never reached the bank in the pa bench
-----------------------------------------------------

**Seen.** pa printed the same efficiency before and after the search (23.0%
at tt on the first cut), and a run stopped at 18 ns showed code 0 where the
reset code 8 was expected. **Cause.** RST_N was held low from time zero and
released before the first TRIM_CLK edge, so the logic's simulation saw no
falling edge of its asynchronous reset and no clock edge during reset.
**Fix.** The pa fixture pulses RST_N low after power-up, as a tester does.
The untrimmed window now runs at code 8.

A search refused right after reset
----------------------------------

**Seen.** The co-simulation check's search, started on the first clock edge
after reset, ended with TRIM_FAULT high and no strobe. **Cause.** The
driver's clock-present level reaches the logic through a two-stage
synchroniser that reset clears, so a start within two edges of reset reads
no RF clock. **Fix.** Starts come at least three TRIM_CLK cycles after RST_N
rises, in the benches and in the README's timing rules.

The trim sweep's search ran out of clock edges
----------------------------------------------

**Seen.** The search run of the split trim sweep ended at code 1 with
TRIM_DONE low. **Cause.** Its clock list stopped one edge short of the
eighth decision. **Fix.** The clock runs through the end of the run.

The 3f0 short depends on the tank capacitor
-------------------------------------------

**Seen.** The passives test read 10.1 ohm at 3f0 at bcs and 5.5 ohm at wcs,
against 4.4 ohm allowed. **Cause.** L1 cancels the capacitive L2-C2 branch at
3f0 only while C2 holds its value. With C2 10% off the tank alone shows 11 to
25 ohm there, and the balun that presents 38 - j10 ohm no longer shunts it.
The model records put an ideal 3f0 short at +0.45 dB and +1.8 points of
drain efficiency at ss_hot. **Fix.** A series trap between the drains
(0.66 nH and 0.74 pF) shorts 3f0 for the odd harmonics and leaves the even
ones alone. At f0 it is a -j80 ohm capacitor, which a longer balun primary
(3.08 nH, with 1.70 nH and 1.63 pF on the secondary) absorbs, so that the
drains still see 38 - j10 ohm. The test now reads 0.5, 1.7 and 1.2 ohm at
typ, bcs and wcs. The gain was spent on the total power: stage 6's PMOS went
from 120 to 112 um, which shortens the switch's on-time. The sign-off run
then gives 128.9 mW at tt and 13.3 dBm and 34.0% at ss_hot.

The output stage's own bench drove it harder than the chain does
----------------------------------------------------------------

**Seen.** The efpa_drv_out configuration first read 43.6 ps of gate rise at
ss_hot against the 40 ps budget, while the driver bench, with the whole chain,
read 38 ps. **Cause.** The bench drove PRE from a 40 ps pulse through 10 ohm,
a slower and weaker edge than the PRE stage gives into 3 pF. **Fix.** The
bench drives PRE from copies of the PRE stage, on a supply of their own so
that the printed power stays the output stage's. It reads 22 to 37 ps.

The output stage's edge against the total power
-----------------------------------------------

**Seen.** With the last three driver stages at 0.6 of their width, the
efpa_drv_out configuration read 45.9 ps of gate rise at ss_hot and 41.3 ps at
ss_cold against the 40 ps budget, while the fall took 32 ps. **Cause.** The
rise is the slow edge at ss_hot, where the PMOS is weakest at 1.08 V, and the
NMOS had been made wider than its edge needs. **Fix.** The stage moved its
width into the PMOS (628 um against 236 um of NMOS). That alone raised the
gate's high time to 53% of the period and the drain current with it, which
put 4 mW on the total at tt, so stage 6's PMOS was cut from 148 to 120 um to
delay the rise of F and bring the switch duty back to 52%. The stage now
reads 39.2 ps at ss_hot on its extracted layout, and pa gave 129.5 mW at tt
and 13.2 dBm at ss_hot (``signoff sim`` of pa, before the 3f0 trap below).

The divider's current counted as drain charge
---------------------------------------------

**Seen.** The model bench's first charge table read 2.3 to 2.8 pF above
1.2 V, rising with voltage, where junction capacitance should fall.
**Cause.** The detector's divider holds 8 kohm of rppd from DRAIN_P to
ground, and its V/8k current was integrated as charge. **Fix.** The bench
sweeps the same disabled core at DC and subtracts that current from the
ramp's before it integrates. The stack reads 1.6 pF above 1.2 V and 6.6 pF
below 1 V at tt.

The model's averaged capacitance did not settle
-----------------------------------------------

**Seen.** At the adopted operating point the model stopped with "C_avg did
not settle" after 20 iterations, alternating between about 1.6 and 3 pF.
**Cause.** A larger Cout raises the turn-on voltage, which shrinks the
discharged swing to where the stack's capacitance is small, so the plain
iteration has a slope near -1.5 at its fixed point. **Fix.** The model
brackets the fixed point and narrows it by regula falsi, limited by count.

The model bench ran its core transient twice
--------------------------------------------

**Seen.** The core run took 108 s in place of 50 s, and its log held every
measure twice. **Cause.** In batch mode ngspice runs the deck's ``.tran`` and
then the control block's ``run``. **Fix.** The transient is started only in
the control block, which then writes the waveforms. A ``linearize`` there
also made the measures run again on the new plot and fail, so the waveforms
are written at the simulator's own steps.

The COMP path did not close at 200 MHz
--------------------------------------

**Seen.** The routed search logic met setup by 0.15 ns at 200 MHz only with
0.6 ns allowed for the detector's decision. With the 1 ns that the detector
test checks, setup missed by 0.26 ns at the slow corner. Read at 0.6 ns, the
detector left a trial 20 mV above its threshold undecided at ss_hot.
**Cause.** The logic takes COMP on the rising edge half a cycle after
STROBE rises. **Fix.** TRIM_CLK is rated and timed at 166 MHz, where setup
is met by 0.26 ns and hold by 0.11 ns. Taking COMP one edge later would
keep 200 MHz but give each bit three cycles, beyond the 10-cycle budget of
the search.

VCAS swung by a third of a volt from a real bias source
-------------------------------------------------------

**Seen.** With VCAS fed through 200 ohm, the source impedance that the
datasheet allows, the pa bench on the previous switch showed VCAS swinging
317 mV at tt and 354 mV at ss_hot, and 13.12 dBm at ss_hot against 13.29 dBm
through 5 ohm (pa and the model bench's core run, extracted core). **Cause.**
Each cascode gate takes back the charge of its mid node at every edge, and
the two sides' kicks add at 2f0. **Fix.** 19 pF of cap_cmim from VCAS to
VSS inside the switch cell, since raised for the clock stop (below). A copy
of the switch bench at ff_hot through 200 ohm then gave 1.735 to 1.827 V
against 1.547 to 1.905 V without it, and pa gave a 53 mV swing at tt and
ss_hot.

The switch gate's edge through the real chain
---------------------------------------------

**Seen.** The output stage meets its 40 ps edge at ss_hot in its own bench
(39.1 ps), but the whole amplifier gave 44.2 ps at ss_hot on the same
layout (pa, row gate_edge). **Cause.** The stage's own bench drives it from
copies of the PRE stage whose inputs rise in 40 ps. In the chain the PRE
stage is driven by stage 6, whose PMOS is kept narrow to set the switch's
duty, so F rises in 95 ps at ss_hot, PRE falls in 62 ps and the gate rises
late and slowly. The duty that this sets is also shorter at the slow corners
than at tt. **Fix.** Stage 6's PMOS went from 112 to 168 um, which
lengthened the on-time at ss_hot and gave 0.7 dB there and 0.4 dB at tt
(the model bench's core deck, 13.4 ns, extracted core), and the balun now
presents a higher load (see "Margins" below). The edge itself still misses
the 40 ps budget at the slow corners through the chain (45.9 ps at ss_hot,
pa), because a stronger PRE stage costs total power at tt. Row gate_edge is
pending with that figure.

The bank's plate bias trades settling for loss
----------------------------------------------

**Seen.** One 19 kohm resistor biased all eight off plates of bit 3, so its
plates had reached only 0.44 V ten ns after a code change at ss_hot, beyond
the 7.5 ns that a trial code is held. **Cause.** The resistor's time
constant grows with the units it serves. **Fix.** Each bit has its own rppd
sized to 10 kohm a unit, and the level shifter's output is buffered, so
every plate settles within 2% in 4.3 ns at ss_hot (row plate_settle,
configuration efpa_trim_bank). The resistors load the drain with about
1 kohm at code 0, where the bank's Q falls from about 10 to 3.5 on the
extracted bank, and an on unit draws 90 uA from VDD_PA. Settling time and
this loss trade one for one, because both follow the same resistor and
plate capacitance. The trade was taken for the settling, which the search
needs, at about 0.05 dB and 0.6 mW (pa, tt and ss_hot).

The switch's Metal1 strips carried twice their rated current
------------------------------------------------------------

**Seen.** Counted from the drawn switch, each 0.26 um Metal1 strip of the lv
device carried 0.73 mA of DC at ff_hot against the kit's 0.36 mA (Process
Specification, Table 2.15, 11 years at 105 C), and the metal path added
about 0.21 ohm a side that no simulation saw. **Cause.** Ten-micron fingers
carried each strip's whole current along the strip to one band of vias, and
the extraction is capacitance only. **Fix.** The lv device is drawn as 180
fingers of 4 um whose strips climb to Metal2 along their whole length,
and ``efpa/power_path.py`` counts each drawn cell's path from its GDS with
the Process Specification's Max values. ``make extracted`` puts that count
in series at the cell's pins, so every simulation of the cell carries it.
The switch counts 0.147 ohm a side with a worst density of 0.95 of the
kit's limit (configuration efpa_switch). A first redraw with 2 um fingers
met both with less effort but cost 0.3 dB at ss_hot, because short fingers
add junction and wiring capacitance on the mid node (switch bench,
schematic, ss_hot: 13.69, 13.52 and 13.38 dBm for 10, 4 and 2 um fingers).

Row 1 fell below 13 dBm once the metal was counted
--------------------------------------------------

**Seen.** With the counted metal, the 2 um fingers, the bank's bias
resistors and VCAS through 200 ohm, pa gave 12.68 dBm at ss_hot against
the specification's 13 dBm, with 127.5 mW at tt. **Cause.** Each of these
took 0.05 to 0.3 dB, and the old margin was 0.29 dB. **Fix.** Longer lv
fingers (+0.14 dB), stage 6's wider PMOS for a longer on-time at the slow
corners, and a balun secondary of 1.18 nH in place of 1.70 nH that presents
49 - j6 ohm in place of 38 - j10 ohm between the drains, so the drains draw
less at tt. pa then gives 13.09 dBm at ss_hot and 127.9 mW at tt. The
project's margins (13.5 dBm, 127 mW) are missed and pending.

A stopped clock held one switch gate high
-----------------------------------------

**Seen.** With the RF clock stopped while running at ff_hot and EN high,
GATE_P stayed at 1.32 V for about 2 ns. The tank's current then rang the
drain to 3.82 V and the mid nodes to 1.39 V, beyond row 4. **Cause.** With
no edges the input stages rest near their trip points, or are held off
them by the coupling capacitors when the clock stops at a peak, and the
cross-coupling of the sides latches one chain high until the clock-loss
detector drops RUN about 3 ns later. **Fix.** Each side's stage-2 output
runs a timer that forces stage 3 off when the node stays high past about
290 ps at ff_hot and 450 ps at ss_cold. The timer's RC moves about 1.5
times over the corners, and a shorter one restarted the chain repeatedly
at ff_hot while the input bias recovered after EN returned, so the release
meets one carrier period only at ff_hot. A side that times out holds both
sides off and pulls the clock-loss detector, so RUN falls and the gates
stay low until edges return. The mode bench stops the clock at a zero
crossing and at a peak, restarts it and drops EN in one run a corner.

A stopped clock lifted VCAS and the lv drain past row 4
-------------------------------------------------------

**Seen.** Stopped at its full running swing at ff_hot, the clock left the
lv drain at 1.340 V after a stop at a zero crossing and 1.339 V after a stop
at a peak, against 1.32 V, with VCAS inside the switch at 2.10 V (mode
bench, extracted core, 19 pF on VCAS). **Cause.** When the gates are
released, the channel charge of the cascode that was on and the coupling of
the last drain ring return about 5 pC to VCAS at ff_hot, faster than its
200 ohm source can take it away, and the mid nodes follow VCAS up while the
drain is high. In
copies of the mode deck with capacitance added on VCAS (ff_hot, not kept)
the rise fell as 1/C, 0.29 V at 19 pF, 0.19 V at 29 pF and 0.14 V at 39 pF.
**Fix.** The decoupling below the devices is three times as long, 39 pF on
VCAS in all. VCAS then settles with a time constant of about 9 ns after
each start, so the mode bench runs 60 periods before each event and prints
the running peaks, which match pa's.

Both drains' probes read a step on one side
-------------------------------------------

**Seen.** The mismatch bench drove AC currents into both drains at once,
so 10 fF added to one side alone read on both. **Cause.** The balun couples
the drains. **Fix.** Each side's step is probed with the other drain shorted
for AC by a capacitor that the bench switches between the runs.
``tests/test_mismatch_probe.py`` reads 10.0 fF on the loaded side and 0.0 fF
on the other, on either side.
