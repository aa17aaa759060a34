Reference through a switch, and mirrors of another length
=========================================================

In the first bias block the reference current from the ibias pin passed an nfet switch
(xms1, gate on pdb) on its way to the l=1 reference diode, and a second switch steered it
into the ina replica in power-down. The eye benches fed ibias from an ideal 20 µA source,
whose initial solutions in CI of 6bbfd0c put the pin at 5.63 V at ss_cold and 2.84 V at
ss_hot. From a pfet mirror on a 1.62 V rail the diode got 6.6 µA at ss_cold, and the
transimpedance fell by 8 dB. The same block made every bias line from that one l=1 diode,
so the l=2 TIA tails carried about 402 µA instead of 300 µA at tt and the l=1 gm tail copy
gave 194 µA at ss_cold.

Cause
-----

The switch's gate drive is vdd less the replica's gate level, 0.82 V at ss_cold, too
little to pass 20 µA while the pin stays below vdd. An ideal current source hides this,
because it drives its node to whatever voltage the current needs. A mirror copies its
reference's current only when both devices have the same length; threshold and channel
length modulation differ between l=1 and l=2.

Fix
---

The reference current never passes a switch. It enters the ina replica (m1's length and
finger, on the hold resistor) in both states, and a matched copy of the replica passes it
to a wide pfet diode on vdd (pc). Every line is a copy of pc into a diode of the length of
the devices it feeds: nb (l=1, main amplifier tails), nbs (l=0.5, buffer sinks), nbt (l=2,
TIA tails) and pb (gm tail, through an l=1 nfet). The TIA tails are 20 units, 400 µA
nominal, about the current at which the signed-off receiver met its rows. Power-down acts on the distributed lines
only: pulls on nb, nbs, nbt, pb, pc and vbcg, and a pfet pass switch between the replica's
gate and vbcg, whose source at rgate has vdd less about 1.2 V of gate drive.

Every bench takes ibias from ref_mirror, a pfet mirror (w=40, l=2) on its own rail at the
corner's vdd, and the op bench prints vdd - v(ibias) in both states. The planted fault
reference_switch puts the switch back and is caught by the reference_headroom row.

.. list-table:: Reference from the bench's pfet mirror (make corners at commit 6947005)
   :header-rows: 1

   * - Corner
     - vdd - v(ibias) active (V)
     - vdd - v(ibias) in power-down (V)
     - Reference (µA)
     - TIA tail (µA)
     - gm tail (µA)
   * - tt
     - 0.640
     - 0.640
     - 19.8
     - 386
     - 270
   * - ss_cold
     - 0.345
     - 0.345
     - 19.7
     - 356
     - 229
   * - ss_hot
     - 0.379
     - 0.379
     - 19.7
     - 383
     - 275
   * - ff_hot
     - 0.934
     - 0.936
     - 20.0
     - 398
     - 293
   * - ff, 1.62 V, 85 °C, low passives
     - 0.579
     - 0.579
     - 19.8
     - 376
     - 267
   * - ff, 1.62 V, -40 °C, high passives
     - 0.426
     - 0.426
     - 19.7
     - 344
     - 215
   * - ss, 1.98 V, 85 °C, low passives
     - 0.858
     - 0.859
     - 19.9
     - 403
     - 301
   * - ss, 1.62 V, -40 °C, low passives
     - 0.461
     - 0.461
     - 19.7
     - 354
     - 224
   * - ff, 1.98 V, 85 °C, high passives
     - 0.809
     - 0.813
     - 19.9
     - 410
     - 302

The reference_headroom row asks for at least 0.3 V; the lowest is 0.345 V at ss_cold.
