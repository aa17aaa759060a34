* pfet transconductor returning the loop current to the tia inputs
.subckt gm vdd vss inp inn outa outb pb

* tail, 10 pfet mirror units (200 uA)
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=115.8 ps=115.8

* pair in its own well tied to the tail, for headroom at ss_cold; the device on inp feeds outb so the loop is negative
xmp outb inp tail tail sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=16 ad=55.68 as=55.68 pd=221.28 ps=221.28
xmn outa inn tail tail sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=16 ad=55.68 as=55.68 pd=221.28 ps=221.28

* estimated wire loads
cwtail tail vss 10f
.ends gm
