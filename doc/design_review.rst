Design review
=============

The receiver plan was reviewed twice before and once after the first schematic, each time
by working concrete cases through the plan and the kit's model files. The table keeps
every finding with its failing case, its severity, the fix or the reason for none, and
the test or run that covers it now. Where the part that covers a finding is not built,
the row says so and signoff/pending lists the part.

Figures quoted below come from make corners at commit aa19df1 (doc/corners.rst), which
ran every bench on the schematic with estimated wire loads at the four locked corners and
the five crossings. CI's signoff run repeats the locked corners with the same decks and
seeds.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In power-down at ff_hot the main amplifier's loads hold the follower gates high
       while the outputs are pulled to vss, so each follower conducts 0.2 to 0.5 mA into
       its pull-down.
     - serious
     - A pfet in series with each follower's drain opens in power-down. The sequencer's
       clock is gated off while pd is high.
     - pd bench, pd_current row at ff_hot: 2.24 µA against 5 µA. The wake-up bench starts
       from power-down.
   * - 2
     - At ss_cold the higher transimpedance drives the second main-amplifier stage close
       to full scale, and the eye falls 8 to 17% below a linear prediction.
     - serious
     - The second stage has a 1.2 mA tail, and the model is to carry a static limiter
       fitted to a DC sweep of the signal path.
     - Eye height at ss_cold 406 mV. The model and its compression_pct are not built yet.
   * - 3
     - T0 spreads widely over the corners, so one bypass count leaves residue at the
       corner with the slowest bypassed loop and tracks the pattern at the fastest.
     - serious
     - The bypass count is set from the wake-up runs at every corner. A second, partial
       bypass step is kept for the case where one step cannot serve both ends.
     - wakeup row at every corner: 337 ns at tt, 155 ns at ss_cold, 325 ns at ss_hot and
       517 ns at ff_hot. stab bench: T0 of 7.8, 9.8, 8.9 and 3.9 at the same corners.
   * - 4
     - Started from an operating point with pd low, the counter's flops sit at a
       metastable point and fast can hold the reference run's filters bypassed.
     - moderate
     - The reference run sets the sequencer's idle state with .ic on each flop's storage
       node. The measurement gives no value if fast leaves vss in the reference.
     - wakeup bench at every corner; the test with fast high in the reference.
   * - 5
     - A short record reports a wake-up time under 1 µs for a receiver that never
       settles, because the last differing bit is the record's end.
     - moderate
     - Records are 2.5 µs long, and the measurement gives no value if any bit in the
       last 300 ns still differs by over 10% of the eye amplitude.
     - wakeup bench; the tests with a wake-up that never settles and one that settles
       too late.
   * - 6
     - With 15 µA of average photocurrent the finite loop gain leaves several millivolts
       on the output, which the offset row could be read to include.
     - moderate
     - The offset row is the mismatch offset with the photodiode dark. The lit residual is
       printed beside it as offset_lit_mv, to appear in the datasheet as a
       light-dependent baseline shift.
     - offset bench, both figures. The largest lit offset over 30 samples is 12.7 to
       13.7 mV at the locked corners. The datasheet is not written yet.
   * - 7
     - The gm pair's drains add about 120 fF to each TIA input, which lowers the input
       pole and the bandwidth at ss_hot.
     - moderate
     - The budget counts the drains. The bandwidth row keeps its margin.
     - bandwidth row at every corner: 544 MHz at ss_hot, 536 MHz at the worst crossing.
   * - 8
     - With pd low while the supply ramps, the counter starts unknown and ina rises from
       0 to 0.45 V, pulling current through the 10 nF coupling capacitor.
     - moderate
     - pd must be high while the supply ramps.
     - The rule is in the README's pin table. The datasheet is not written yet.
   * - 9
     - T0 is half the plan's at the fast hot corners, so the dark offset meets its 5 mV
       row only because the worst of 30 seeds stays below it. At the crossing ss, 1.62 V,
       -40 °C with low passives (T0 = 4.0) sample 30 gives 5.37 mV.
     - serious
     - Not mended yet. The main amplifier's input-pair mismatch is to be cut, or T0
       raised to at least 8 at its weakest, with f_L kept under 50 kHz at its highest.
     - offset row at every corner (worst 4.06 mV, ff_hot); stab bench's T0 at every
       corner, 3.7 to 18 over the nine. A 3σ row on the signed offset is not built yet,
       and the crossing miss is listed in signoff/pending.
   * - 10
     - The kit's res_high_po is silent in .noise, so the noise figure leaves out every
       poly resistor.
     - moderate
     - Bench-side 4kT/R sources across each poly resistor in the signal path.
     - Not built yet. The noise bench reports 0.176 µA rms at tt without them (0.150
       to 0.193 over the nine corners).
   * - 11
     - The wake-up bench releases at one pattern phase with the nominal circuit, so a
       3σ part or a release at the end of the pattern's longest run is never tried.
     - serious
     - Wake-up runs nominal, with at least five mismatch samples, and with the end of
       bypass at the highest and the lowest point of the running average.
     - Not built yet. The wakeup row covers the nominal circuit at one phase.
   * - 12
     - The sequencer's SPICE comes from a netlister of the project's own, about 850
       lines, where Yosys's write_spice serves.
     - moderate
     - Yosys's write_spice and a short table of each flop's storage node.
     - Not built yet. scripts/seq_spice.py still writes the sequencer's netlist.
   * - 13
     - Each lpf resistor carries its own capacitance, so the filter's step response is a
       delayed line and the 100-digit shift is far below a lumped pole's.
     - note
     - None for the circuit. The model must carry the line.
     - cid bench: shift of 0.05 to 0.14% at every corner and crossing. The model is not
       built yet.
   * - 14
     - If T0 is lifted to 8 at its weakest, the highest T0 bypasses so fast that the
       filters store about 15% of the eye amplitude at the worst phase.
     - serious
     - Prefer cutting the forward mismatch. Where T0 rises, a deep then a partial bypass
       step.
     - Not built yet. The recorded make target at the two extreme cases waits for the
       wake-up runs over phase and mismatch.
   * - 15
     - A larger lpf capacitance with a smaller resistance grows each half past its area
       budget.
     - moderate
     - Keep about 9.9 MΩ and 16 pF, drawn as a 3 x 3 MIM array over about 100 resistor
       segments.
     - Not built yet. The schematic keeps 9.9 MΩ and 16 pF, with the capacitor still as
       one device.
   * - 16
     - The CI budget is priced at schematic speed, while the extracted lpf and the
       wake-up runs over phase and mismatch multiply the longest job.
     - moderate
     - One shared reference for the nominal and phase runs, one extracted wake-up pair
       timed first, and the near-3σ and crossing cases as recorded make targets.
     - Not built yet. The crossings already run outside CI as make corners.
