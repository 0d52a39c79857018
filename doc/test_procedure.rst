Production test and trim of efpa
================================

Each part is trimmed once at production test. The tester powers the macro,
runs the on-macro search of the ZVS trim code with the RF clock applied,
reads the result, stores the code in the product's own non-volatile memory,
and checks the amplifier at that code. In the field the product writes the
stored code back after every reset. The search logic and its flags are
described in the datasheet (Trim).

Equipment
---------

You need the two supplies and the bias pins of the operating conditions, a
2.4 GHz differential source of 0 dBm on each side from 50 ohm, a 50 ohm load
with a power meter on the balun's output, an ammeter in VDD_PA, and digital
channels at the VDD_DRV level for the logic pins. Every logic input is
driven through about 100 ohm, as in the benches.

Power-up and reset
------------------

1. Apply the supplies and VCAS (1.8 V) and VTH (20 mV) in the order that
   the datasheet allows (Power-up).
2. Hold EN low, CODE_LOAD low and TRIM_START low. Pulse RST_N low for at
   least 1 ns and release it. The code is then 8, TRIM_DONE and TRIM_FAULT
   are low, and the detector's latch holds COMP low.
3. Apply the RF clock and raise EN.
4. Run TRIM_CLK (at most 166 MHz, 50% duty).
5. Wait until the RF clock and EN have both been present for at least
   20 ns, and then for three more TRIM_CLK cycles. The driver's
   clock-present level (RF_OK) rises only once its input stage has settled,
   up to 20 ns after the RF clock and EN, and reaches the search through a
   two-stage synchroniser. A search started earlier can be refused with
   TRIM_FAULT high and TRIM_DONE low. The pa bench of the sign-off starts
   its search 22.5 ns after the RF clock and EN at every corner, with the
   synchroniser counted in that time.

Search
------

6. Raise TRIM_START for one TRIM_CLK cycle, with EN high and CODE_LOAD low.
   The search starts on the first TRIM_CLK rising edge that sees TRIM_START
   high, and a TRIM_START held high does not start it again.
7. Wait 8 TRIM_CLK cycles, then read TRIM_DONE, TRIM_FAULT and
   CODE_OUT[3:0].

Each trial code is held for one and a half TRIM_CLK cycles before the
detector is strobed, and COMP is taken half a cycle later. The search logic
is timed at 166 MHz with 1 ns for the detector's decision, so a faster
TRIM_CLK can take a late decision near the threshold.

Reading the result
------------------

With this switch the drain sits far above the detector threshold at every
code, so a good part ends the search at code 0 with both flags high. The
turn-on voltage is smallest at code 0 at every corner (trim_sweep of the
sign-off run, extracted core).

==========  ==============================  ==============================
Corner      VDD_PA current, trimmed part    VDD_PA current, no RF clock
            at code 0 (pa)                  (idle bench)
==========  ==============================  ==============================
tt          89.3 mA                         0.24 mA
ss_cold     72.9 mA                         0.21 mA
ss_hot      70.0 mA                         0.20 mA
ff_hot      105.2 mA                        0.28 mA
==========  ==============================  ==============================

Reject a part whose VDD_PA current lies below half of the trimmed figure at
the tester's conditions, or whose output power is below 13 dBm.

Test time
---------

The macro's own share of the test time is short. From the RF clock and EN,
the input stage needs up to 20 ns and the synchroniser 3 TRIM_CLK cycles,
then the start takes 1 cycle and the search 8, which is 92 ns at 166 MHz. The code write-back takes one more cycle. The time per
part is therefore set by the tester, by the settling of its supplies and RF
source and by the averaging time of its ammeter and power meter, which are
not part of the macro.
