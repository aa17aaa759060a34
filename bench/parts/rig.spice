* photodiode, 20 fF behind 10 ohm, a 100 fF pad per terminal; the light source goes between kj and a
.subckt photodiode k a kj
rs k kj 10
cj kj a 20f
cpadk k 0 100f
cpada a 0 100f
.ends photodiode

* next stage input, a pfet pair with 50 fF of wiring per side, fed from its own rail
.subckt next_stage inp inn rail
xmp dp inp tail rail sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xmn dn inn tail rail sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
itail rail tail 100u
rdp dp 0 2k
rdn dn 0 2k
cwp inp 0 50f
cwn inn 0 50f
.ends next_stage

* bench reference, a pfet mirror on its own rail; it holds 20 uA while the pin stays about 0.2 V below the rail
.subckt ref_mirror rail out
iset gate 0 20u
xmdiode gate gate rail rail sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=11.6 pd=42.9 ps=85.8
xmout out gate rail rail sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=11.6 pd=42.9 ps=85.8
.ends ref_mirror
