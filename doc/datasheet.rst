efpa datasheet
==============

efpa is a 2.4 GHz differential switching power amplifier for a low-power
radio, delivered as a hard macro on IHP SG13G2. It takes a 0 dBm sine clock
on each side, squares it in an inverter driver, and switches a pair of
sg13_lv common-source devices under sg13_hv cascodes. Each drain is fed from
VDD_PA through a three-element class-E/F2,3 tank and drives the 50 ohm load
through DC blocks and a coupled-inductor balun, with a series trap between
the drains that shorts the third harmonic. A 4-bit capacitor bank on
each drain trims the switch's zero-voltage-switching (ZVS) point, and an
on-macro detector with a successive-approximation search sets the code in
production test.

The drawn core of the macro is the driver's output stage, the switch pair
and the trim bank. The input stage and the detector are schematics, the
trim logic is synthesised and routed by the stock OpenROAD flow, and the
tanks and the balun lie outside the macro, modelled with inductors of
Q = 10.

.. code-block:: text

             efpa_driver                        VDD_PA
  RFIN_P/N -> efpa_drv_in -> PRE_P/N -> efpa_drv_out -> GATE_P/N -> efpa_switch -> DRAIN_P/N -> DC blocks -> balun -> 50 ohm
                 |    \                                  | (VCAS)      |  tanks to VDD_PA
                 |     RF_OK ------------+   efpa_trim_bank +----------+
                 |                       |    (CODE[3:0])              |
                 +--> efpa_detector <-- DRAIN_P (dummy on DRAIN_N)     |
                      (VTH, STROBE) --> COMP --> efpa_trim_sar --> CODE[3:0]

The switch cannot reach ZVS at this drain supply. Below about 1 V the
cascode's channel and mid node add to the drain, which then shows 6.6 pF per
side against 1.6 pF above 1.2 V, and the class-E/F2,3 waveform leaves almost
no network current to remove that charge before turn-on. The stage therefore runs hard-switched,
turning on with the drain near VDD_PA, and is tuned for output power,
efficiency, voltage stress and total power. The search still runs and ends
at code 0, which is also the code with the lowest turn-on voltage. The
turn-on rows of the specification are printed below as unmet, with the
best figures of three recorded attempts.

Pins and ratings
----------------

This is the one table of the macro's pins and their ratings. The operating
range is where every figure of this datasheet holds. The absolute maximum
is the level that the stress rows defend; a blank one was not characterised,
so stay within the operating range there.

==============================  =========  ======================================  ====================  ==========================================================
Pin                             Direction  Operating range                         Absolute maximum      Function
==============================  =========  ======================================  ====================  ==========================================================
RFIN_P, RFIN_N                  input      0 dBm available from 50 ohm each side                         2.4 GHz differential sine clock, in antiphase
DRAIN_P, DRAIN_N                inout      see Performance (drain peak)            3.5 V peak            Cascode drains, to the tanks and the balun
VDD_PA                          supply     0.9 to 1.0 V                            1.0 V                 Drain supply through the tanks
VDD_DRV                         supply     1.08 to 1.32 V                          1.32 V                Driver, detector and trim logic
VSS                             ground
VCAS                            input      1.8 V ± 50 mV, source at most 200 ohm   1.85 V                Cascode gate bias and the rail of the trim level shifters
VTH                             input      20 mV ± 5 mV, source at most 100 ohm    VSS to VDD_DRV        Detector threshold at the detector tap (about 1/4 of the drain)
EN                              input      VDD_DRV logic                           VSS to VDD_DRV        Driver enable. Low holds both switch gates low
RST_N                           input      VDD_DRV logic                           VSS to VDD_DRV        Asynchronous reset to code 8, and clears the detector's latch
TRIM_CLK                        input      up to 166 MHz, 50% duty                 VSS to VDD_DRV        Trim clock
TRIM_START                      input      VDD_DRV logic                           VSS to VDD_DRV        Search start, on a rising edge
CODE_IN[3:0], CODE_LOAD         input      VDD_DRV logic                           VSS to VDD_DRV        Stored code written back, or a forced code
TRIM_DONE, TRIM_FAULT           output     VDD_DRV logic                                                 End of search, and a search that ended at code 0 or 15 or lost the RF clock
CODE_OUT[3:0]                   output     VDD_DRV logic                                                 Code in use (the logic's CODE port)
==============================  =========  ======================================  ====================  ==========================================================

The sg13_lv drains follow VCAS, so VCAS must stay at or below 1.85 V while
VDD_PA is applied (row mid_peak_vcas_high of the switch alone, 1.09 V at ff_hot with VCAS at
1.85 V). VCAS carries no DC current, and its 39 pF of decoupling sits
inside the switch cell, so a bias source of up to 200 ohm is enough.
Through 200 ohm VCAS settles with a time constant of about 9 ns, and the
lv drain's running swing settles with it after each start of the RF clock.
A VTH error moves the decision point at the drain by about four times as
much.

Operating conditions
--------------------

=====================================  ===========================================
Condition                              Range
=====================================  ===========================================
Carrier                                2.4 GHz
Junction temperature                   -40 to 85 C
Load                                   50 ohm at the balun output
=====================================  ===========================================

Power-up
--------

You can apply VDD_DRV and VDD_PA in either order or together, with the RF
clock on and EN high, as long as VCAS rises with VDD_PA or before it. The
ramp bench of the sign-off powers the macro up in those three orders (2 ns
ramps, VCAS with VDD_PA through 200 ohm) and holds the drain and the lv
drain to row 4's 3.5 V and 1.32 V at every corner (rows ramp_drain_peak and
ramp_lv_peak below). VCAS applied after VDD_PA was not simulated and is
not allowed.

The RF clock can stop and restart, and EN can fall, while the macro runs.
The driver then holds both switch gates low within 0.37 to 0.89 ns of the
last edge when the clock stops at a zero crossing, 0.61 to 1.10 ns when it
stops at a peak and 0.28 to 0.52 ns of EN falling (from ff_hot to ss_cold),
and the tank rings down within row 4 (rows mode_drain_peak and
mode_lv_peak, from the mode bench, which stops the clock at a zero crossing
and at a peak, restarts it and drops EN, each after 25 ns of running at
full swing). On a fast part at -40 C with both supplies at the top of their
range, the drain peaks at 3.41 V and the sg13_lv drain at 1.28 V after a
clock stop (``signoff sim signoff/efpa.toml modes --corner ff_hot --at
temp=-40``, extracted core).

Performance
-----------

The tables below hold every row of the sign-off at every corner. The
corners are tt (0.95 V, 1.2 V, 27 C), ss_cold and ss_hot (0.9 V, 1.08 V,
-40 and 85 C, passives at their worst-case values) and ff_hot (1.0 V,
1.32 V, 85 C, passives at their best-case values). All figures come from
``signoff run`` on each configuration of this revision. In the whole-amplifier
runs the output stage, the switch pair and the trim bank are simulated from
their extracted layout (capacitance), and the input stage, the detector, the
passives and the logic's output buffers are schematics with estimated wire
loads. The rows that name the model hold the model's figures. A figure in
bold misses its limit, and a dot marks a row that is judged at tt alone.

.. include:: datasheet_rows.rst

Rows out of reach
-----------------

Three rows are out of reach with this switch, after the analysis and three
recorded attempts (Attempt 1: cascode sized for current; Attempt 2:
DC-biased stack at a protecting VCAS; Attempt 3: boosted cascode gate on a
low VCAS). Each is a switch study on kit transistors with pulse-driven gates
and the network, rerun by ``make attempt-1``, ``attempt-2`` or
``attempt-3``. The rows stay printed as unmet.

==========================================  ========================================  ===========================================
Row                                         This design                               Best figure of the attempts
==========================================  ========================================  ===========================================
Turn-on voltage, at most 15% of VDD_PA      99 to 124% of VDD_PA (pa)                 7% at tt but 24% at ss_hot, at 10.8 dBm and
                                                                                      14% (boosted cascode gate, attempt 3)
Turn-on voltage, every mismatch sample      100 to 105% at tt (pa, 8 samples)         as above
Decision changes exactly once over codes    0 changes at every corner (trim_sweep)    needs a code near ZVS, which no attempt
                                                                                      reached at useful power
==========================================  ========================================  ===========================================

The reason is the stack's charge below about 1.2 V. The hv channel forms
and the mid node joins the drain there, which gives the drain about four
times its capacitance above 1.2 V (6.6 against 1.6 pF per side at tt, model
bench). The E/F2,3 waveform has almost no network current just before
turn-on to remove that charge, so the drain turns on near VDD_PA, and a
tuning that lowers the turn-on voltage gives up the output power. The
design notes (The cascode switch cannot reach zero-voltage switching) give
the analysis.

Load mismatch
-------------

A 2:1 VSWR at the balun's output stays within row 4's stress limits. The
record below is the whole core at code 0 into 25, 100, 40 + j30 and
40 - j30 ohm, 16 ns at each point (``make load-mismatch``, extracted core,
run on this revision). A low or inductive load raises the drain current,
so keep the total power budget of the product above the figures at tt.

=================  ==================  ==================  ==================  ==================
Load               25 ohm              100 ohm             40 + j30 ohm        40 - j30 ohm
=================  ==================  ==================  ==================  ==================
Output power, tt   15.45 dBm           13.38 dBm           14.91 dBm           13.77 dBm
Total power, tt    142.6 mW            111.9 mW            136.2 mW            114.8 mW
Drain peak, ff     2.32 V              2.42 V              2.16 V              2.57 V
lv drain, ff       1.09 V              1.05 V              1.04 V              1.06 V
=================  ==================  ==================  ==================  ==================

Trim
----

The search runs from code 8, MSB first, and keeps a bit when COMP is low,
which means the drain was below the threshold at turn-on. It takes 8
TRIM_CLK cycles after the start. Each trial code is held one and a half
cycles before the detector is strobed, and COMP is taken half a cycle after
the strobe. The flags tell the result:

=========  ==========  =====================================================
TRIM_DONE  TRIM_FAULT  Meaning
=========  ==========  =====================================================
0          0           No search since reset, or CODE_LOAD stopped it
1          0           The search ended at a code from 1 to 14
1          1           The search ended at code 0 or 15
0          1           The search was refused or stopped because the driver
                       saw no RF clock
=========  ==========  =====================================================

On a good part TRIM_FAULT is high. With this switch the drain is far above
the threshold at every code, so every good part ends at code 0 with
TRIM_DONE and TRIM_FAULT high, and a TRIM_FAULT with TRIM_DONE high does not
reject a part. Code 0 is also the code with the lowest turn-on voltage at
every corner, because each added unit of the bank raises it (trim_sweep,
below). The operating point is tuned at code 0. The trim is worth little at
this operating point: at tt the drain efficiency is 36.6% after trim,
against 36.0% at the reset code 8 (pa, rows efficiency and
efficiency_untrimmed). A stored code is written back with CODE_IN and CODE_LOAD
and one TRIM_CLK rising edge, as the test procedure describes.

The trim bank's step is 27.9 to 35.4 fF per side on its extracted layout
(configuration efpa_trim_bank), and the two sides' steps and turn-on
voltages match within the mismatch rows above.

Main curves
-----------

The plots are drawn by ``make plots`` and ``make model-records``
(``doc/make_plots.py``) from the runs that their captions name.

.. figure:: waveforms_tt.png

   Drain, mid node and switch gate at tt, code 0, from the model bench's
   run of the extracted core, with the model's drain from the same
   corner's stack and passives.

.. figure:: model_supply.png

   Output power and drain efficiency against VDD_PA at code 0, from the
   model at each corner (``make model-records``). At 0.95 V and tt the model
   reads 0.4 dB and 2.1 points above the extracted core (model bench).

.. figure:: trim_sweep.png

   Drain voltage at turn-on against the trim code at each corner, from the
   trim_sweep runs of the sign-off (extracted core).

Model
-----

The model solves the drain's periodic steady state by Kee's linear-algebra
method for arbitrary harmonic tuning (Kee's thesis, Chapter 5), with the
switch as Ron when on and the charge-averaged Cout when off. The model
bench takes its inputs at each corner from runs of the extracted stack and
the passives, and compares the model with the extracted core at code 0.

The table is from the model bench of an earlier revision, before the
switch, output stage, bank and balun changed. This revision's run gives
2.26 points at tt (row model_agreement, in the tables above).

=======  =================  ================  =====================  ================  =============
Corner   Output power       Drain efficiency  Efficiency difference  Drain at turn-on  Drain peak
         model / core       model / core                             model / core      model / core
=======  =================  ================  =====================  ================  =============
tt       15.79 / 15.38 dBm  41.0 / 38.9%      2.11 points            0.85 / 0.93 V     2.33 / 2.18 V
ss_cold  15.06 / 14.10 dBm  40.7 / 38.7%      1.98 points            0.80 / 0.89 V     2.27 / 1.95 V
ss_hot   14.11 / 13.29 dBm  35.5 / 34.0%      1.50 points            0.85 / 0.93 V     2.12 / 1.85 V
ff_hot   16.26 / 16.10 dBm  39.4 / 37.4%      2.06 points            0.93 / 1.03 V     2.34 / 2.29 V
=======  =================  ================  =====================  ================  =============

The model takes Ron of 2.5 ohm at tt (3.7 ohm at ss_hot) at its conduction
peak of about 125 mA, and an averaged Cout of 2.0 to 2.1 pF. Its switch
closes at once, while the real gate rises over 30 to 40 ps, so it reads 0.16
to 0.96 dB high in power and turns on lower. Row model_agreement compares the
drain efficiency at tt (at most 4 points). The model's own records over
VDD_PA, the code and an ideal 3f0 short, at each corner
(``make model-records``), are:

.. include:: model_records.rst

With the trap between the drains, an ideal short at 3f0 adds at most
0.2 points, so the network's own short holds at every corner.

Layout
------

The drawn core is three cells, each drawn by a KLayout script from the
kit's PCells. Each passes the kit's DRC and an LVS match in its own
configuration. The switch ties the substrate in its spine and outside each
drain bus: no part of either cascode lies more than 15.8 um from a tie,
inside the 20 um of the kit's latch-up rule LU.b. That figure is from the
layout script's floorplan; the kit's DRC deck tests LU.b on whole active
shapes only and does not show a part of a shape beyond 20 um.

==============  ====================  ====================================================================
Cell            Size                  Its own rows, extracted (every corner)
==============  ====================  ====================================================================
efpa_drv_out    2616 um2              Gate edge at most 40 ps: 39.9 ps at ss_hot; current density 0.60 of the kit's limit
efpa_switch     93.4 x 494.5 um       lv drain peak at most 1.32 V: 1.05 V at ff_hot (1.09 V with VCAS at 1.85 V);
                                      counted path 0.147 ohm a side; current density 0.95 of the kit's limit
efpa_trim_bank  14008 um2             Trim step 20 to 45 fF: 27.9 to 35.4 fF; plates settle within 4.3 ns
==============  ====================  ====================================================================

.. image:: layout_efpa_switch.png
.. image:: layout_efpa_drv_out.png
.. image:: layout_efpa_trim_bank.png
