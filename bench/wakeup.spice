flume_rx wakeup: release from power-down against an idle reference, PRBS7 applied
.include parts/rig.spice
.include parts/common.spice
.include parts/clocked.spice
.include parts/light_wake.spice
xlight junction inb light_wake

* pd released at 200 ns; the reference run keeps it low with the sequencer idle by .ic
.param released=1
vpdin pdsrc 0 pwl(0 {released*vdd} 200n {released*vdd} 200.5n 0)
rpd pdsrc pd 100

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.fast)
tran 50p 2.5u
wrdata wake_run.dat v(outp) v(outn) v(xdut.fast)
alterparam released=0
reset
tran 50p 2.5u
wrdata wake_ref.dat v(outp) v(outn) v(xdut.fast)
.endc
.end
