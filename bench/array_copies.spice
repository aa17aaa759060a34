flume_rx array_copies: each channel's copy of the reference, all running, then with the victim's neighbours asleep
.include parts/rig.spice
.param clock_delay=10n
.param clock_stop=100n
.param sleep1=0 sleep2=0 sleep3=0 sleep4=0
.include parts/rig4.spice

* every channel at the average light
ilight1 junction1 inb1 dc 15u
ilight2 junction2 inb2 dc 15u
ilight3 junction3 inb3 dc 15u
ilight4 junction4 inb4 dc 15u

.control
set num_threads=1
save @m.xdut.xref.xmpo1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmpo2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xref.xmpo3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmpo4.msky130_fd_pr__pfet_01v8[id]
tran 1n 60n
meas tran copy1 avg @m.xdut.xref.xmpo1.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
meas tran copy2 avg @m.xdut.xref.xmpo2.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
meas tran copy3 avg @m.xdut.xref.xmpo3.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
meas tran copy4 avg @m.xdut.xref.xmpo4.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
let copy1_ua = abs(copy1)*1e6
let copy2_ua = abs(copy2)*1e6
let copy3_ua = abs(copy3)*1e6
let copy4_ua = abs(copy4)*1e6
print copy1_ua copy2_ua copy3_ua copy4_ua
set running2 = $&copy2

* channels 1 and 3 in power-down beside the running victim
alterparam sleep1=1
alterparam sleep3=1
reset
save @m.xdut.xref.xmpo1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmpo2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xref.xmpo3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmpo4.msky130_fd_pr__pfet_01v8[id]
tran 1n 60n
meas tran asleep1 avg @m.xdut.xref.xmpo1.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
meas tran asleep2 avg @m.xdut.xref.xmpo2.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
meas tran asleep3 avg @m.xdut.xref.xmpo3.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
meas tran asleep4 avg @m.xdut.xref.xmpo4.msky130_fd_pr__pfet_01v8[id] from=40n to=60n
let asleep1_ua = abs(asleep1)*1e6
let asleep2_ua = abs(asleep2)*1e6
let asleep3_ua = abs(asleep3)*1e6
let asleep4_ua = abs(asleep4)*1e6
let copy2_shift_pct = 100*(asleep2 - $running2)/$running2
print asleep1_ua asleep2_ua asleep3_ua asleep4_ua copy2_shift_pct
.endc
.end
