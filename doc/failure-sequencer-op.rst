Sequencer state at the operating point
======================================

The first ac bench instantiated the whole macro and set the sequencer's idle state with
.nodeset cards on every flop node. ngspice fell back to gmin stepping, lost the node
sets, and settled with fast high. The low-pass resistors were then bypassed and the ac
bench reported a lower cutoff of 1.4 MHz.

Cause
-----

The flops are bistable with the clock stopped, and ngspice's gmin and source stepping
start from zero, ignoring .nodeset.

Fix
---

The top level is split into flume_rx (the core and the sequencer) and flume_rx_core.
The ac, noise, offset and stab benches instantiate flume_rx_core and pull fast and partial to vss
through 1 kohm, the state of an idle sequencer. The eye, cid, wakeup and pd benches
run the whole macro with the sequencer's kit cells and set its idle state with .ic,
which ngspice holds during the transient's operating point.
