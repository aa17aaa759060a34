* nfet source-follower output buffer
.subckt buf vdd vss inp inn outp outn nbs pd

* followers, 600 uA each, narrow for a large vgs that keeps outp and outn inside the gm pair range
* side by side in the centre column, mirrored
xmfp dp inp outp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=19.32 ps=19.32
xmfn dn inn outn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=19.32 ps=19.32

* drain switches open in power-down, so the followers draw nothing against the pull-downs
xmsp dp pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=28.32 ps=28.32
xmsn dn pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=28.32 ps=28.32

* sinks, 30 mirror units, short and wide for headroom on the eye's low excursions at ss_hot
* groups of 12 fingers in two rows, p n n p over n p p n
xmkp1 outp nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96
xmkn1 outn nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96
xmkn2 outn nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96
xmkp2 outp nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96
xmkn3 outn nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96
xmkp3 outp nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96
xmkp4 outp nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96
xmkn4 outn nbs vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.96 ps=123.96

* the sink rows' end dummies are tied wholly to vss, so LVS drops them

* power-down pull-downs
xmop outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends buf
