flume_rx wakeup: release from power-down against an idle reference, at three phases of PRBS7
.include parts/rig.spice
.include parts/common.spice
.include parts/light_wake.spice
xlight junction inb light_wake

* release at 200 ns, or so that the bypass ends where the pattern's running average is highest or lowest;
* the clock moves with the release, and the reference keeps pd low with the sequencer idle by .ic
.param released=1 phase=0 clock_period=40n
.param first_edge={phase == 1 ? wake_high_end - (bypass_edges - 1)*clock_period
+ : phase == 2 ? wake_low_end - (bypass_edges - 1)*clock_period : 210n}
.param clock_delay={first_edge - clock_period*floor(first_edge/clock_period)}
.param release_time={phase == 0 ? 200n : first_edge - clock_period/2}
.include parts/clocked.spice
vpdin pdsrc 0 pwl(0 {released*vdd} {release_time} {released*vdd} {release_time + 0.5n} 0)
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
alterparam phase=1
reset
save v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
tran 50p 2.5u
wrdata wake_high.dat v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
destroy all
alterparam phase=2
reset
save v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
tran 50p 2.5u
wrdata wake_low.dat v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
destroy all
.endc
.end
