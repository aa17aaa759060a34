flume_rx wakeup_mismatch: release from power-down against an idle reference with the same mismatch sample
.include parts/rig.spice
.include parts/common.spice
.include parts/light_wake.spice
xlight junction inb light_wake

.param released=1 clock_delay=10n
.include parts/clocked.spice
vpdin pdsrc 0 pwl(0 {released*vdd} 200n {released*vdd} 200.5n 0)
rpd pdsrc pd 100

.control
set wr_singlescale
set wr_vecnames
* reset forgets the save list, so it is given before every run, and each plot is dropped once written
alterparam released=0
reset
save v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
tran 50p 2.5u
wrdata wake_ref.dat v(outp) v(outn) v(xdut.fast) v(xdut.partial)
destroy all
alterparam released=1
reset
save v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
tran 50p 2.5u
wrdata wake_nominal.dat v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
destroy all
.endc
.end
