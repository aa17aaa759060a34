Wake-up
=======

While pd is high the sequencer holds fast and partial high, so both filter capacitors
discharge to vss through the bypass switches and every wake-up starts from the same
state. After pd falls and two clock edges of synchronisation, the sequencer counts the
25 MHz clock and then gates it off.

.. list-table::
   :header-rows: 1

   * - Step
     - Filter resistance left in
     - Ends on clock edge after pd falls
     - Sequencer parameter
   * - deep (fast and partial high)
     - one segment, about 100 kΩ
     - 10 (360 to 400 ns)
     - DEEP_CYCLES = 8
   * - partial (partial high)
     - three segments, about 300 kΩ
     - 18 (680 to 720 ns)
     - PARTIAL_CYCLES = 16
   * - normal
     - 100 segments, about 10 MΩ
     -
     -

At release the loop must remove the uncorrected average photocurrent and the correction
of the forward mismatch, which power-down erased too. With the resistors bypassed the
loop settles with R_b C / (1 + T0). T0 spans 8.4 to 35 over the corners and
crossings (make corners at commit 6e4dc37), so one tap cannot serve both ends: a tap short enough to settle the weakest
loop lets the strongest one track the pattern, and the capacitors then keep the running
average of the last bypassed time constants, which decays only with the normal loop.
The deep step settles the bulk of the error quickly. The partial step triples the time
constant before release, which keeps the stored pattern deviation at the strongest loop
to an estimated 6% of the eye amplitude at the worst phase.

Runs
----

The wakeup bench compares three releases with one reference run in which pd stays low
and the sequencer idles (set by .ic): pd released at 200 ns, and pd and the clock moved
together so that the partial step ends at the end of bit 126 or bit 23 of the PRBS7
period, where a running average of the pattern (50 bits) is highest and lowest. The
phase runs recorded before the sequencer's netlist came from Yosys ended the partial
step one clock (16 bits) after those points, because the edge count that placed them
was one short (note Bypass steps one clock longer than documented). The wakeup_mismatch
bench runs one release against a reference with the same mismatch sample. Both run with
the tia, gm and lpf extracted.

One extracted pair of 2.5 µs transients takes about 11 minutes of one core at tt, and the
wakeup deck's four transients about 22 minutes. CI therefore runs two mismatch samples at
ss_cold and ff_hot, the locked corners of the highest and the lowest loop gain, and make
mismatch runs five samples at each locked corner.

.. list-table:: make mismatch at commit 81e40bb, five samples a corner, wake-up time in ns
   :header-rows: 1

   * - Corner
     - Least
     - Greatest
   * - tt
     - 240
     - 325
   * - ss_cold
     - 222
     - 455
   * - ss_hot
     - 222
     - 317
   * - ff_hot
     - 325
     - 350

The two extreme cases run by make extremes. The fastest bypassed loop is ff at 1.62 V
and -40 °C with high passives (the kit moves res and cap together, so res high with cap
low, the architecture's harder case, is not a corner signoff can set). The slowest is ff
at 1.62 V and 85 °C with low passives, with a bench-side current of ±9 µA into inb for a
3σ forward offset. That current is 15 µA times three sigma of the signed dark offset over
the mean lit offset at that corner (1.35 mV and 7.2 mV over 30 samples, signoff sim of
the offset bench at commit 9ed36e1).

.. list-table:: make extremes at commit c33c9b9 (only the datasheet's text uncommitted), wake-up time in ns
   :header-rows: 1

   * - Case
     - Released at 200 ns
     - Average highest
     - Average lowest
   * - fastest bypassed loop
     - 242
     - 390
     - 217
   * - slowest, +9 µA at inb
     - 370
     - 365
     - 522
   * - slowest, -9 µA at inb
     - 215
     - 212
     - 217

The worst case is the slowest bypassed loop with the forward offset's sign that adds to
the average photocurrent, released where the pattern's running average is lowest, at
522 ns against the specification's 1 µs. This run places the end of the partial step
where intended (clock edge 18) and uses the TIA with its tails and loads at four times
the first area. The earlier run at commit 9ed36e1, with the first TIA and the partial
step ending one clock late, gave 462 ns in the same case. The wake-up figures at the
locked corners with the present netlist are in the README's results table, and those at
the crossings in Figures at the corners and crossings.
