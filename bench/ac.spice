flume_rx ac: transimpedance and both cutoffs
.include parts/rig.spice
.include parts/common.spice
.include ../netlist/flume_rx.spice

* analog core with the sequencer idle
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
rfast fast 0 1k
rpartial partial 0 1k
vpdin pd 0 0

* average light, 1 A of ac photocurrent
iph junction inb dc 15u ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 10g
let zt = mag(v(outp)-v(outn))
wrdata ac.dat zt
.endc
.end
