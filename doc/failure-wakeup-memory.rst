Wake-up decks out of memory and out of time
===========================================

The first run of make corners with the drawn core lost the wakeup bench at three corners
to the kernel's out-of-memory killer, and the rerun lost it at six corners to signoff's
30 minute limit on one ngspice run. Each wakeup process had grown to about 4 GB.

Cause
-----

ngspice's reset forgets the save list, so every transient after the first kept every
node of the extracted core, and all four plots stayed in memory. Nine decks ran side by
side on eight cores, and a deck of four 2.5 µs transients with the core extracted takes
about 22 minutes of one core unloaded.

Fix
---

The wakeup and wakeup_mismatch decks give the save list again after every reset and
destroy each plot once it is written, which keeps a process near 0.43 GB. Both benches
may run for 60 minutes (minutes = 60 in signoff/flume_rx.toml).
