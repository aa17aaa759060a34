flume_rx noise: input-referred noise current to 400 MHz
.include parts/rig.spice
.include parts/common.spice
.include ../netlist/flume_rx.spice

* analog core with the sequencer idle
xdut vdd 0 ina inb outp outn ibias pd fast flume_rx_core
rfast fast 0 1k
vpdin pd 0 0
iph junction inb dc 15u ac 1

.control
ac lin 1 10meg 10meg
let zt_10meg = mag(v(outp)-v(outn))
print zt_10meg
noise v(outp,outn) iph dec 20 10k 400meg
setplot noise2
let in_rms_ua = onoise_total/ac1.zt_10meg*1e6
print onoise_total in_rms_ua
.endc
.end
