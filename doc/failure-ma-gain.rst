Main amplifier gain too high
============================

With 48 um input pairs in both main-amplifier stages, the ac bench at tt gave a
transimpedance of 86.6 dBohm (21 kohm), more than twice the budget. At 30 uA the eye
would have been about 640 mV differential at tt and would have driven the second stage
and the followers out of their linear range at ss_cold.

Cause
-----

The pairs were sized for g_m at the full tail current in strong inversion, and the
short-channel devices reached a higher g_m than estimated.

Fix
---

The first-stage pair is 16 um and the second-stage pair 12 um. The ac bench then gives
80.2 dBohm at tt and 74.9 to 83.0 dBohm over the four locked corners (make corners at
commit aa19df1).

The pairs were later lengthened for matching (32/0.3 in the first stage, 24/0.3 in the
second), which raised the transimpedance by about 3.5 dB at every corner. The figures
now in force are in the README's results table.
