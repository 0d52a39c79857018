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

============  ===========  ==========  ===========================================================
TRIM_DONE     TRIM_FAULT   CODE_OUT    Action
============  ===========  ==========  ===========================================================
1             1            0           Expected result. Store code 0 and go on to the check.
1             1            15          The detector read low at every code (a detector path
                                       stuck low). Reject the part.
1             0            1 to 14     The search found a turning point. Store the code and go on
                                       to the check, which decides.
0             1            any         The driver saw no RF clock, so the search was refused or
                                       stopped. Check the RF source and its contacts, then repeat
                                       from step 2 once. Reject the part if it repeats.
0             0            8           No search ran. Check EN, CODE_LOAD and the TRIM_START
                                       timing, then repeat from step 2.
============  ===========  ==========  ===========================================================

A comparator stuck high gives the same flags and code as a good part. It
does no harm at this operating point, because code 0 is the right code, but
the flags alone cannot pass a part.

Storing and writing back the code
---------------------------------

8. Store CODE_OUT in the product's non-volatile memory.
9. To write the code back, as the product does after each reset in the
   field, set CODE_IN[3:0] to the stored code, raise CODE_LOAD, give at
   least one TRIM_CLK rising edge while CODE_LOAD is high, and lower
   CODE_LOAD. CODE_IN is taken only on that edge and is kept after CODE_LOAD
   falls. A write with no clock edge under CODE_LOAD leaves the code at 8.
10. Read CODE_OUT back and compare it with the stored code.

Check at the stored code
------------------------

11. With the RF clock on, EN high and the stored code written back, measure
    the average current in VDD_PA and the output power into 50 ohm.

The output power must be at least 13 dBm. The flags do not show a dead
clock path once a code is stored, but the current does. With EN high and no
RF clock the driver holds both switches off, and VDD_PA then draws only the
detector divider's current. The sign-off run of this revision gives, with
the extracted core:

==========  ==============================  ==============================
Corner      VDD_PA current, trimmed part    VDD_PA current, no RF clock
            at code 0 (model bench, core)   (idle bench)
==========  ==============================  ==============================
tt          93.4 mA                         0.24 mA
ss_cold     73.7 mA                         0.21 mA
ss_hot      69.7 mA                         0.20 mA
ff_hot      109.0 mA                        0.28 mA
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
