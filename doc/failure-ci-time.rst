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
  sweeps, each point started from gmin stepping (option noopiter), where a plain Newton
  run from scratch fails on this circuit anyway. The fit weighs each point by the current
  between its neighbours' midpoints. Refitted from the 801 points of the even sweep at
  ss_cold, thinned to the 153, the full scales move by 4 ppm (0.547662 V to 0.547660 V
  high, 0.559983 V to 0.559982 V low). The model bench at ss_cold then took 99 s of
  simulation against 512 s, with the same model eye (590.56 mV).
- Every configuration sets ``[spice] options = "klu"``, which signoff writes into the
  header that every deck, the project's own commands' decks included, reads. ngspice runs
  no noise analysis with KLU ("Noise simulation is not (yet) supported with 'option
  KLU'"), which the first CI run with KLU showed: the two noise decks set option sparse
  before their analyses, and give the same 0.1685 µA at tt as before.
- The model bench's transistor eye runs at the eye bench's 100 ps step, not 50 ps: at
  ss_cold the eye moves from 611.07 to 611.13 mV, in 66 s of one core against 105 s.
- The wake-up transients' step cap went from 200 to 400 ps, within 0.08 ns of the wake
  times at tt and ff_hot (Wake-up, section Runs).

Attempts
--------

1. CI of 36f58fe (KLU and the split sweep): failed at the noise decks, 26 minutes with
   the model bench's rows unrun.
2. CI of 9523c5e (all of the above): passed in 23.4 minutes on 8 cores, signoff run
   signoff/flume_rx.toml with spec 913 s and faults 169 s.
3. CI of b6fb71f (the same, with the tests beside the configurations and the eye beside
   the macro's views): passed in 23.3 minutes, spec 876 s and faults 241 s.

The first runs were on commit 482b99b's tree at ss_cold and tt, from the decks that
``signoff sim signoff/flume_rx.toml model --corner ss_cold -j 1`` and
``signoff run signoff/flume_rx.toml`` prepared, run again by hand with ngspice -b.
