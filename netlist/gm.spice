* pfet transconductor returning the loop current to the tia inputs
.subckt gm vdd vss inp inn outa outb pb

* tail, 10 pfet mirror units (200 uA)
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=231.6 ps=231.6

* pair in its own well tied to the tail, for headroom at ss_cold; the device on inp feeds outb so the loop is negative
xmp outb inp tail tail sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=32 ad=111.36 as=111.36 pd=441.28 ps=441.28
xmn outa inn tail tail sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=32 ad=111.36 as=111.36 pd=441.28 ps=441.28

* estimated wire loads
cwtail tail vss 10f
.ends gm
