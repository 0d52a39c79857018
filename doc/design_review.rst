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
     - ``make operating-point``, ``make attempt-2``. The model bench is not
       built yet.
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
       driver's last three stages were cut to 0.6 of their width, which
       gives 129.4 mW at tt and slows the switch gate edge past its 40 ps
       budget at the slow corners.
     - Row power (pa, tt), and the driver bench's supply current.
   * - R21
     - A linear Cout misses the charge dumped at turn-on, so a tuning placed
       by the model is no evidence.
     - serious
     - Every tuning was placed by transistor runs.
     - The switch study. The model bench is not built yet.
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
     - Logic bench (no RF clock, clock lost during a search). The tester's
       procedure is not written yet.
   * - R24
     - Boosted or DC cascodes near ZVS gave 2 to 5 mW a side.
     - serious
     - Recorded as the attempts' main figure.
     - ``doc/attempts/zvs_tradeoff.png``.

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
