Tails and sinks at the edge of saturation
=========================================

At ss_hot the main amplifier's first tail had a vds of 0.197 V against a vdsat of 0.216 V,
and the buffer sinks reached 0.188 V on the eye's low excursions (CI of 6bbfd0c). No row
looked at operating points, so the receiver met its rows with devices in triode.

Cause
-----

The tails ran at the density that the l=1 reference set, and the sinks were l=1 copies of
the same line, so their vdsat was close to the room that the levels above them left: the
first tail sits under a pair whose gates are the TIA outputs, and the sinks under outp and
outn, whose low level follows the eye.

Fix
---

- The main amplifier's tails are three times wider at the same current (first tail
  w=480, second w=720, l=1), which lowers their vdsat.
- The buffer sinks have a line of their own, nbs, from an l=0.5 diode, and are short and
  wide (w=480, l=0.5).
- The followers are narrower (w=15), so their larger vgs keeps outp and outn inside the
  gm pair's range while the sinks get room.

The op bench prints the smallest vds - vdsat over m1, the TIA tails, the main amplifier's
pairs and tails, the followers, the sinks, the gm pair and its tail, at 0, 15 and 30 µA of
DC light with the loop closed and at the eye's two levels with the loop held, on sense
copies of the devices beside the extracted core (the extracted devices are renumbered, so
the copies carry each device's terminals, width and length). The saturation_margin row
asks for at least 50 mV.

.. list-table:: Smallest vds - vdsat (make corners at commit 6947005)
   :header-rows: 1

   * - Corner
     - DC at 0, 15 and 30 µA (mV)
     - Eye's two levels (mV)
   * - tt
     - 183
     - 181
   * - ss_cold
     - 130
     - 62
   * - ss_hot
     - 87
     - 58
   * - ff_hot
     - 105
     - 103
   * - ff, 1.62 V, 85 °C, low passives
     - 109
     - 107
   * - ff, 1.62 V, -40 °C, high passives
     - 62
     - 62
   * - ss, 1.98 V, 85 °C, low passives
     - 95
     - 92
   * - ss, 1.62 V, -40 °C, low passives
     - 58
     - 59
   * - ff, 1.98 V, 85 °C, high passives
     - 214
     - 211

The lowest is 58 mV at ss_hot, on a buffer sink while its output is at the eye's low level,
and 58 mV at ss, 1.62 V, -40 °C with low passives, on the gm tail (the meas lines of the op
bench's log, one per device in the order of its list).
