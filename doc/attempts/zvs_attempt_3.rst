Attempt 3: boosted cascode gate on a low VCAS
=============================================

The remedy chosen against the charge below 1.2 V is a cascode gate that moves
with the switch. Each hv gate is coupled to its own switch gate through a
capacitor and takes its DC level from the VCAS pin through a resistor. While
the switch is off the hv gate sits near VCAS, which can then be low (0.9 to
1.8 V), so the mid node stays low and less channel charge forms as the drain
falls. While the switch is on the gate is lifted by up to the driver's swing,
so the stack carries the current of a much higher VCAS. A quarter of the
points coupled each hv gate to the other side's drain instead, a
cross-coupled form that draws its boost from the network rather than the
driver, in the manner of the negative capacitance that Song et al. placed on
the drains ("A CMOS Class-E Power Amplifier With Voltage Stress Relief and
Enhanced Efficiency", IEEE Transactions on Microwave Theory and Techniques,
2010).

What was run
------------

``make attempt-3`` runs 800 random points (seed 1) at tt with the ranges of
attempt 2, a coupling capacitor from 0.1 to 3 pF and a bias resistor of 1, 3
or 10 kohm, then the ZVS tuning of the eight best (coupling capacitor
included), then the trade-off front and the 20 most powerful points at
ss_hot and ff_hot (``build/attempts/attempt_3``). 566 points gave figures. The
boost capacitor's charge comes from the gate source, so the driver estimate
grows with it.
All figures come from the switch study (``efpa/stage.py``): the switch pair
on kit transistors, each gate driven by a pulse with 35 ps edges through
2 ohm, inductors with Q = 10, the balun fitted to the load at f0, and the
figures over the last 8 of 32 carrier cycles. Each device is one 10 um finger
repeated by m, as the layout is extracted (see the design note on the
cascode's gate resistance). The total power is an estimate: the drain supply
plus 5.35 times the gate charge power, the ratio that the first cut's driver
chain showed at tt (49 mW against 9.2 mW), plus 1 mW for the detector and
the logic.

Figures
-------

.. list-table:: Least turn-on voltage (lv 965 um, hv 1820 um, VCAS 1.15 V, 4.32 pF boost, 1 kohm, tank 0.92 pF, load 109 + j1 ohm)
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency, balun included
     - Turn-on voltage
     - Drain peak
     - lv drain peak
     - Total power (estimate)
   * - tt
     - 10.8 dBm
     - 14.0%
     - 0.07 V (7%)
     - 2.74 V
     - 0.37 V
     - 264 mW
   * - ss_hot
     - 8.3 dBm
     - 10.6%
     - 0.22 V (24%)
     - 2.23 V
     - 0.47 V
     - 195 mW
   * - ff_hot
     - 11.2 dBm
     - 14.0%
     - 0.05 V (5%)
     - 2.86 V
     - 0.43 V
     - 320 mW


.. list-table:: Most power at ss_hot (lv 1930 um, hv 3392 um, VCAS 1.69 V, 1.95 pF boost, 10 kohm, tank 0.34 pF, load 17.7 + j4.5 ohm)
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency, balun included
     - Turn-on voltage
     - Drain peak
     - lv drain peak
     - Total power (estimate)
   * - tt
     - 15.3 dBm
     - 25.6%
     - 1.15 V (121%)
     - 1.48 V
     - 1.13 V
     - 385 mW
   * - ss_hot
     - 13.7 dBm
     - 22.2%
     - 1.06 V (118%)
     - 1.30 V
     - 1.05 V
     - 301 mW
   * - ff_hot
     - 15.7 dBm
     - 24.2%
     - 1.26 V (126%)
     - 1.58 V
     - 1.20 V
     - 465 mW


.. list-table:: Most efficiency at tt (lv 734 um, hv 1318 um, VCAS 1.4 V, 2.51 pF boost, 10 kohm, tank 0.42 pF, load 52.4 + j11.4 ohm)
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency, balun included
     - Turn-on voltage
     - Drain peak
     - lv drain peak
     - Total power (estimate)
   * - tt
     - 13.7 dBm
     - 35.8%
     - 0.79 V (83%)
     - 1.92 V
     - 0.86 V
     - 203 mW
   * - ss_hot
     - 12.0 dBm
     - 30.5%
     - 0.78 V (87%)
     - 1.66 V
     - 0.80 V
     - 157 mW
   * - ff_hot
     - 14.1 dBm
     - 34.8%
     - 0.93 V (93%)
     - 2.04 V
     - 0.91 V
     - 246 mW


The cross-coupled points did worse: their best turn-on voltage was 67% of the
supply (at 10.4 dBm), and their best efficiency 27.1%. The two drains hold
each other's cascode low just as a side turns on.

Best figures: turn-on voltage 0.07 V (7%) at tt and 0.05 V at ff_hot, but
0.22 V (24%) at ss_hot on the same point; drain efficiency 35.8% at tt.

Why it stops
------------

The boost reaches the turn-on row at tt and ff_hot and keeps the lv drain far
below its limit. It does so only on a high load at 10.8 dBm and 14%, and not
at ss_hot, where the lower current leaves 0.22 V. Loaded for power, the
stack needs the network's current again to move the mid-node and channel
charge, and the turn-on voltage returns to 0.8 to 1.3 V. The boost charge
comes from the driver, which pushes the estimated total to 200 to 460 mW.
No point met rows 1, 2 and 3 together, and the one point that meets row 3 at
tt misses it at ss_hot.
