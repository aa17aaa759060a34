Receiver with every block extracted, and the routed sequencer
=============================================================

With ma, buf and bias drawn, the receiver's benches first simulated all six blocks
extracted. Every row was met at the four locked corners, but the CI run took 30.4 minutes
on 8 cores against its 25, and the planted faults reference_switch and
gm_tail_mirror_half were no longer caught (CI of 6b81f2b). The stock flow's routed
sequencer, written to SPICE by Yosys in place of the synthesised one, gave the same
wake-up times at tt to the nanosecond, but each wake-up transient took 243 to 283 s of
one core against about 105 s (signoff sim of the wakeup bench at tt).

Cause
-----

Both faults patch the bias schematic, and a bench that simulates the extracted bias
never sees the patch. The extracted main amplifier and bias also lengthen the model
bench and the wake-up transients, which already set the run time. The routed sequencer
carries the flow's clock tree and hold buffers, which switch on every clock edge for the
whole record, and its clock buffers sit ahead of the clock gate.

Fix
---

None yet. The receiver's benches simulate ma, buf and bias from schematics that state
each device as drawn, and the synthesised sequencer stays in the benches. Both items
stand on the pending list. The faults must move into the bias layout, and the wake-up
benches must stop their clock once the sequencer has gated it, before either can change.
