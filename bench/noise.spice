flume_rx noise: input-referred noise current to 400 MHz
.include parts/rig.spice
.include parts/common.spice
.include ../netlist/flume_rx.spice

* analog core with the sequencer idle
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
rfast fast 0 1k
rpartial partial 0 1k
vpdin pd 0 0
iph junction inb dc 15u ac 1

* The kit's res_high_po model in this installation is noisy (its isnoisy=no lines are
* commented out), so the bench adds nothing for the poly resistors.

.control
* ngspice runs no noise analysis with KLU, which the configuration sets for every other run
option sparse
ac lin 1 10meg 10meg
let zt_10meg = mag(v(outp)-v(outn))
print zt_10meg

* a summary at every point gives each device's integrated noise, which the post script sorts
* into groups
noise v(outp,outn) iph dec 20 10k 400meg 1
setplot noise2
let in_rms_ua = onoise_total/ac1.zt_10meg*1e6
print onoise_total in_rms_ua
let zt_10meg = ac1.zt_10meg
set filetype=ascii
write noise_split.raw
.endc
.end
