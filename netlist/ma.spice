* two-stage resistively loaded main amplifier
.subckt ma vdd vss inp inn outp outn nb

* first stage, 0.8 mA tail, 400 ohm loads
* l=0.3 for matching: the pair is the largest offset term after the tia, and its gate area loads the tia outputs
xm1p d1n inp t1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=9.28 as=9.28 pd=38.96 ps=38.96
xm1n d1p inn t1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=9.28 as=9.28 pd=38.96 ps=38.96
* tails at a low density for a small vdsat at ss_hot
xmt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=48 ad=69.6 as=69.6 pd=495.84 ps=495.84
xr1p vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.24
xr1n vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.24

* second stage, 1.2 mA tail so that the 30 uA swing stays well inside full scale
xm2p outn d1p t2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=6.96 as=6.96 pd=29.80 ps=29.80
xm2n outp d1n t2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=6.96 as=6.96 pd=29.80 ps=29.80
xmt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=720 l=1 nf=72 ad=104.4 as=104.4 pd=743.76 ps=743.76

* 600 ohm loads put the outputs near 1.45 V, low enough for the gm pair after the followers
xr2p vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xr2n vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* estimated wire loads
cwd1p d1p vss 10f
cwd1n d1n vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends ma
