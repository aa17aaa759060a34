Design review
=============

The receiver plan was reviewed twice before and once after the first schematic, each time
by working concrete cases through the plan and the kit's model files. The table keeps
every finding with its failing case, its severity, the fix or the reason for none, and
the test or run that covers it now. Where the part that covers a finding is not built,
the row says so and signoff/pending lists the part.

Figures of the locked corners are in the README's results table, which names the CI run
that made it; every bench there simulates the tia, gm and lpf extracted. Figures of the
crossings come from the runs that doc/corners.rst and doc/wakeup.rst name.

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
     - model bench at every corner: compression_pct 2.0 to 7.6% and the model's eye within
       0.21% of the transistors' (CI of c33c9b9).
   * - 3
     - T0 spreads widely over the corners, so one bypass count leaves residue at the
       corner with the slowest bypassed loop and tracks the pattern at the fastest.
     - serious
     - Two bypass steps, a deep one that leaves one filter segment in and a partial one
       that leaves three, with the counts set from the wake-up runs (doc/wakeup.rst).
     - wakeup, wakeup_average_high and wakeup_average_low rows at every corner, the
       wakeup_mismatch row at ss_cold and ff_hot, make mismatch and make extremes at the
       fastest and slowest bypassed loop. The stab bench prints T0 at every corner.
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
     - offset bench, both figures at every corner. The datasheet is not written yet.
   * - 7
     - The gm pair's drains add about 120 fF to each TIA input, which lowers the input
       pole and the bandwidth at ss_hot.
     - moderate
     - The budget counts the drains. The bandwidth row keeps its margin.
     - bandwidth row at every corner, with the drawn gm drains and TIA inputs extracted.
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
     - Both. The main amplifier's pairs are 0.3 µm long, the TIA's tails and loads have
       four times the area, and the transconductor's tail is 300 µA, which lifts T0 to
       8.4 at its weakest while f_L stays under 22 kHz at its highest
       (doc/failure-offset-crossing.rst).
     - offset and offset_spread rows (three sigma of the signed offset) at every corner;
       the offset bench at the crossings; the stab bench's T0 at every corner.
   * - 10
     - The kit's res_high_po is silent in .noise, so the noise figure leaves out every
       poly resistor.
     - moderate
     - Bench-side 4kT/R sources across each poly resistor in the signal path.
     - noise bench. It prints the figure with and without the added sources, and the
       poly resistors add about 0.04 µA in quadrature at tt.
   * - 11
     - The wake-up bench releases at one pattern phase with the nominal circuit, so a
       3σ part or a release at the end of the pattern's longest run is never tried.
     - serious
     - Wake-up runs nominal, with at least five mismatch samples, and with the end of
       bypass at the highest and the lowest point of the running average.
     - wakeup bench (nominal and both phases against one reference) at every corner and
       wakeup_mismatch bench (each sample against its own reference) at ss_cold and ff_hot
       in CI and at every locked corner by make mismatch, as rows of the project's own
       beside the wakeup row.
   * - 12
     - The sequencer's SPICE comes from a netlister of the project's own, about 850
       lines, where Yosys's write_spice serves.
     - moderate
     - Yosys's write_spice and a short table of each flop's storage node.
     - wakeup bench at tt with the Yosys netlist: the same figures as the CI run of
       6e4dc37 to the bit with the old edge count (note Bypass steps one clock longer
       than documented).
   * - 13
     - Each lpf resistor carries its own capacitance, so the filter's step response is a
       delayed line and the 100-digit shift is far below a lumped pole's.
     - note
     - None for the circuit. The model must carry the line.
     - cid bench: shift of 0.05 to 0.14% at every corner and crossing. The model carries
       the line as a 24-section ladder and its f_L is within 1.2% of the ac bench's at
       the four locked corners (CI of c33c9b9).
   * - 14
     - If T0 is lifted to 8 at its weakest, the highest T0 bypasses so fast that the
       filters store about 15% of the eye amplitude at the worst phase.
     - serious
     - Prefer cutting the forward mismatch. Where T0 rises, a deep then a partial bypass
       step.
     - make extremes, recorded in doc/wakeup.rst; the wake-up rows at every corner.
   * - 15
     - A larger lpf capacitance with a smaller resistance grows each half past its area
       budget.
     - moderate
     - Keep about 9.9 MΩ and 16 pF, drawn as a 3 x 3 MIM array over about 100 resistor
       segments.
     - lpf's own configuration (DRC, LVS, pole row and area) and doc/floorplan.rst. The
       half is 15% over its area budget because the MIM array and the resistor field
       differ in shape. The core stays within its budget.
   * - 16
     - The CI budget is priced at schematic speed, while the extracted lpf and the
       wake-up runs over phase and mismatch multiply the longest job.
     - moderate
     - One shared reference for the nominal and phase runs, one extracted wake-up pair
       timed first, and the near-3σ and crossing cases as recorded make targets.
     - One extracted wake-up pair was timed at about 11 minutes of one core, so CI runs two
       mismatch samples at ss_cold and ff_hot and make mismatch runs five at each locked
       corner. The crossings
       and the extreme cases are make targets (make corners, make extremes).

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - Power-down erases the loop's correction of the forward mismatch as well as the
       average photocurrent, so a 3σ part has about twice the error to remove at
       release, and a wake-up row without mismatch never sees it.
     - The bypass counts are set for both errors together, with a deep and a partial
       step.
     - wakeup_mismatch row (each sample against its own reference) at ss_cold and ff_hot
       in CI, make mismatch at every locked corner; make extremes with a bench-side current at inb standing for a 3σ forward offset of
       either sign.
   * - 2
     - The filters keep the running average of the pattern over the last bypassed time
       constants, which peaks at the end of the longest runs, and the bench released at
       one fixed phase.
     - The release and the clock move so that the bypass ends where the PRBS7 running
       average is highest or lowest, against the same reference run.
     - wakeup_average_high and wakeup_average_low rows at every corner.
   * - 3
     - The receiver's rows were judged on block schematics, so the drawn core's wiring
       could lower the bandwidth unseen.
     - tia, gm and lpf have layout keys in the receiver's configuration, so every bench
       simulates the three extracted together with the top level's estimated wire loads
       between them.
     - transimpedance, bandwidth, eye_height and offset rows at every corner on the
       extracted core.
