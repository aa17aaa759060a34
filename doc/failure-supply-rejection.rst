Supply rejection through m1's gate
==================================

With 15 µA of light at ss_cold, outp - outn moved 0.77 V per volt of vdd between 100 kHz
and 1 MHz (CI of 6bbfd0c), because vbcg came from a pfet copy on vdd and moved 1.9 V per
volt of vdd. ina follows vbcg, and the photodiode's 10 kΩ bias path turns ina's movement
into a current into one input only, which the receiver amplifies as signal; inb sees only
the photodiode.

Cause
-----

A common-gate input is a source follower from its gate: whatever moves m1's gate moves
ina. Referred to the input, the supply gain is about ina's movement per volt divided by
10 kΩ, so 10 µA/V allows 0.1 V of ina per volt of vdd.

Fix and attempts
----------------

The supply_rejection row prints the largest |outp - outn| per volt of vdd from 10 kHz to
400 MHz divided by the 10 MHz transimpedance (psrr bench, ac on the macro's vdd only,
the average light applied).

1. vbcg is the gate of the ina replica, which carries the reference from the ibias pin and
   sits on the hold resistor to vss, so it no longer follows vdd. m1's drain follows vdd
   through its 2 kΩ load, and its drain-induced barrier lowering still moves ina by 0.03 to
   0.05 V per volt at tt and ss.
2. xmshift, gated by pc, lowers rgate with vdd to match (note Power-down hold away from
   ina's active level). Undegenerated it turns on hard at ff_hot: rgate fell 0.22 V per
   volt against m1's 0.1, ina fell 0.10 V per volt, and the row read 10.20 µA/V at ff_hot
   (signoff sim signoff/flume_rx.toml op psrr --corner ff_hot -j 1 at commit 860477f),
   against 5.04, 5.36 and 4.79 µA/V at tt, ss_cold and ss_hot.
3. About 5 kΩ of degeneration under xmshift cuts rgate's slope at ff_hot to 0.15 V per volt
   and ina's to 0.06.

Above a few MHz the supply also couples into the replica's gate node, so at 15 MHz vbcg
moves about 0.07 V and ina about 0.09 V per volt of vdd at every corner (ac probes of
vbcg and ina added to the psrr bench's deck, at commit 6947005). That sets the peak near
15 MHz at ff_hot and at the 1.62 V crossings.

.. list-table:: Supply rejection, output per volt of vdd referred to the input (make corners at commit 6947005)
   :header-rows: 1

   * - Corner
     - Largest, 10 kHz to 400 MHz (µA/V)
     - At (MHz)
   * - tt
     - 4.93
     - 126
   * - ss_cold
     - 5.35
     - 13.8
   * - ss_hot
     - 4.68
     - 95.9
   * - ff_hot
     - 7.79
     - 18.3
   * - ff, 1.62 V, 85 °C, low passives
     - 6.45
     - 115
   * - ff, 1.62 V, -40 °C, high passives
     - 6.29
     - 13.8
   * - ss, 1.98 V, 85 °C, low passives
     - 6.03
     - 18.3
   * - ss, 1.62 V, -40 °C, low passives
     - 6.23
     - 14.5
   * - ff, 1.98 V, 85 °C, high passives
     - 6.89
     - 100
