Poly resistor noise counted twice
=================================

The noise bench gave 0.1775 µA rms at tt, of which 0.0401 µA came from 4kT/R sources
that the bench added across every poly resistor of the signal path (the TIA loads, the
main amplifier's loads and the filter resistors). The per-device split of the same run
showed a further 0.0409 µA from the kit's own poly resistors in the TIA, the main
amplifier and the filter, so every one of them was counted twice.

Cause
-----

The bench added 4kT/R for resistors that the kit already makes noisy. The kit's
res_high_po model in this installation is noisy, because the lines that give its head and
body isnoisy=no are commented out and both are plain resistor models.

Fix
---

The added sources, their kit replicas and the second .noise run that opened them were
removed, so the kit's own poly resistors carry their noise once. in_rms_poly_ua is now the
split's group of the poly resistors in the TIA, the main amplifier and the filter, and
in_rms_transistors_ua is every other group added in quadrature. The bench fails unless the
groups add to in_rms_ua within 1%.

Both runs are ``signoff sim signoff/flume_rx.toml noise --corner tt -j 1``, with tia, gm
and lpf extracted and bias, ma and buf schematic.

.. list-table:: Input-referred noise at tt (µA rms, 10 kHz to 400 MHz)
   :header-rows: 1

   * - Figure
     - Before (commit 226457f)
     - After (commit 111cf33)
   * - in_rms_ua
     - 0.1775
     - 0.1729
   * - in_rms_transistors_ua
     - 0.1729
     - 0.1680
   * - in_rms_poly_ua
     - 0.0401
     - 0.0409

Before the fix, in_rms_poly_ua was the added sources alone and in_rms_transistors_ua held
everything else, the kit's own poly noise included. The limit of at most 0.3 µA (stretch)
is met in both runs.
