Attempt 2: DC-biased stack at a protecting VCAS
===============================================

The cascode gate stays on a DC VCAS, and everything else is searched: VCAS
from 1.4 to 1.9 V, hv width from 300 to 4000 um, lv width from 0.2 to 0.6 of
it, the tank's 2f0 capacitance from 0.3 to 3 pF, the differential load at the
balun input from 8 to 80 ohm with a reactance from -2.5 to +0.5 times it
(capacitive loads included, since the tank is inductive at f0), up to 0.6 pF
more on each drain and up to 0.5 pF on each mid node. The eight points with
the smallest turn-on voltage were then tuned for ZVS alone: a coordinate
search of the tank, load and drain capacitance in three shrinking steps at
tt.

What was run
------------

``make attempt-2`` runs 800 random points (seed 1) at tt, the ZVS tuning of
the eight best, then the trade-off front and the 20 most powerful points at
ss_hot and ff_hot, in about 15 minutes on 4 cores (``build/attempts/attempt_2``).
582 points gave figures. The rest were loads that the coupled-inductor balun
cannot present, which the study reports and skips.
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

.. list-table:: Least turn-on voltage (lv 1131 um, hv 3895 um, VCAS 1.53 V, tank 1.97 pF, load 104 + j11 ohm, 0.91 pF more on each drain)
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency, balun included
     - Turn-on voltage
     - Drain peak
     - lv drain peak
     - Total power (estimate)
   * - tt
     - 12.2 dBm
     - 12.8%
     - 0.27 V (28%)
     - 2.54 V
     - 0.75 V
     - 216 mW
   * - ss_hot
     - 10.3 dBm
     - 9.9%
     - 0.35 V (39%)
     - 2.13 V
     - 0.69 V
     - 173 mW
   * - ff_hot
     - 12.7 dBm
     - 12.7%
     - 0.30 V (30%)
     - 2.67 V
     - 0.84 V
     - 255 mW


.. list-table:: Most power at ss_hot, lv drain within 1.32 V at ff_hot (lv 1629 um, hv 3445 um, VCAS 1.85 V, tank 0.99 pF, load 22.4 - j0.9 ohm)
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency, balun included
     - Turn-on voltage
     - Drain peak
     - lv drain peak
     - Total power (estimate)
   * - tt
     - 18.0 dBm
     - 36.4%
     - 1.36 V (143%)
     - 2.07 V
     - 1.13 V
     - 304 mW
   * - ss_hot
     - 16.5 dBm
     - 32.3%
     - 1.22 V (136%)
     - 1.79 V
     - 1.08 V
     - 239 mW
   * - ff_hot
     - 18.5 dBm
     - 35.1%
     - 1.53 V (153%)
     - 2.23 V
     - 1.19 V
     - 364 mW


.. list-table:: Most efficiency at tt (lv 1982 um, hv 3750 um, VCAS 1.48 V, tank 1.13 pF, load 32.9 + j4.2 ohm)
   :header-rows: 1

   * - Corner
     - Output power
     - Drain efficiency, balun included
     - Turn-on voltage
     - Drain peak
     - lv drain peak
     - Total power (estimate)
   * - tt
     - 17.1 dBm
     - 36.4%
     - 0.94 V (98%)
     - 2.16 V
     - 0.81 V
     - 288 mW
   * - ss_hot
     - 15.6 dBm
     - 31.7%
     - 0.85 V (95%)
     - 1.86 V
     - 0.77 V
     - 227 mW
   * - ff_hot
     - 17.5 dBm
     - 35.4%
     - 1.18 V (118%)
     - 2.30 V
     - 0.87 V
     - 348 mW


Best figures: turn-on voltage 0.27 V (28%) at tt and 0.35 V (39%) at ss_hot,
at 12.2 dBm and 12.8%; drain efficiency 36.4% at tt.

Why it stops
------------

Below about 1.2 V on the drain the hv channel forms and the mid node joins the
drain, so the charge that the network must remove before turn-on grows by
about 3.3 fC per um of hv width just where the E/F2,3 waveform has almost no
current left. Per unit of saturation current that charge (about 3.3 fC/um
over 0.155 mA/um, 21 ps) is already the whole E/F2,3 budget (ωC_S·R = 0.32,
21 ps at 2.4 GHz), whatever the width. The ZVS tuning trades power and
efficiency for turn-on voltage and stops near 0.3 V at 12 dBm and 13%. No
point met rows 1, 2 and 3 together.

This attempt does meet rows 1, 2 and 4 together, with margin: a DC VCAS of
1.6 to 1.9 V keeps the lv drain at 1.0 to 1.2 V at ff_hot, and the stack
delivers 13 dBm at ss_hot at 31 to 36% with the balun. Its hard-switched
operating point is the one adopted (see the design notes).
