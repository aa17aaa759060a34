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
loop settles with R_b C / (1 + T0). T0 spans 8.2 to 28 over the corners and
crossings (make corners at commit 6947005), so one tap cannot serve both ends: a tap short enough to settle the weakest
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
all six blocks extracted and the stock flow's routed sequencer. The bench clock stops one
period after the edge on which partial falls, when the sequencer has gated it off, so that
the clock tree does not switch for the rest of the record.

Each transient is its own ngspice run, and each record ends 1.3 µs after its own release
(the 1 µs limit and the 300 ns settled window), the reference at the latest release's
end. The transient's step is capped at 400 ps. At tt and ff_hot that gives wake times
within 0.08 ns of a 200 ps cap: 369.73, 364.73 and 529.65 ns at tt and 432.11, 364.61
and 584.60 ns at ff_hot (nominal, highest and lowest average), against 369.725, 364.725
and 529.658 ns at tt and 432.184, 364.684 and 584.666 ns at ff_hot in the CI run of
36f58fe (200 ps), from signoff sim
signoff/flume_rx.toml wakeup --corner tt,ff_hot -j 2 on the same tree with the 400 ps
cap. Both ran with KLU. The reference transient at tt takes 126 s of one core against
168 s (7314 time points against 10739). A 200 ps cap had given wake times within 0.04 ns of a
100 ps cap at tt (on the tree of f81ba0c), and a 100 ps cap within 0.04 ns of a 50 ps
cap (against the CI run of ee01eee). make extremes and make mismatch at commit 72bf6a2 ran with the 50 ps cap. CI runs two mismatch samples at ss_cold and
ff_hot, the locked corners of the highest and the lowest loop gain, and make mismatch
runs five samples at each locked corner.

.. list-table:: make mismatch at commit 72bf6a2, five samples a corner, wake-up time in ns
   :header-rows: 1

   * - Corner
     - Least
     - Greatest
   * - tt
     - 332
     - 377
   * - ss_cold
     - 302
     - 337
   * - ss_hot
     - 287
     - 345
   * - ff_hot
     - 345
     - 582

Long release
------------

In power-down ina is held at the replica's level, within 10 mV of its active level at
every corner (hold_error row), and both filter capacitors sit at vss. After release their
common mode returns through the bypass taps and finally through about 10 MΩ and 16 pF, so
the gm pair's gates sit below their operating point for hundreds of µs. make release runs
one release at ss_cold, the corner of the largest hold error before the bias was repaired,
with 15 µA of average light, from pd falling at 200 ns to 500 µs at a 10 ns step. The eye
amplitude comes from the ac bench's 10 MHz transimpedance at the same corner.

.. list-table:: make release at commit 6947005, ss_cold
   :header-rows: 1

   * - Figure
     - Value
   * - Largest deviation of outp - outn from its value at 500 µs, after the partial step
     - 7.84 mV, 1.19% of the 658 mV eye amplitude, at 0.89 µs
   * - Filter common mode at 500 µs
     - 0.263 V
   * - Filter common mode within 10 mV of that level from
     - 385 µs after release
   * - Drift of the common mode over the last 50 µs
     - 3.7 mV
   * - Run time of the transient
     - 420 s of one core

The differential output stays within 1.2% of the eye amplitude of its settled value while
the common mode returns, against the 10% that would call for a common-mode precharge, so
the filter has none. The largest deviation comes at the end of the partial step itself;
every later one, while the common mode returns, is smaller.

The two extreme cases run by make extremes. The fastest bypassed loop is ff at 1.62 V
and -40 °C with high passives (the kit moves res and cap together, so res high with cap
low, the architecture's harder case, is not a corner signoff can set). The slowest is ff
at 1.62 V and 85 °C with low passives, with a bench-side current of ±9 µA into inb for a
3σ forward offset. That current is 15 µA times three sigma of the signed dark offset over
the mean lit offset at that corner: 3.46 mV and 6.85 mV over 30 samples in make corners at
commit 6947005, which gives 7.6 µA, so ±9 µA still covers it.

.. list-table:: make extremes at commit 72bf6a2, wake-up time in ns
   :header-rows: 1

   * - Case
     - Released at 200 ns
     - Average highest
     - Average lowest
   * - fastest bypassed loop
     - 325
     - 317
     - 445
   * - slowest, +9 µA at inb
     - 577
     - 472
     - 820
   * - slowest, -9 µA at inb
     - 275
     - 272
     - 267

The worst case is the slowest bypassed loop with the forward offset's sign that adds to
the average photocurrent, released where the pattern's running average is lowest, at
820 ns against the specification's 1 µs. The same case gave 522 ns at commit c33c9b9,
before the bias was repaired; the repaired bias moves every block's current (the op
bench's block currents), and with them T0 and the forward offset that the loop must
remove at release. The wake-up figures at the locked corners
with the present netlist are in the README's results table, and those at the crossings
in Figures at the corners and crossings.
