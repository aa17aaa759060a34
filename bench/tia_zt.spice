tia zt: single-input transimpedance at 10 MHz
vdd vdd 0 {vdd}
vref refrail 0 {vdd}

* nb from a 20 uA diode of the tails' length, as the bias block makes it
iref refrail nb 20u
xmref nb nb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* vbcg from the bias block's replica on the hold resistor
icg refrail vbcg 20u
xmcg vbcg vbcg vhold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrhold vhold 0 0 sky130_fd_pr__res_high_po w=1.41 l=82.1
vpdin pd 0 0

* each input gets the gm pair's share of about 130 uA from an ideal source; the ac current enters ina only
iina refrail ina dc 130u ac 1
iinb refrail inb dc 130u

xdut vdd 0 ina inb outa outb vbcg nb vhold pd tia

.control
ac lin 1 10meg 10meg
let zt_kohm = mag(v(outa))/1000
print zt_kohm
.endc
.end
