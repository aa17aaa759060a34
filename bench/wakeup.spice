flume_rx wakeup: one release from power-down, or the idle reference, with PRBS7 applied
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include parts/rig.spice
.include parts/common.spice
.include parts/light_wake.spice
xlight junction inb light_wake

* released, phase, record_after, reach_high and reach_low are set for each run by python3 -m flume_rx.wakeup
* release at 200 ns, or so that the bypass ends where the pattern's running average is highest or lowest;
* the clock moves with the release, and the reference keeps pd low with the sequencer idle by .ic
.param clock_period=40n
.param high_edge={wake_high_end - (bypass_edges - 1)*clock_period}
.param low_edge={wake_low_end - (bypass_edges - 1)*clock_period}
.param first_edge={phase == 1 ? high_edge : phase == 2 ? low_edge : 210n}
.param clock_delay={first_edge - clock_period*floor(first_edge/clock_period)}
.param release_time={phase == 0 ? 200n : first_edge - clock_period/2}
* the clock's last pulse comes one period after the edge on which partial falls, when the sequencer has
* gated it off, because the clock tree ahead of the gate would otherwise switch to the end of the record
.param clock_stop={first_edge + (bypass_edges + 1)*clock_period}
.include parts/clocked.spice
vpdin pdsrc 0 pwl(0 {released*vdd} {release_time} {released*vdd} {release_time + 0.5n} 0)
rpd pdsrc pd 100

* a release runs to its settled window; the reference as far as the latest release of its bench
.param latest_release={max(200n, max(reach_high*(high_edge - clock_period/2), reach_low*(low_edge - clock_period/2)))}
* 400 ps steps give the wake times of 200 ps steps at tt and ff_hot to 0.08 ns, in about 75% of the time
.tran 400p {(released ? release_time : latest_release) + record_after}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
run
wrdata wake.dat v(outp) v(outn) v(xdut.fast) v(xdut.partial) v(pd)
.endc
.end
