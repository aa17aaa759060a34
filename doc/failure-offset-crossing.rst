Dark offset at the cold slow crossing with low passives
=======================================================

make corners ran every bench at the five crossings of the specification's ranges. At ss,
1.62 V and -40 °C with res_high_po and the MIM capacitors at their low corner, one of the
30 fixed-seed mismatch samples (sample 30) gave a dark output offset of 5.37 mV against
the 5 mV row. The next two samples gave 4.79 and 4.68 mV, and every other row held
at that crossing. Those figures came from make corners at commit aa19df1.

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

The forward mismatch was cut and the loop gain raised, each in the block where it cost
least. Runs of the offset bench with 200 samples at ff_hot (signoff sim --samples 200 on
the schematic) showed the terms in turn:

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma of the signed offset at ff_hot
   * - first schematic
     - 2.3 mV
   * - main amplifier pairs 32/0.3 and 36/0.45
     - 1.72 mV
   * - and TIA tails 120/2 and loads of four times the area
     - 1.42 mV
   * - main amplifier pairs 32/0.3 and 24/0.3, transconductor tail 300 µA
     - 1.18 mV

Lengthening the main amplifier's first pair further cost bandwidth quickly (48/0.3 gave
314 MHz at ss_hot on the schematic), so the loop gain was raised instead of the pair
growing again. The transconductor's tail went from 200 to 300 µA with the pair widened
in proportion, which lifts T0 from 3.7 to 8.4 at the weakest crossing and to 35 at the
strongest, where f_L is 21.7 kHz against the 50 kHz row (make corners at commit 6e4dc37,
with the TIA change below). With the drawn core the crossing ss, 1.62 V, -40 °C with low
passives still gave 5.14 mV at sample 21, so the TIA's tails (120/2 a side) and loads
(5.73 by 32.8 µm) were then given four times their area. The higher loop gain spreads
the bypassed time constant, so the wake-up runs in two bypass steps (Wake-up). The
offset at every crossing is in Figures at the corners and crossings.
