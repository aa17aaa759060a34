* The cells of bench noise
* tia, extracted by Magic
.subckt tia vdd vss ina inb outa outb vbcg nb vhold pd
X0 outa vbcg ina vss sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=2.48 ps=16.62 w=8 l=0.15
X1 ina nb vss vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=4.35 ps=30.29 w=30 l=2
X2 outa vdd vss sky130_fd_pr__res_high_po_5p73 l=32.8
X3 vss pd inb vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 inb vbcg outb vss
+ sky130_fd_pr__nfet_01v8 ad=2.48 pd=16.62 as=1.32 ps=8.33 w=8 l=0.15
Cw0 ina inb 4.45525e-15
.ends tia

* gm, extracted by Magic
.subckt gm vdd vss inp inn outa outb pb
X0 tail pb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 outb inp tail tail sky130_fd_pr__pfet_01v8 ad=2.61 pd=18.29 as=2.61 ps=18.29 w=18 l=0.5
.ends gm

* lpf, extracted by Magic
.subckt lpf vss inp inn outp outn fast partial
X0 inp rp1 vss sky130_fd_pr__res_high_po_0p35 l=100
X1 inp fast midp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
.ends lpf

.subckt bias vdd vss ibias pd nb pb vbcg vhold
xmref nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias

.subckt ma vdd vss inp inn outp outn nb
xm1p d1n inp t1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=9.28 as=9.28 pd=38.96 ps=38.96
xmt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=185.28 ps=185.28
xr1p vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.24
.ends ma

.subckt buf vdd vss inp inn outp outn nb pd
xmfp dp inp outp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=28.32 ps=28.32
xmkp outp nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=138.96 ps=138.96
.ends buf
