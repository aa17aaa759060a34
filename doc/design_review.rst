Design review
=============

Each row is a fault of the receiver's design shown by a worked case, with the case, its
severity, the fix or the reason for none, and the test or run that covers it. Rows 1 to 16
concern the receiver as it was first built, rows 17 to 26 the signed-off receiver, and
rows 27 to 31 the plan for the four-channel array and the macro's top level. Rows 27, 28
and 30 wait for those, which are not built yet.

Figures of the locked corners are in the README's results table and in the datasheet's
Electrical characteristics, which name the sign-off run that made them. Figures of the
crossings are in Figures at the corners and crossings, and the recorded wake-up runs are
in the Wake-up note.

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
     - pd_current row at ff_hot (pd bench). The wake-up benches start from power-down.
   * - 2
     - At ss_cold the higher transimpedance drives the second main-amplifier stage close
       to full scale, and the eye falls 8 to 17% below a linear prediction.
     - serious
     - The second stage has a 1.2 mA tail, and the model carries a static limiter fitted
       to a DC sweep of the signal path.
     - model_agreement row at every corner. The model bench prints compression_pct.
   * - 3
     - T0 spreads widely over the corners, so one bypass count leaves residue at the
       corner with the slowest bypassed loop and tracks the pattern at the fastest.
     - serious
     - Two bypass steps, a deep one that leaves one filter segment in and a partial one
       that leaves three, with the counts set from the wake-up runs (Wake-up, section
       Runs).
     - wakeup, wakeup_average_high and wakeup_average_low rows at every corner,
       wakeup_mismatch row at ss_cold and ff_hot, make mismatch, and make extremes at
       the fastest and slowest bypassed loop. The stab bench prints T0 at every corner.
   * - 4
     - Started from an operating point with pd low, the counter's flops sit at a
       metastable point and fast can hold the reference run's filters bypassed.
     - moderate
     - The reference run sets the sequencer's idle state with .ic on each flop's storage
       node. The measurement gives no value if fast leaves vss in the reference.
     - wakeup bench at every corner, and the measurement test with fast high in the
       reference.
   * - 5
     - A short record reports a wake-up time under 1 µs for a receiver that never
       settles, because the last differing bit is the record's end.
     - moderate
     - Records run well past the release, and the measurement gives no value if any
       bit in the last 300 ns still differs by over 10% of the eye amplitude.
     - wakeup bench, and the measurement tests with a wake-up that never settles and one
       that settles too late.
   * - 6
     - With 15 µA of average photocurrent the finite loop gain leaves several millivolts
       on the output, which the offset row could be read to include.
     - moderate
     - The offset row is the mismatch offset with the photodiode dark, as the
       specification states it. The lit residual is printed beside it as offset_lit_mv.
     - offset and offset_lit rows at every corner. The datasheet gives the lit offset as a
       share of the eye amplitude.
   * - 7
     - The gm pair's drains add about 120 fF to each TIA input, which lowers the input
       pole and the bandwidth at ss_hot.
     - moderate
     - The budget counts the drains. The bandwidth row keeps its margin.
     - bandwidth row at every corner, with the drawn gm and TIA extracted.
   * - 8
     - With pd low while the supply ramps, the counter starts unknown and ina rises from
       0 to 0.45 V, pulling current through the 10 nF coupling capacitor.
     - moderate
     - pd must be high while the supply ramps.
     - The rule is in the datasheet's pin table and its section Supply ramp.
   * - 9
     - T0 is half the intended value at the fast hot corners, so the dark offset meets
       its 5 mV row only because the worst of 30 seeds stays below it. At the crossing
       ss, 1.62 V, -40 °C with low passives (T0 = 4.0) sample 30 gives 5.37 mV (make
       corners at commit aa19df1).
     - serious
     - The main amplifier's pairs are 0.3 µm long, the TIA's tails and loads have four
       times the area, and the transconductor's tail is 300 µA, which lifts T0 to 8.4
       at its weakest while f_L stays under 22 kHz at its highest (make corners at
       commit 6e4dc37, described in Dark offset at the cold slow crossing with low
       passives).
     - offset and offset_spread rows (three sigma of the signed offset) at every corner,
       the offset bench at the crossings, and the stab bench's T0 at every corner.
   * - 10
     - The kit's res_high_po is silent in .noise, so the noise figure leaves out every
       poly resistor.
     - moderate
     - None in this installation, where the kit's res_high_po model is noisy. The
       bench-side 4kT/R sources that were first added counted every poly resistor twice
       and are removed (note Poly resistor noise counted twice).
     - noise row. The noise bench prints its split into groups, the poly resistors one of
       them, and fails unless the groups add to the total within 1%.
   * - 11
     - The wake-up bench releases at one pattern phase with the nominal circuit, so a
       3σ part or a release at the end of the pattern's longest run is never tried.
     - serious
     - Wake-up runs nominal, with at least five mismatch samples, and with the end of
       bypass at the highest and the lowest point of the running average.
     - wakeup and phase rows at every corner, wakeup_mismatch row (each sample against
       its own reference) at ss_cold and ff_hot, and make mismatch at every locked
       corner.
   * - 12
     - The sequencer's SPICE came from a netlister of the project's own, about 850
       lines, where Yosys's write_spice serves.
     - moderate
     - Yosys's write_spice and a short table of each flop's storage node.
     - wakeup bench. At tt it gives the figures of the CI run of 6e4dc37 to the bit
       with the old edge count (Bypass steps one clock longer than documented).
   * - 13
     - Each lpf resistor carries its own capacitance, so the filter's step response is a
       delayed line and the 100-digit shift is far below a lumped pole's.
     - note
     - None for the circuit. The model carries the line.
     - baseline_shift row at every corner. The model carries the line as a 24-section
       ladder, and its f_L is within 1.2% of the ac bench's at the four locked corners
       (CI of c33c9b9).
   * - 14
     - If T0 is lifted to 8 at its weakest, the highest T0 bypasses so fast that the
       filters store about 15% of the eye amplitude at the worst phase.
     - serious
     - A deep then a partial bypass step.
     - make extremes, recorded in the Wake-up note, and the wake-up rows at every corner.
   * - 15
     - A larger lpf capacitance with a smaller resistance grows each half past its area
       budget.
     - moderate
     - Keep about 9.9 MΩ and 16 pF, drawn as a 3 x 3 MIM array over about 100 resistor
       segments.
     - lpf's own configuration (DRC, LVS, pole row and area) and Floorplan and matching.
       The half is 15% over its area budget because the MIM array and the resistor field
       differ in shape. The core stays within its budget.
   * - 16
     - The CI budget is priced at schematic speed, while the extracted lpf and the
       wake-up runs over phase and mismatch multiply the longest job.
     - moderate
     - One shared reference for the nominal and phase runs, and the near-3σ and crossing
       cases as recorded make targets.
     - CI's own time. One extracted wake-up pair takes about 4 minutes of one core, so
       CI runs two mismatch samples at ss_cold and ff_hot, and make mismatch, make
       extremes and make corners run the rest.
   * - 17
     - The reference switch is an nfet with its gate at vdd in series with the reference
       diode. At ss_cold its gate drive passes 15.7 of 20 µA and the ideal bench source
       drives ibias to 5.63 V. From a pfet mirror on a 1.62 V rail the diode gets 6.6 µA
       and the transimpedance falls by 8 dB.
     - serious
     - The reference stays on its diode in both states, and power-down acts on the
       distributed lines. The bench reference is a pfet mirror on its own rail.
     - reference_headroom row (op bench), vdd - v(ibias) of at least 0.3 V in both
       states at every corner, and the planted fault tests/faults/reference_switch.patch,
       which puts the switch back and is caught by that row.

       CI of 6457bed: 0.325 V at ss_cold, the lowest of the four corners.
   * - 18
     - The TIA tails are l=2 copies of an l=1 reference, so each carries about 402 µA
       instead of 300 µA at tt, and the gm tail carries 194 µA at ss_cold with 0.145 V
       across it.
     - serious
     - Every mirror copies a reference of its own length.
     - op bench, which prints each block's current (i_*_ua) at every corner. The
       datasheet quotes them in its Block currents.
   * - 19
     - At ss_hot ma's first tail has Vds 0.197 V against Vdsat 0.216 V, and the buffer
       sinks reach 0.188 V on the eye's low excursions.
     - serious
     - The main amplifier's tails are three times wider at the same current, the buffer
       sinks are short wide copies of a line of their own (nbs, l=0.5), and narrower
       followers keep outp and outn inside the gm pair's range (note Tails and sinks at
       the edge of saturation).
     - saturation_margin row (op bench), smallest vds - vdsat of at least 50 mV at 0, 15
       and 30 µA at every corner.

       CI of 6457bed, every block extracted: 53.2 mV at ss_hot.
   * - 20
     - ina in power-down differs from its active level by +20, +163, +56 and -37 mV at
       tt, ss_cold, ss_hot and ff_hot. After release the 10 nF recharges through 10 kΩ,
       about 16 µA at ss_cold over about 100 µs, which the short wake-up records cannot
       see.
     - serious
     - The hold comes from the same replica path in both states.
     - hold_error row (op bench, beside the power-down current), at most 10 mV, and the
       long release of make release.

       CI of 6457bed: 9.7 mV at ss_cold and 9.5 mV at ff_hot. Before the bias was drawn
       the crossings were within 9.0 mV (make corners at commit 6947005).
   * - 21
     - Both 16 pF filter capacitors go to 0 V in power-down, and the common mode returns
       through 100 kΩ, 300 kΩ and 10 MΩ, so the gm gates sit 0.4 to 0.6 V off their
       operating point for hundreds of µs.
     - moderate
     - The filter stays discharged, and one long run shows the common-mode recovery
       harmless.
     - make release, one release to 500 µs at ss_cold, recorded in the Wake-up note.

       make release at commit 6947005: outp - outn stays within 1.2% of the eye
       amplitude of its value at 500 µs, and the filter's common mode is within 10 mV of
       its final level from 385 µs, so the filter has no precharge.
   * - 22
     - With 15 µA of light at ss_cold, outp - outn moves 0.77 V per volt of vdd between
       100 kHz and 1 MHz, because vbcg follows vdd and ina's 10 kΩ bench path turns that
       into a differential current. 10 mV of ripple is about 0.38 µA input-referred.
     - serious
     - vbcg is the gate of the ina replica, which carries the reference from the ibias pin
       on the hold resistor to vss. A degenerated current, gated from vdd, lowers it with
       vdd as m1's vgs falls (note Supply rejection through m1's gate).
     - supply_rejection row (psrr bench), at most 10 µA/V input-referred from 10 kHz to
       400 MHz at every corner.

       CI of 6457bed, every block extracted: 8.7 µA/V at ff_hot.
   * - 23
     - ``make`` stops on a fresh clone with "no file build/layout/tia.gds", because eye
       did not depend on the layouts and CI never ran ``make``.
     - moderate
     - eye depends on layout, and CI runs ``make`` before ``make check``.
     - CI, which runs ``make`` on a clean clone.
   * - 24
     - About 1,165 of 1,290 lines of scripts only made reports, parsing run logs with
       regular expressions and recomputing worst, mean and 3σ, although signoff leaves a
       table of every row's values in each run.
     - moderate
     - One table writer reads signoff's spec/values.csv and spec/table.md, and one plot
       script draws every figure of the documents.
     - The table writer's tests (a known table in and known lines out, unequal corners
       in both orders, and a missing file, column or number that must fail).
   * - 25
     - Documents spoke of reviews with no record, figures named no run, documents were
       cited by file name, and about a third of the comments were bare labels.
     - moderate
     - Present tense, each figure with its run, citations by title and section, and
       labels for most comments.
     - No test. Style is not checked in CI.
   * - 26
     - A fresh reader takes the residual offset to include the average light.
       offset_lit_mv exceeds 5 mV in 115 of 120 samples (tt mean 6.5 mV, worst 9.6 mV).
       The lit residual is proportional to the signal, about 3 to 4% of the eye
       amplitude at every light level, so it moves the decision threshold in proportion,
       while the dark offset limits the smallest signal.
     - note
     - The dark row stands as in row 6. The lit residual has a stretch row of its own.
     - offset_lit row (offset bench), at most 5 mV over the mismatch samples, and the
       datasheet's lit offset as a share of the eye amplitude.

       CI of 6457bed: 10.0 mV at ss_hot, missed at every corner, about 2% of the eye
       amplitude. The stretch row is on the pending list.
   * - 27
     - A shared nb line starves the running channels when one wakes. Each channel puts
       about 9 pF of nfet gate on nb, and waking pulls about 4 pC back, 27 µA for 150 ns
       against a 20 µA reference.
     - serious
     - The shared bias sends a current per channel, and each channel has its own diodes
       and replica. A sleeping channel's copy keeps flowing into that channel, because its
       replica and hold run from it in power-down, so the shared reference sees the same
       load in either state and no dummy load is needed.
     - array_copies in the Four-channel array note: at tt channel 2's copy moves by
       +0.041% (19.690 to 19.698 µA) with channels 1 and 3 in power-down, from signoff sim
       bench/array.toml array_copies --corner tt at 5082060. The waking-neighbour case is
       not built yet.
   * - 28
     - A sleeping channel's light moves a shared vbcg. ±4.6 µA into the hold of about
       22 kΩ gives ±100 mV, which each running neighbour's 10 kΩ turns into ±10 µA, a
       third of its swing.
     - serious
     - A hold and replica per channel, fed by its own copy.
     - array_dark in the Four-channel array note: the dark victim moves by 0.27 mV
       peak-to-peak at tt and 0.23 mV at ff_hot with three aggressors running, against 5 mV.
       A sleeping neighbour's light is not run yet.
   * - 29
     - Nominal, two phases and five mismatch samples with their references are 56
       extracted transients, about 308 core-minutes, before any array case.
     - serious
     - One transient per ngspice run, records cut to the release plus 1.3 µs, and the
       mismatch wake-ups and long cases in recorded make targets.
     - CI's own time, with the wake-up benches running one transient per ngspice run.

       CI of 6457bed took 38.1 minutes on 8 cores against the 25 minutes allowed, with
       every block and the sequencer extracted. With KLU for every run, the limiter sweep
       fine only at its centre and the wake-up transients capped at 400 ps (the note CI
       over its time with every block extracted), CI of b6fb71f took 23.3 minutes from a
       clean clone with an empty HOME: the receiver's configuration took 876 s for its
       rows and 241 s for its faults, the wake-up bench about 450 s a corner under CI's
       load.
   * - 30
     - The stock flow synthesises the sequencer itself, buffers every port and adds
       clock-tree cells, so LVS of the top level against the netlist from Yosys would
       fail and the benches would simulate different logic.
     - serious
     - The flow's final netlist is the sequencer's schematic for LVS and for every bench,
       with the .ic table extended to its cells.
     - make seq writes build/seq/seq.spice from the flow's 6_final.v and build/seq/seq.gds
       from its 6_final.gds. The sequencer is a cell of the receiver's configuration with
       that GDS as its layout, so the eye, cid, wakeup and pd benches simulate it extracted,
       and the macro's LVS in signoff/macro.toml compares the drawn top level with that
       netlist.
   * - 31
     - With the reference always on its diode, a hold copied from vdd costs 20 to 40 µA
       in power-down against the 5 µA row, and the buffers cannot hold the filter's
       common mode because they are off.
     - moderate
     - In power-down the reference from the ibias pin feeds the hold. The filter stays
       discharged, and the long release shows its common-mode recovery harmless.
     - hold_error and pd_current in one bench (op), and make release.

       CI of 6457bed: 2.61 µA at ff_hot with the clock running, and a hold error of 9.5 mV there.
