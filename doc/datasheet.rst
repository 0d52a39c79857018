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

==============================  ====================  ====================================================================
Cell            Size                  Its own rows, extracted (every corner)
==============  ====================  ====================================================================
efpa_drv_out    2616 um2              Gate edge at most 40 ps: 39.9 ps at ss_hot; current density 0.60 of the kit's limit
efpa_switch     85.4 x 279.5 um       lv drain peak at most 1.32 V: 1.06 V at ff_hot (1.11 V with VCAS at 1.85 V);
                                      counted path 0.147 ohm a side; current density 0.95 of the kit's limit
efpa_trim_bank  14008 um2             Trim step 20 to 45 fF: 27.9 to 35.4 fF; plates settle within 4.3 ns
==============  ====================  ====================================================================

.. image:: layout_efpa_switch.png
.. image:: layout_efpa_drv_out.png
.. image:: layout_efpa_trim_bank.png
