Power-down hold away from ina's active level
============================================

In power-down ina is held so that the 10 nF coupling capacitor keeps its charge. The first
hold came from a replica of m1 fed by a pfet copy on vdd, which power-down turns off, so
the held level was the replica at the reference alone and differed from ina's active level
by +20, +163, +56 and -37 mV at tt, ss_cold, ss_hot and ff_hot (CI of 6bbfd0c). After
release the capacitor recharges through the 10 kΩ bias path, about 16 µA at ss_cold for
about 100 µs, a step that the 2.5 µs wake-up records cannot see.

Cause
-----

The hold and the active level came from different currents and different paths. Feeding
the replica from vdd in power-down as well would cost 20 to 40 µA against the power-down
row.

Fix and attempts
----------------

The replica carries the reference from the ibias pin in both states, with its source on
the hold resistor, so vhold is the reference times that resistor in either state. In
power-down ina is switched to vhold; active, m1's gate is the replica's gate, so ina is
vhold plus the replica's vgs less m1's. The hold error is therefore m1's vgs less the
replica's, at 15 µA of light.

A replica at m1's own density, with its drain near its gate, would sit at a vds of about
0.78 V against m1's 0.94 V at tt and 1.22 V at ff_hot (op analysis of the psrr bench's
deck at commit 860477f); m1's drain-induced barrier lowering, 0.04 to 0.1 V of vgs per
volt of vdd in the supply runs, would make m1's vgs the smaller by an estimated 5 to
50 mV, the most at ff and high vdd. The runs:

1. Replica at a lower density (w=3.45, 5.8 µA/µm at 20 µA against m1's 7.6 µA/µm), with a
   current xmshift, gated by pc, that takes part of the reference past the replica at
   high vdd and fast corners, so the replica's vgs falls as m1's does. The error was
   -8.6, +8.0, +4.9 and -6.3 mV at tt, ss_cold, ss_hot and ff_hot (signoff sim
   signoff/flume_rx.toml op psrr at commit 860477f) and -10.3 mV at ff, 1.62 V, 85 °C
   with low passives (the same with bench/crossings.toml), but at ff_hot rgate fell
   0.22 V per volt of vdd against m1's vgs 0.11, and the supply rejection missed (note
   Supply rejection through m1's gate).
2. The same with about 5 kΩ of degeneration under xmshift, which cuts rgate's slope at
   ff_hot from 0.22 to 0.15 V per volt, and the replica at w=3.5 to centre the error.
   Degeneration from 0 to about 7 kΩ, xmshift 1 and 2 µm wide, and replica widths from
   3.45 to 3.55 µm were run at the locked corners and crossings on the op and psrr
   benches' decks with the bias substituted; this set has the largest margin to both
   rows.

The filter stays discharged in power-down, and make release follows one release at
ss_cold, the corner of the largest error before the fix, to 500 µs (Wake-up note).

.. list-table:: Hold error, ina in power-down less ina active at 15 µA of light (make corners at commit 6947005)
   :header-rows: 1

   * - Corner
     - Hold error (mV)
     - Power-down current of the core (µA)
   * - tt
     - -7.7
     - 0.005
   * - ss_cold
     - +8.8
     - 0.0001
   * - ss_hot
     - +5.6
     - 0.012
   * - ff_hot
     - -8.6
     - 1.95
   * - ff, 1.62 V, 85 °C, low passives
     - -8.9
     - 0.90
   * - ff, 1.62 V, -40 °C, high passives
     - +5.0
     - 0.0005
   * - ss, 1.98 V, 85 °C, low passives
     - -6.6
     - 0.019
   * - ss, 1.62 V, -40 °C, low passives
     - -0.8
     - 0.0001
   * - ff, 1.98 V, 85 °C, high passives
     - -7.1
     - 1.95

The power-down current here is the op bench's vdd current of the core with pd high at DC;
the pd_current row (pd bench, with the sequencer) reads 2.27 µA at ff_hot in the same run.
