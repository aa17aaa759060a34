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

FIGURES_SAT
