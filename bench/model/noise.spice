flume_rx model noise: output noise density of the receiver
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../parts/rig.spice
.include ../parts/common.spice
.include ../../netlist/flume_rx.spice

* analog core with the sequencer idle
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
rfast fast 0 1k
rpartial partial 0 1k
vpdin pd 0 0
iph junction inb dc 15u ac 1

* the kit's res_high_po is noisy here (its isnoisy=no lines are commented out),
* so nothing is added for the poly resistors

.control
* ngspice runs no noise analysis with KLU, which the configuration sets for every other run
option sparse
set num_threads=1
set wr_singlescale
set wr_vecnames
* past the eye's bandwidth, because the million-bit run shapes its noise from this density
noise v(outp,outn) iph dec 20 1k 3g
setplot noise1
wrdata noise_density.dat onoise_spectrum
.endc
.end
