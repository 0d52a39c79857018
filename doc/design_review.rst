Plan review
===========

The plan of efpa was reviewed by reading, before the circuits were drawn up,
and read a second time once the specification and plan had settled. Each
finding below keeps its failing case, how severe it is, what was done about
it, and the test or run that covers it now. "Pending" means the item stands
in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot and 0.9 V the plan left out the switch on-resistance, the
       tanks' DC drop and the balun loss, which put the load at 12.1 to
       13.3 dBm.
     - serious
     - Power is taken from transistor runs of the whole chain, with the
       inductors' Q = 10 resistors carrying the DC current and a lossy
       balun model.
     - pa at every corner (rows pout, function, efficiency). Still missed
       at the slow corners, so pending.
   * - R2
     - The tank alone was open at 2f0, and a lattice balun loaded 2f0
       differently on the two sides.
     - serious
     - The network is specified at the drain: open at 2f0 with the drain
       capacitance, short at 3f0, the same on both sides. The balun is a
       coupled-inductor model with a floating primary.
     - Passives check (``tests/test_passives.py``) at typ, bcs and wcs.
   * - R3
     - The balun's inductor arm shorted VDD_PA to ground through the tank.
     - serious
     - DC blocks on both balun inputs.
     - Passives check, and the drain DC current of pa.
   * - R4
     - Load, shunt capacitance and bank range contradicted each other, so no
       code reached ZVS.
     - serious
     - The network was resized from transistor runs. ZVS is still not
       reached by any code, for the reason given in the design notes
       (cascode channel charge).
     - trim_sweep at every corner. Pending.
   * - R5
     - The cascode mid node was left out of the capacitance budget.
     - serious
     - Confirmed and worse than planned: the hv channel holds about
       1.45 fF/um of charge below VCAS less its threshold. The switch was
       sized for current instead.
     - pa (von), trim_sweep. Pending, as is the model bench.
   * - R6
     - hv trim switches with little overdrive and off plates tied to VSS.
     - serious
     - Level shifters drive the trim switches to the VCAS rail and off
       plates are biased to VDD_PA through rppd.
     - Bank check (``tests/test_bank.py``) at tt, ss_hot and ff_hot.
   * - R7
     - Passives at ±10% move the ZVS capacitance by -14 to +11%.
     - serious
     - The passives are checked at bcs and wcs. The crossings are not run
       yet.
     - Passives check at bcs and wcs. Crossings pending.
   * - R8
     - A sampler clocked from the switch gate holds after the switch has
       already discharged the drain.
     - serious
     - The turn-on instant is the lv gate crossing that corner's
       constant-current threshold, and the sampler is clocked from PRE, one
       stage earlier.
     - Detector test, and pa, which prints the held tap against the drain.
   * - R9
     - A compensated divider that ignores its tap load moves the decision
       point.
     - serious
     - Tap parasitics are counted in the ratio by a trim capacitor.
     - Detector test at 0.9 and 1.0 V.
   * - R10
     - StrongARM kickback on the hold node.
     - serious
     - The hold node is isolated before the strobe and VTH is sampled onto a
       matching replica.
     - Detector test. von_mismatch pending.
   * - R11
     - A search started with EN low or without a clock ends at code 0 and
       reports done.
     - minor
     - TRIM_START is ignored while EN is low, and TRIM_FAULT flags a search
       that ends at code 0 or 15.
     - Logic bench (rows logic_bench, logic_reset).
   * - R12
     - pa settled 10 ns while start-up may take 20 ns.
     - minor
     - pa settles 20 ns at code 8 before the search.
     - pa.

Review of the first landing
---------------------------

The first landing was read again with its pa waveform at tt, and switch
probes followed. Those findings are R13 to R24.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At VCAS 2.5 V the drain never rose above VCAS less the hv threshold,
       so the hv device never cut off and the lv drain saw 1.76 V.
     - serious
     - VCAS is 1.8 V, chosen from the lv drain's transient peak at ff_hot,
       and the stack and load were resized together.
     - Row vlv_peak at every corner (pa), and the switch's own row mid_peak
       (configuration efpa_switch).
   * - R14
     - The plan's 3 ohm switch with 0.65 pF was not feasible from the
       stack's measured figures.
     - serious
     - The switch is sized from transistor runs of the stack in the switch
       study, not from a linear budget.
     - ``make operating-point``, ``make attempt-2``, and the model bench,
       which takes Ron at the model's current peak from a DC sweep of the
       extracted stack.
   * - R15
     - The lv drain overshoots at turn-off under current, so a VCAS from a
       DC run breaks row 4.
     - serious
     - VCAS is set from the transient peak, overshoot included.
     - Row vlv_peak (pa) and row mid_peak (efpa_switch), every corner.
   * - R16
     - No switch reached ZVS at useful power.
     - serious
     - Confirmed by three recorded attempts. The turn-on rows are out of
       reach and the operating point is chosen for the rows that can be met.
     - ``doc/attempts`` (``make attempt-1``, ``attempt-2``, ``attempt-3``).
   * - R17
     - The first cut gave 12.1 dBm at ss_hot.
     - serious
     - Devices and load scaled together for 13 dBm at ss_hot.
     - Rows function and pout at every corner (pa).
   * - R18
     - CI took 47 minutes, the one-run trim sweep being its critical path.
     - minor
     - The sweep runs as four parts of four codes and a search run, side by
       side.
     - CI wall time printed by ``.ci/run``.
   * - R19
     - An attempt adopted on the turn-on voltage and power alone could break
       rows 2, 4 or 5.
     - serious
     - Each attempt record prints every row that the study measures at tt,
       ss_hot and ff_hot.
     - ``doc/attempts``.
   * - R20
     - Scaling the devices or adding a boost capacitor breaks row 5.
     - serious
     - No boost capacitor. The lv device grew by an eighth only, and the
       driver's last three stages were cut to 0.6 of their width. The output
       stage then moved its width into the PMOS (628 um, NMOS 236 um) for its
       40 ps edge, and stage 6's PMOS was cut to 120 um to hold the duty, so
       that the total at tt did not rise (R27).
     - Row power (pa, tt), and the driver bench's supply current.
   * - R21
     - A linear Cout misses the charge dumped at turn-on, so a tuning placed
       by the model is no evidence.
     - serious
     - Every tuning was placed by transistor runs. The model averages Cout
       over the swing that the network discharges and charges the energy
       left on the stack at turn-on, from its Q(V), as a loss.
     - The switch study, row model_agreement (model bench, tt) and row
       model_efficiency (model bench, every corner).
   * - R22
     - pa and the sweeps together were about 1,760 ns of whole-circuit time.
     - serious
     - The sweep is split into parallel runs. pa is unchanged at 71 ns.
     - CI wall time printed by ``.ci/run``.
   * - R23
     - With no ZVS every search ends at code 0 with TRIM_FAULT, the same
       signature as a missing clock.
     - serious
     - The driver's clock-present level (RF_OK) reaches the logic, which
       refuses or stops a search without it with TRIM_FAULT high and
       TRIM_DONE low. A search that ends at code 0 keeps TRIM_DONE high.
     - Logic bench (no RF clock, clock lost during a search), row
       idle_drain_current (idle bench, every corner), and the current or
       power check at the stored code in the test procedure.
   * - R24
     - Boosted or DC cascodes near ZVS gave 2 to 5 mW a side.
     - serious
     - Recorded as the attempts' main figure.
     - ``doc/attempts/zvs_tradeoff.png``.

Review of the model, the flow and the output stage
--------------------------------------------------

M1 to M7 were found in the runs of the model bench and its records, the routed logic and
the output stage at every corner, and each was worked through with its
failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The first charge table of the stack read 2.3 to 2.8 pF above 1.2 V,
       rising with voltage, because the detector's 8 kohm divider on DRAIN_P
       draws V/8k during the ramp.
     - serious
     - The model bench sweeps the same off core at DC and takes that
       current out of the ramp's before it integrates. The stack then reads
       1.6 pF above 1.2 V and 6.6 pF below 1 V.
     - ``tests/test_model_bench.py`` (a known capacitance beside a known
       conductance).
   * - M2
     - At the adopted point the plain iteration of the averaged Cout does
       not settle, because the turn-on voltage moves faster with Cout than
       the averaged swing does.
     - minor
     - The model brackets the fixed point and narrows it by regula falsi.
     - ``tests/test_model.py`` and the model bench at every corner.
   * - M3
     - The output stage's rise missed its 40 ps budget at ss_hot (45.9 ps)
       and ss_cold, traded for the total power.
     - serious
     - The stage leans on its PMOS, which sets the slow edge. The skew
       lengthened the gate's high time and the drain current with it, so
       stage 6's PMOS was cut to bring the duty back.
     - Row gate_edge (configuration efpa_drv_out), row power (pa, tt) and
       rows function and pout (pa, ss_hot).
   * - M4
     - With the skewed stage, the output stage alone gives a 53% duty in its
       own bench, outside the 50 ± 2% budget of the stage.
     - minor
     - Held. Stage 6 compensates it, so the switch gate in the whole chain
       is high for 51% of the period at the lv threshold at tt.
     - The drv_out bench prints duty_p_pct, and the model bench's core run
       prints core_duty.
   * - M5
     - The routed logic takes COMP half a TRIM_CLK cycle after STROBE rises.
       With the 1 ns that the detector test allows for the decision, setup
       misses by 0.26 ns at 200 MHz, and at 0.6 ns a 20 mV overdrive at
       ss_hot is still undecided.
     - serious
     - TRIM_CLK is rated and timed at 166 MHz (6 ns). The benches still run
       it at 200 MHz, where every code gives a large overdrive.
     - Rows flow_setup and flow_hold (flow, slow and fast corners, 5%
       derate) and the detector test's 1 ns check.
   * - M6
     - A stored code hides a dead clock or detector path from the flags.
     - serious
     - With no RF clock the driver holds both switches off, so the tester's
       check of the VDD_PA current or the output power at the stored code
       rejects the part.
     - Row idle_drain_current (idle bench) and the test procedure.
   * - M7
     - With worst-case or best-case capacitors the tank's 3f0 short rose to
       5.5 and 10.1 ohm, and the model put an ideal short at +0.45 dB and
       +1.8 points at ss_hot, where row 1 had 0.17 dB of margin.
     - serious
     - A differential series trap between the drains shorts 3f0, and the
       balun's primary absorbs its capacitance at f0. The gain went partly
       to the total power at tt, through a shorter switch on-time.
     - The passives test at typ, bcs and wcs, rows pout and power (pa), and
       ``make model-records``.

Review of the closed specification
----------------------------------

R25 to R38 were found by reading the revision that closed the specification
(netlists, benches, sign-off configurations, the switch layout and the
documents) and by small decks of the reviewers' own. The figures in the
failing cases are theirs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - At ff_hot, with the RF clock stopped while running and EN high, the
       input stage's cross-coupling held GATE_P high for about 2 ns. The
       drain then rang to 3.82 V and the mid nodes to 1.39 V.
     - serious
     - Each side of the input stage has a timer on its stage-2 output that
       forces stage 3 off when that node stays high past about 290 ps
       (ff_hot) to 450 ps (ss_cold), against 208 ps in operation. A side
       that times out holds both sides off and pulls the clock-loss
       detector, so both gates stay low until edges return.
     - Rows mode_drain_peak and mode_lv_peak (bench modes: the clock
       stopped at a zero crossing and at a peak, restarted, EN dropped,
       one run a corner with the kit's SOA warnings on) and ramp_drain_peak
       and ramp_lv_peak (bench ramp: three supply orders), every corner.
   * - R26
     - The drawn switch's metal path added about 0.21 ohm a side that no
       simulation saw, and its lv Metal1 strips carried 0.73 mA against the
       kit's 0.36 mA.
     - serious
     - The switch was redrawn with 4 um lv fingers whose strips climb to
       Metal2 along their length, and ``efpa/power_path.py`` counts each
       drawn cell's path from its GDS with the Process Specification's Max
       values. ``make extracted`` puts the count in series at the cell's
       pins in every simulation of the cell.
     - Rows path_resistance_p, path_resistance_n and current_density
       (configuration efpa_switch) and current_density (efpa_drv_out),
       ``tests/test_power_path.py`` (a strap and a cut array of known
       answer, a missing layer, a missing or garbled file), and pa at every
       corner.
   * - R27
     - Power-added efficiency was divided by the drain supply alone.
     - serious
     - pa counts it over both supplies and prints the VDD_PA and VDD_DRV
       currents.
     - Stretch row pae and the printed currents (pa, every corner).
   * - R28
     - VCAS swung 1.62 to 1.87 V while running at ff_hot, fed through 5 ohm,
       and the lv drain peak follows it.
     - serious
     - Decoupling of cap_cmim from VCAS to VSS inside the switch cell,
       sized for the clock stop (R39).
       Every bench feeds VCAS through 200 ohm, the datasheet's limit, and
       the datasheet gives VCAS as 1.8 V ± 50 mV.
     - Row vlv_peak (pa, every corner, VCAS through 200 ohm), row
       vlv_peak_vcas_high (pa at ff_hot with VCAS at 1.85 V), and pa's
       printed VCAS swing.
   * - R29
     - The switch gate's edge and loss left out the gate path's resistance,
       and no row held the edge through the real chain.
     - minor
     - The counted gate path (metal and contacts, 0.67 ohm a side on
       the switch, and the output stage's output straps) is simulated. The
       lv gate poly is not counted and the kit's RF mode is not used.
     - Row gate_edge (pa, every corner, through the real chain), which
       misses at the slow corners and is pending with its figure.
   * - R30
     - The mismatch bench probed both drains at once, so a step on one side
       read on both, and its gates came from ideal pulses.
     - minor
     - Each side's step is probed with the other drain shorted for AC, and
       the gates come from the driver, whose devices take their own
       mismatch draws.
     - Rows mismatch_sides and mismatch_bank (8 samples), and
       ``tests/test_mismatch_probe.py`` (10 fF on one drain reads 10 fF
       there and nothing on the other, on either side).
   * - R31
     - One 19 kohm resistor biased all the off plates of a bit, so bit 3
       settled in 7 to 8 ns against the 7.5 ns that a code is held, and the
       kit's SOA warnings were off.
     - minor
     - Each bit has its own rppd sized to 10 kohm a unit, and the level
       shifter's output is buffered. The kit's SOA warnings are on in the
       mode bench (SWSOA).
     - Row plate_settle (configuration efpa_trim_bank, every corner) and
       the mode bench's printed plate peak.
   * - R32
     - The detector netlist carried the latch's initial conditions, so no
       bench saw its power-up state.
     - minor
     - The latch is cleared by RST_N, and each bench sets its own start.
       The drawn detector's wire loads come with its layout.
     - The detector test (``tests/test_detector.py``), pa and the idle
       bench. The loads are open until the detector is drawn.
   * - R33
     - The test procedure timed the search from RST_N, the drain rating
       differed between documents, and ratings, pin tolerances, the
       power-up order and load mismatch were not backed by runs.
     - minor
     - The search start is timed from the RF clock and EN, the datasheet
       holds one table of pins and ratings with the VCAS and VTH
       tolerances and source impedances, the power-up order rests on the
       ramp bench, and load mismatch has a record.
     - The test procedure (against pa's search start at every corner),
       the ramp bench, and ``make load-mismatch``.
   * - R34
     - The straps from the switch to the boundary pins sit in no cell's
       count.
     - serious
     - The cells' counts end at their pins. The straps between the cells
       and the macro's boundary come with the assembly.
     - The switch's count (0.15 ohm a side at most); the assembly's
       straps are not yet drawn or counted.
   * - R35
     - Swapped CODE bits between the logic and the bank pass every check
       that joins them by port name.
     - serious
     - Open. It comes with the assembly of the macro and the routed logic.
     - Not covered yet.
   * - R36
     - 0.05 ohm a side cannot be drawn, since contacts and Via1 alone take
       about 0.12 ohm.
     - serious
     - The budget is 0.15 ohm a side from pin to pin.
     - Rows path_resistance_p and path_resistance_n (configuration
       efpa_switch).
   * - R37
     - The driver's output stage is held by its edge row, so a larger switch
       for output power raises the total power.
     - serious
     - Stage 6's PMOS no longer shortens the switch's on-time at the slow
       corners, and the balun presents a higher load so that the drain
       current at tt stays within row 5. Stages 1 to 7 are unchanged.
     - Rows pout_margin and power_margin (pa), both missed and pending
       with their figures.
   * - R38
     - New benches would take CI past 30 minutes.
     - serious
     - The mode changes share one start-up a corner, the trim sweep holds
       each code 6 ns in place of 8, and ``.ci/run`` prints each
       configuration's time.
     - The CI wall time that ``.ci/run`` prints.

Review of the core that carries its current
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - At ff_hot a clock stop at full swing lifted VCAS to 2.10 V and the
       lv drain to 1.34 V.
     - serious
     - 39 pF on VCAS in place of 19 pF.
     - Row mode_lv_peak, each event after 60 periods.

Found while the first cut was built
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A lattice balun loads the drains unequally at 2f0, so one code cannot
       serve both sides.
     - serious
     - Coupled-inductor balun with a floating primary.
     - Row balun_2f0_balance (bench passives, both drains driven in phase
       at 2f0, at every corner) and the passives check at typ, bcs and wcs.
   * - F2
     - The bank budget of 0.25 pF at code 8 cannot give ±35% of 1.06 pF.
     - serious
     - Held. The bank now has a 29 fF step (tt) and 114 to 572 fF from code 0
       to 15, but the switch's own capacitance grew far more, so the bank
       moves the turn-on voltage very little.
     - Bank check, trim_sweep. Pending.
   * - F3
     - CODE_LOAD was undefined, so a stored code could be lost in the field.
     - serious
     - CODE_IN is registered on a TRIM_CLK rising edge while CODE_LOAD is
       high and kept after it falls. A field write must give that edge.
     - Logic bench: load then release of every code, and the field power-up
       sequence with the clock stopped after release.
