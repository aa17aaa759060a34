gm: differential transconductance of the loop's pfet pair
vdd vdd 0 {vdd}

* pb from a 20 uA diode reference, the same pfet as in the bias block
iref pb 0 20u
xmref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.16 ps=23.16

* gates at the lpf's level, drains held at the tia inputs' level
vinp inp 0 dc 0.55 ac 0.5
vinn inn 0 dc 0.55 ac 0.5 180
voa outa 0 dc 0.45
vob outb 0 dc 0.45

xdut vdd 0 inp inn outa outb pb gm

.control
op
let tail_ua = 1e6*(i(voa)+i(vob))
print tail_ua
ac lin 1 1k 1k
let gm_us = 1e6*real((i(voa)-i(vob))/(v(inp)-v(inn)))
print gm_us
.endc
.end
