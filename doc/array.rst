Four-channel array
==================

The array (netlist/flume_rx4.spice) places four drawn channels on one shared reference
(netlist/refshare.spice). The reference copies the 20 µA at its ibias pin into one current
per channel, and each channel's own bias block turns its copy into nb, pb and vbcg. Each
copy flows while its channel is in power-down too, so a neighbour's pd does not move the
others.

Benches
-------

Every array bench supplies the die through the package model (bench/parts/package.spice,
1 nH and 0.5 Ω in each of vdd and vss), so vss is a pin of the array and not the bench
ground. bench/parts/rig4.spice gives each channel the single macro's photodiode, coupling
and next stage, drives the array's ibias from the bench reference mirror, and runs one
25 MHz clock into the four sequencers. Each sequencer starts idle from
build/seq/seq_ic_array.spice, which scripts/flat_ic.py writes from the sequencer's idle
table with one copy for each channel's path (make seq).

Channel 2 is the victim. The aggressors (channels 1, 3 and 4) run the eye bench's PRBS7
a quarter, a half and three quarters of a period ahead (bench/parts/light_eye_phase32.spice
and its siblings, written by python3 -m flume_rx.stimulus). Every transient runs the eye
bench's 960 ns with its step capped at 100 ps.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Definition
   * - array_eye
     - eye_height_mv, aggressor_eye_mv, power_mw
     - The victim's eye height as in the eye bench, with three aggressors running. Channel 1's
       eye against its own phase, and the average power from the board's vdd through the
       package, both over the eye bench's window
   * - array_alone
     - eye_height_mv
     - The victim's eye height with the aggressors lit at a constant 15 µA
   * - array_crosstalk
     - eye_running_mv, eye_alone_mv, eye_share_pct, aggressor_eye_mv, power_mw
     - array_eye and array_alone side by side, one ngspice run each, and the victim's eye
       with the aggressors running in % of its eye alone
   * - array_dark
     - dark_pp_mv
     - outp2 - outn2 peak-to-peak over the last two PRBS7 periods (325 to 960 ns), the victim
       dark and the aggressors running
   * - array_pd
     - idd_ua
     - The array's supply current with every pd high, averaged over the last 100 ns of a 1 µs
       transient
   * - array_copies
     - copyK_ua, asleepK_ua, copy2_shift_pct
     - Each channel's copy (the current of its output pfet in the shared reference) at 15 µA
       of light, with every channel running and again with channels 1 and 3 in power-down

bench/array.toml holds these benches and two rows: array_crosstalk (eye_share_pct at least
90%) and array_dark_victim (dark_pp_mv at most 5 mV). It is kept out of signoff/, so CI
does not run it. make array runs array_crosstalk, array_dark, array_pd and array_copies at
the four locked corners into build/array and records the commit.

Results
-------

The victim's eye with three aggressors running matches its eye alone to within 0.03 mV at
tt, ss_cold and ff_hot. Its differential output moves by at most 0.094 mV between the two runs over
the eye window at tt. Channel 1's eye against its own phase is within 0.1 mV of the victim's eye
at ss_cold and ff_hot, which shows that the aggressors ran their shifted patterns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - eye_running_mv
     - 411.13
     - 596.11
     - 269.06
   * - eye_alone_mv
     - 411.13
     - 596.08
     - 269.06
   * - eye_share_pct
     - 100.001
     - 100.004
     - 100.000
   * - aggressor_eye_mv
     -
     - 596.20
     - 269.08
   * - power_mw
     - 29.86
     - 24.20
     - 34.96
   * - dark_pp_mv
     - 0.274
     -
     - 0.230
   * - idd_ua, every pd high
     - 100.42
     -
     -

The tt crosstalk and dark figures come from signoff sim bench/array.toml array_crosstalk
array_dark --corner tt -j 2 on the tree of b1ab7ae, whose crosstalk bench did not yet print
power_mw or aggressor_eye_mv; its power is the array_eye deck's own print in that run. The
ff_hot crosstalk figures come from signoff sim bench/array.toml array_crosstalk --corner ff_hot
-j 1 on the tree of 291eb98, the ss_cold ones from the same command with --corner ss_cold at
5082060, the ff_hot dark figure from signoff sim bench/array.toml array_dark --corner ff_hot -j 1
at 5082060, and idd_ua from signoff sim bench/array.toml array_pd --corner tt -j 1
at 5082060. Each crosstalk run takes about 16 minutes of two cores (one per transient).

In power-down the array draws about 100 µA, nearly all of it the shared reference's pfet
diode and its four copies, which keep flowing by design. The single macro's power-down row
excludes its bench reference, so it does not apply to the array as it stands.

Each channel's copy is 19.690 µA at tt with every channel running (array_copies,
signoff sim bench/array.toml array_copies --corner tt -j 1 at 5082060). With channels 1
and 3 in power-down, channel 2's copy moves by +0.041% to 19.698 µA, and the sleeping
channels' copies are 19.698 µA as well.
