* sense copies: a device of the same kind and size whose terminals follow the probed nodes through
* voltage-controlled sources, so its vdsat and current are those of the device that it copies even
* when the layout's extraction has renamed that device; it loads none of the probed nodes
.subckt nsense d g s b w=1 l=1 nf=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xdev dc gc sc bc sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
.ends nsense

.subckt psense d g s b w=1 l=1 nf=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xdev dc gc sc bc sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
.ends psense
