ma gain: differential voltage gain at 10 MHz
vdd vdd 0 {vdd}
vref refrail 0 {vdd}

* nb from a 20 uA diode of the tails' length, as the bias block makes it
iref refrail nb 20u
xmref nb nb 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=14.32 ps=14.32

* inputs at the tia's output level, its 2 kohm loads each carrying about 245 uA
* the ac current goes into both inputs in opposite phase
xrlp vdd inp 0 sky130_fd_pr__res_high_po w=5.73 l=32.8
xrln vdd inn 0 sky130_fd_pr__res_high_po w=5.73 l=32.8
iinp inp 0 dc 245u ac 1
iinn inn 0 dc 245u ac 1 180

xdut vdd 0 inp inn outp outn nb ma

* the buffer's follower gates
cloadp outp 0 30f
cloadn outn 0 30f

.control
op
let input_v = v(inp)
let output_v = v(outp)
print input_v output_v
ac lin 1 10meg 10meg
let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
print gain
.endc
.end
