Dark offset at the cold slow crossing with low passives
=======================================================

make corners ran every bench at the five crossings of the specification's ranges. At ss,
1.62 V and -40 °C with res_high_po and the MIM capacitors at their low corner, one of the
30 fixed-seed mismatch samples (sample 30) gave a dark output offset of 5.37 mV against
the 5 mV row. The next two samples gave 4.79 and 4.68 mV, and every other row held
at that crossing. The figures and the run are in doc/corners.rst.

Cause
-----

The residual offset is the forward path's mismatch divided by 1 + T0, and the loop gain
is only 4.0 at this crossing (3.7 to 18 over all nine corners), because the low load
resistors and the slow devices cut every stage of T0 = g_m,gm R_D1 A_ma A_buf at once.
The largest forward term is the main amplifier's minimum-length input pairs (16/0.15 and
12/0.15). With a magnitude sigma of 1.1 to 1.4 mV over the samples, the 5 mV row holds at
the locked corners only because the worst of 30 seeds stays below it.

Fix
---

Not mended yet, and listed in signoff/pending with its figure. The main amplifier's
input pairs are to be made longer and wider, paid for from the bandwidth margin (544 MHz
at ss_hot against 250 MHz), so that three sigma of the signed offset stays within 5 mV at
every corner and crossing without moving the wake-up. The crossing then runs as a row of
the project's own configuration.
