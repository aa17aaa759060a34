* two-stage resistively loaded main amplifier
.subckt ma vdd vss inp inn outp outn nb

* first stage, 0.8 mA tail, 400 ohm loads
xm1p d1n inp t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm1n d1p inn t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=185.28 ps=185.28
xr1p vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.24
xr1n vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.24

* second stage, 1.2 mA tail so that the 30 uA swing stays well inside full scale
xm2p outn d1p t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm2n outp d1n t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=277.92 ps=277.92

* 600 ohm loads put the outputs near 1.45 V, low enough for the gm pair after the followers
xr2p vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xr2n vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* estimated wire loads
cwd1p d1p vss 10f
cwd1n d1n vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends ma
