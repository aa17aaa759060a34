* pseudo-differential common-gate tia
.subckt tia vdd vss ina inb outa outb vbcg nb vhold pd

* common-gate inputs, 200 uA each
xm1a outa vbcg ina vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=36.64 ps=36.64
xm1b outb vbcg inb vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=36.64 ps=36.64

* loads, 2 kohm on w=2.85 for matching
xrda vdd outa vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdb vdd outb vss sky130_fd_pr__res_high_po w=2.85 l=16.3

* tails, 15 mirror units (300 uA) at l=1 for output resistance
xm3a ina nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=69.48 ps=69.48
xm3b inb nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=69.48 ps=69.48

* power-down: ina held at the replica level, inb to vss
xmhold ina pd vhold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff inb pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwina ina vss 15f
cwinb inb vss 15f
cwouta outa vss 10f
cwoutb outb vss 10f
.ends tia
