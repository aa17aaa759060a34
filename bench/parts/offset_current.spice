* a dc current into inb standing for the forward path's mismatch, referred to the input; the corner sets it
ioffset 0 inb dc {offset_current}
