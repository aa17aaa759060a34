* two-stage resistively loaded main amplifier
.subckt ma vdd vss inp inn outp outn nb

* first stage, 0.8 mA tail, 400 ohm loads
* l=0.3 for matching: the pair is the largest offset term after the tia, and its gate area loads the tia outputs
* two 2-finger units per side in one common-centroid ABBA row, neighbours sharing their source strips
xm1p1 d1n inp t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm1n1 d1p inn t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm1n2 d1p inn t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm1p2 d1n inp t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* end dummies of the pair row; both strips sit on the tail node and the gates on vss, so they stay off
xm1d1 t1 vss t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1d2 t1 vss t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xr1p vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.24
xr1n vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.24

* second stage, 1.2 mA tail so that the 30 uA swing stays well inside full scale
xm2p1 outn d1p t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm2n1 outp d1n t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm2n2 outp d1n t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm2p2 outn d1p t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

xm2d1 t2 vss t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2d2 t2 vss t2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 600 ohm loads put the outputs near 1.45 V, low enough for the gm pair after the followers
* both load pairs share one row, r2 r1 r1 r2, between dummies tied to vss
xr2p vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xr2n vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* tails at a low density for a small vdsat at ss_hot, four rows of 30 fingers of 10 um
* the second row from the top holds 18 fingers of t1 beside 12 of t2 on one diffusion
xmt1a t1 nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmt1b t1 nb vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xmt2a t2 nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xmt2b t2 nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xmt2c t2 nb vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* the tail rows' end dummies are tied wholly to vss, so LVS drops them
.ends ma
