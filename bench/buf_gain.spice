buf gain: small-signal gain from inp to outp at 10 MHz into the next stage
.include parts/rig.spice
vdd vdd 0 {vdd}
vref refrail 0 {vdd}

* nbs from a 20 uA diode of the sinks' length, as the bias block makes it
iref refrail nbs 20u
xmrefs nbs nbs 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
vpdin pd 0 0

* inputs at the main amplifier's output level, its 600 ohm loads each carrying about 620 uA
xrlp vdd inp 0 sky130_fd_pr__res_high_po w=2.85 l=4.0
xrln vdd inn 0 sky130_fd_pr__res_high_po w=2.85 l=4.0
iinp inp 0 dc 620u ac 1m
iinn inn 0 dc 620u

xdut vdd 0 inp inn outp outn nbs pd buf

* next stage with its wiring, and the loop filter's input as 1 pF a side
xnext outp outn vdd next_stage
clpfp outp 0 1p
clpfn outn 0 1p

.control
op
print v(inp) v(outp) v(nbs)
ac lin 1 10meg 10meg
let gain = mag(v(outp)/v(inp))
print gain
.endc
.end
