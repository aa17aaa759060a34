flume_rx psrr: differential output per volt of the macro's vdd, referred to the input
.include parts/rig.spice
.include parts/common.spice
.include ../netlist/flume_rx.spice

* analog core with the sequencer idle
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
rfast fast 0 1k
rpartial partial 0 1k
vpdin pd 0 0

* average light
iph junction inb dc 15u ac 0

* the ac goes on the macro's own vdd only; the reference and the next stage keep their quiet rails
.control
set wr_singlescale
set wr_vecnames
alter @vdd[acmag]=1
ac dec 50 10k 400meg
let supply = mag(v(outp)-v(outn))
wrdata psrr_supply.dat supply
destroy all
alter @vdd[acmag]=0
alter @iph[acmag]=1
ac dec 20 1meg 100meg
let zt = mag(v(outp)-v(outn))
wrdata psrr_zt.dat zt
.endc
.end
