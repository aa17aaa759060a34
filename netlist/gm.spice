* pfet transconductor returning the loop current to the tia inputs
.subckt gm vdd vss inp inn outa outb pb

* tail, fifteen times the 20 uA pfet reference in bias, 30 fingers of 10 um
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* pair in its own well tied to the tail, for headroom at ss_cold; the device on inp feeds outb so the loop is negative
* each device is four groups of 8 fingers of 18 um, drawn p n n p over n p p n
xmp1 outb inp tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32
xmn1 outa inn tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32
xmn2 outa inn tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32
xmp2 outb inp tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32
xmn3 outa inn tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32
xmp3 outb inp tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32
xmp4 outb inp tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32
xmn4 outa inn tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=20.88 pd=146.32 ps=146.32

* the dummy fingers at the row ends and the dummy rows are shorted to the tail, and LVS drops them
.ends gm
