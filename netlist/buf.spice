* nfet source-follower output buffer
.subckt buf vdd vss inp inn outp outn nb pd

* followers, 600 uA each, narrow for a large vgs that keeps outp and outn inside the gm pair range
xmfp dp inp outp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=28.32 ps=28.32
xmfn dn inn outn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=28.32 ps=28.32

* drain switches open in power-down, so the followers draw nothing against the pull-downs
xmsp dp pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=28.32 ps=28.32
xmsn dn pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=28.32 ps=28.32

* sinks, 30 mirror units
xmkp outp nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=138.96 ps=138.96
xmkn outn nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=138.96 ps=138.96

* power-down pull-downs
xmop outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwdp dp vss 5f
cwdn dn vss 5f
.ends buf
