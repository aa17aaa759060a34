flume_rx model eye: the transistors' PRBS7 eye for the model's agreement
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../parts/rig.spice
.include ../parts/common.spice
.include ../parts/light_eye.spice
.include ../../netlist/flume_rx.spice

* analog core with fast and partial at the sequencer's idle level
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
vfast fast 0 0
vpartial partial 0 0
vpdin pd 0 0
xlight junction inb light_eye

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* the eye bench's 100 ps step: at ss_cold the eye moves 0.06 mV from 50 ps, in 63% of the time
tran 100p 960n
wrdata eye.dat v(outp) v(outn)
.endc
.end
