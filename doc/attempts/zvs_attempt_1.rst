Attempt 1: cascode sized for current
====================================

This is the first cut of the switch. Each side is 640 um of sg13_lv under
2000 um of sg13_hv with VCAS at 2.5 V, on the three-element tank for 0.65 pF
and a balun that presents 17 - j14 ohm differentially. The hv device was
widened and VCAS raised until the pa bench showed 13 dBm at tt.

What was run
------------

``make attempt-1`` reruns this operating point at tt, ss_hot and ff_hot.
All figures come from the switch study (``efpa/stage.py``): the switch pair
on kit transistors, each gate driven by a pulse with 35 ps edges through
2 ohm, inductors with Q = 10, the balun fitted to the load at f0, and the
figures over the last 8 of 32 carrier cycles. Each device is one 10 um finger
repeated by m, as the layout is extracted (see the design note on the
cascode's gate resistance). The total power is an estimate: the drain supply
plus 5.35 times the gate charge power, the ratio that the first cut's driver
chain showed at tt (49 mW against 9.2 mW), plus 1 mW for the detector and
the logic.

The first cut itself was simulated with each device as one many-finger
instance. In that form the pa bench (``signoff sim signoff/efpa.toml pa``,
schematic, tt) gave 14.0 dBm, 23.0%, 1.57 V at turn-on, a 1.79 V drain peak,
1.76 V on the lv drain and 160 mW.

Figures
-------

.. list-table:: From ``make attempt-1``, schematic transistors in the switch study
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency, balun included
     - Turn-on voltage
     - Drain peak
     - lv drain peak
     - Total power (estimate)
   * - tt
     - 14.7 dBm
     - 21.0%
     - 1.60 V (168%)
     - 1.77 V
     - 1.65 V
     - 196 mW
   * - ss_hot
     - 12.5 dBm
     - 17.5%
     - 1.44 V (160%)
     - 1.52 V
     - 1.48 V
     - 144 mW
   * - ff_hot
     - 15.3 dBm
     - 20.8%
     - 1.69 V (169%)
     - 1.93 V
     - 1.70 V
     - 234 mW


Best figure on the turn-on row: 1.60 V, 168% of the drain supply, at tt.

Why it stops
------------

With VCAS at 2.5 V the drain never rises above VCAS less the hv threshold,
so the hv device never cuts off and the mid node follows the drain all cycle.
The stage runs as a current switch into a low load, hard-switched, and the lv
drain sees 1.5 to 1.7 V. The choice of VCAS came from the one-instance model,
whose cascode gate sat behind 35 ohm and carried far less current than the
drawn device; attempt 2 starts from the corrected model.
