gm pair input range below the output level
==========================================

The first sizing put outp and outn near 0.85 V at tt and 0.50 V at ss_cold, with the
main amplifier's outputs at 1.64 V. An operating-point run of a pfet_01v8 (W = 240 um,
L = 0.5 um, bulk on source) gave a source-gate voltage of 1.08 V at 250 uA at tt and
1.20 V at ss_cold. With 0.15 V across the tail, the pair's gates can then rise only to
0.57 V at tt and 0.27 V at ss_cold, so the filtered outputs would have put the pair's
tail out of saturation at every corner.

Cause
-----

The pfet_01v8 threshold is near 1.0 V, higher than the level budget assumed.

Fix
---

The second main-amplifier stage has 600 ohm loads, so its outputs sit near 1.43 V at tt
and the followers put outp and outn at 0.55 V at tt and 0.37 V at ss_cold (operating
point of the ac bench's circuit, signoff sim at commit aa19df1). The gm tail was cut to
200 uA and the pair's well is tied to its tail, which lowers the source-gate voltage to
about 1.0 V at tt. The gm pair still works with its gates at 0 V, as needed after a cold
start. The ac and stab benches show the loop working at the four locked corners and the
five crossings, with a loop gain of 3.7 to 18 (make corners at commit aa19df1).

The tail was later raised to 300 µA for loop gain, with the pair widened in proportion
(576/0.5 a side), so the current density and the source-gate voltage stay as above.
