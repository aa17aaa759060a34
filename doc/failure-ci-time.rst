CI over its time with every block extracted
===========================================

With every block and the sequencer extracted in every bench, CI of 6457bed took 38.1
minutes on 8 cores against the 25 allowed, and signoff run signoff/flume_rx.toml alone
took 34 minutes of it. Its longest runs were the model bench at ss_cold (1188 s, of which
the limiter sweep took 1176 s), the wake-up bench at each corner (about 860 s) and the
cid bench (290 to 500 s).

Cause
-----

Two causes, one in the bench and one in the simulator's settings.

- The limiter sweep stepped the photocurrent by 2.5 µA over 2 mA, 800 points. The kit's
  models need ngspice's HSPICE compatibility (ngbehavior=hsa, set by signoff for every
  run), and in that mode a dc sweep solves each point from scratch instead of from the
  point before: the forward deck at ss_cold logged 743 gmin-stepping runs. A 100-point
  part of the same sweep took 80 s of one core with that setting and 13 s without it,
  about 0.7 s a point with every block extracted.
- Every run used ngspice's default linear solver, Sparse 1.3. The eye bench at tt took
  625 s of one core with it and 313 s with KLU, run side by side on the same deck, with
  the same eye height (415.72057 mV, the two differing by 2e-10 mV) and the same power.

Fix
---

- The limiter sweep steps 2.5 µA within 100 µA of the 15 µA level, where the slope and
  the compression at 0 and 30 µA are read, and 25 µA beyond: 153 points in three dc
  sweeps. The fit weighs each point by the current between its neighbours' midpoints.
  Refitted from the 801 points of the even sweep at ss_cold, thinned to the 153, the full
  scales move by 4 ppm (0.547662 V to 0.547660 V high, 0.559983 V to 0.559982 V low).
- Every configuration sets ``[spice] options = "klu"``, which signoff writes into the
  header that every deck, the project's own commands' decks included, reads.

All runs were on commit 482b99b's tree at ss_cold and tt, from the decks that
``signoff sim signoff/flume_rx.toml model --corner ss_cold -j 1`` and
``signoff run signoff/flume_rx.toml`` prepared, run again by hand with ngspice -b.
