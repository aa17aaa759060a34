* pseudo-differential common-gate tia
.subckt tia vdd vss ina inb outa outb vbcg nb vhold pd

* common-gate inputs, the 400 uA tail less the transconductor's share, two 2-finger units per side in one ABBA row
* drains on the shared middle strip, because the 2 kohm load makes outa more sensitive than ina
xm1a1 outa vbcg ina vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.64 as=4.96 pd=16.66 ps=33.24
xm1b1 outb vbcg inb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.64 as=4.96 pd=16.66 ps=33.24
xm1b2 outb vbcg inb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.64 as=4.96 pd=16.66 ps=33.24
xm1a2 outa vbcg ina vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.64 as=4.96 pd=16.66 ps=33.24

* end dummies of the input row; their gates sit on the vbcg bars, so they are not shorted devices
xm1d1 vss vbcg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1d2 vss vbcg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads, 2 kohm, sized for matching on w=5.73
xrda vdd outa vss sky130_fd_pr__res_high_po w=5.73 l=32.8
xrdb vdd outb vss sky130_fd_pr__res_high_po w=5.73 l=32.8

* tails, 20 mirror units (400 uA), sized for matching at l=2
* two 2-finger units per side in one common-centroid ABBA row
xm3a1 ina nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16
xm3b1 inb nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16
xm3b2 inb nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16
xm3a2 ina nb vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16

* the tail row's and the loads' end dummies are tied wholly to vss, so LVS drops them

* power-down: ina held at the replica level, inb to vss
xmhold ina pd vhold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff inb pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tia
