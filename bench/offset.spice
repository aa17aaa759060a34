flume_rx offset: output offset dark and lit, at the operating point
.include parts/rig.spice
.include parts/common.spice
.include ../netlist/flume_rx.spice

* analog core with the sequencer idle
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
rfast fast 0 1k
rpartial partial 0 1k
vpdin pd 0 0
iph junction inb dc 0

.control
op
let offset_signed_mv = 1000*(v(outp)-v(outn))
let offset_mv = abs(offset_signed_mv)
print offset_mv offset_signed_mv
alter iph dc=15u
op
let offset_lit_mv = 1000*abs(v(outp)-v(outn))
print offset_lit_mv
.endc
.end
