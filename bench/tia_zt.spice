tia zt: single-input transimpedance at 10 MHz
vdd vdd 0 {vdd}
vref refrail 0 {vdd}

* nb from the 20 uA reference, as the bias block's nfet mirror makes it
iref refrail nb 20u
xmref nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbcg from the bias block's replica: a tenth of m1 at a tenth of its current on the hold resistor
icg refrail vbcg 20u
xmcg vbcg vbcg vhold 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.93 as=0.93 pd=7.04 ps=7.04
xrhold vhold 0 0 sky130_fd_pr__res_high_po w=1.41 l=96.6
vpdin pd 0 0

* each input gets the gm pair's 100 uA share from an ideal source; the ac current enters ina only
iina refrail ina dc 100u ac 1
iinb refrail inb dc 100u

xdut vdd 0 ina inb outa outb vbcg nb vhold pd tia

.control
ac lin 1 10meg 10meg
let zt_kohm = mag(v(outa))/1000
print zt_kohm
.endc
.end
