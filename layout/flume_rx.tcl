# the generators need a box, which batch mode does not start with
box values 0 0 0 0

# blocks, their device cells renamed after the block, because two blocks' generators can give one name to different devices
foreach block {tia gm lpf ma buf bias} {
    gds read build/layout/$block.gds
    foreach child [cellname list children $block] {
        cellname rename $child ${block}_$child
    }
}

# the routed sequencer as the flow wrote it, kit cells and all
gds readonly true
gds read build/seq/seq.gds
gds readonly false

load flume_rx -silent
source layout/procs.tcl
source layout/wires.tcl

# a via2 under a via3, with the m3 between them at its minimum area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# an m3 riser from a track on m4 to a port on m2 or m3
proc riser {x track y port_layer {w 0.4}} {
    via3 $x $track
    vwire metal3 $x $track $y $w
    if {$port_layer eq "metal2"} {
        via2 $x $y
    }
}

set width 258
set height 202

# blocks in a row above the bias and pin channel, the filter above them and the sequencer beside it
set row_y 16
place gm xgm 26.31 [expr {$row_y + 37.91}]
place tia xtia 50.125 [expr {$row_y + 0.125}]
place bias xbias 104.125 [expr {$row_y + 0.125}]
place ma xma 150.125 [expr {$row_y + 0.125}]
place buf xbuf 200.125 [expr {$row_y + 0.125}]
place lpf xlpf 3.5 96
place seq xseq 206 110

# bottom channel tracks on m4, every riser on m3
# ina and inb enter 4.58 apart so that both runs to the TIA are 86.9 um long
set track_pb 1.5
set track_nbs 3.0
set track_ina 5.0
set track_pd 6.5
set track_map 8.0
set track_inb 9.58
set track_man 11.0
set track_vdd 13.425

# top channel tracks on m4
set track_tiaa 80.5
set track_tiab 82.0
set track_nb 83.5
set track_outp 85.0
set track_outn 86.5
set track_fast 88.0
set track_partial 89.5
set track_filtn 91.0

# ina and inb, to the TIA's inputs and the gm pair's outputs
hwire metal4 $track_ina 0.2 75.75
hwire metal4 $track_inb 0.2 80.33
riser 75.75 $track_ina 16.4 metal3
riser 80.33 $track_inb 16.4 metal3
riser 10.51 $track_ina 50.0 metal2
riser 42.11 $track_inb 45.0 metal2

# TIA outputs over the bias block to the amplifier's inputs, crossed as the schematic crosses them
riser 57.32 $track_tiaa 58.0 metal3
riser 63.53 $track_tiab 58.0 metal3
hwire metal4 $track_tiaa 57.32 146.8
hwire metal4 $track_tiab 63.53 147.8
riser 146.8 $track_tiaa 67.125 metal2
riser 147.8 $track_tiab 68.125 metal2
hwire metal2 67.125 146.8 150.6 0.3
hwire metal2 68.125 147.8 150.6 0.3

# amplifier outputs down the gap and under the buffer to its inputs
hwire metal2 71.025 193.3 195.2 0.3
hwire metal2 70.125 193.3 196.4 0.3
riser 195.2 $track_map 71.025 metal2
riser 196.4 $track_man 70.125 metal2
hwire metal4 $track_map 195.2 222.87
hwire metal4 $track_man 196.4 229.24
riser 222.87 $track_map 16.4 metal3 0.3
riser 229.24 $track_man 16.4 metal3 0.3

# buffer outputs to the filter's inputs and to the pins on the right edge
riser 201.425 $track_outp 38.9 metal3
riser 250.685 $track_outn 38.9 metal3
hwire metal4 $track_outp 92.1 [expr {$width - 0.2}]
hwire metal4 $track_outn 111.9 [expr {$width - 0.2}]
foreach {x track} [list 92.1 $track_outp 111.9 $track_outn] {
    riser $x $track 94.5 metal2
    vwire metal2 $x 94.5 96.6
}

# filter outputs to the gm pair's inputs
vwire metal2 6.4 98.15 88.0
via2 6.4 88.0
hwire metal3 88.0 6.4 9.31
vwire metal3 9.31 88.0 74.0
via2 9.31 74.0
vwire metal2 198.6 98.15 $track_filtn
via23 198.6 $track_filtn
hwire metal4 $track_filtn 45.5 198.6
riser 45.5 $track_filtn 53.91 metal2
hwire metal2 53.91 43.3 45.5 0.3

# bypass controls from the sequencer's bottom edge to the filter's switches
foreach {x seq_x track} [list 102.0 220.95 $track_fast 102.9 221.87 $track_partial] {
    vwire metal2 $x 96.6 $track 0.3
    via23 $x $track
    hwire metal4 $track $x $seq_x
    riser $seq_x $track 110.2 metal2
}

# bias lines between the TIA and the bias block
hwire metal2 47.805 95.3 98.4 0.3
via2 98.4 47.805
vwire metal3 98.4 47.805 52.965
via2 98.4 52.965
hwire metal2 52.965 98.4 104.4 0.3
hwire metal2 56.325 95.3 99.8 0.3
via2 99.8 56.325
vwire metal3 99.8 56.325 54.725
via2 99.8 54.725
hwire metal2 54.725 99.8 104.4 0.3
hwire metal3 19.675 101.2 104.4 0.6
vwire metal3 101.2 19.675 51.325
via2 101.2 51.325
hwire metal2 51.325 95.3 101.2 0.3

# power-down to the TIA, the bias block, the buffer, the sequencer and the pin
hwire metal4 $track_pd 97.0 236.59
riser 97.0 $track_pd 52.645 metal2
hwire metal2 52.645 95.3 97.0 0.3
hwire metal2 18.925 143.9 145.0 0.3
riser 145.0 $track_pd 18.925 metal2
riser 222.205 $track_pd 16.4 metal3 0.3
vwire metal3 236.59 0.15 110.2 0.3
via3 236.59 $track_pd
via2 236.59 110.2

# clock from its pin straight up to the sequencer
vwire metal3 237.51 0.15 110.2 0.3
via2 237.51 110.2

# reference current from its pin
vwire metal3 122.835 0.2 16.4

# pb under the row to the gm tail's gates
via3 143.425 $track_pb
vwire metal3 143.425 $track_pb 16.4
hwire metal4 $track_pb 16.0 143.425
via3 16.0 $track_pb
vwire metal3 16.0 $track_pb 28.31
via2 16.0 28.31
via1 16.0 28.31

# nbs under the amplifier to the buffer's sinks
hwire metal2 55.525 143.9 145.8 0.3
riser 145.8 $track_nbs 55.525 metal2
hwire metal4 $track_nbs 145.8 199.0
riser 199.0 $track_nbs 27.665 metal2
hwire metal2 27.665 199.0 200.4 0.3

# nb over the amplifier and down the gap to its tails
vwire metal3 130.645 67.4 $track_nb
via3 130.645 $track_nb
hwire metal4 $track_nb 130.645 197.8
riser 197.8 $track_nb 27.91 metal2
hwire metal2 27.91 193.3 197.8 0.3

# vdd, a wide track under the row with metal5 over it, and a second over the bias block and the
# amplifier, joined in the gap beside the bias block; every large contact region is drawn as one
# rectangle, which Magic writes as an array of cuts
set vdd_low 11.65
set vdd_high 15.3
rect metal4 0 $vdd_low 256.0 $vdd_high
rect metal5 0 $vdd_low 256.0 $vdd_high
foreach x {12 42 72 102 132 162 192 222 252} {
    rect via4 [expr {$x - 2.0}] [expr {$vdd_low + 0.3}] [expr {$x + 2.0}] [expr {$vdd_high - 0.3}]
}
foreach {x1 x2 port_low port_high} {30.0 38.0 20.21 20.61  51.0 56.0 20.425 21.625} {
    rect metal3 $x1 [expr {$vdd_low + 0.25}] $x2 $port_high
    rect via3 [expr {$x1 + 0.2}] [expr {$vdd_low + 0.45}] [expr {$x2 - 0.2}] [expr {$vdd_high - 0.45}]
    rect via2 [expr {$x1 + 0.2}] [expr {$port_low + 0.06}] [expr {$x2 - 0.2}] [expr {$port_high - 0.06}]
}
riser 226.055 $track_vdd 16.4 metal3 0.3
rect metal4 101.8 $vdd_high 103.8 79.9
rect metal4 101.8 76.0 160.0 79.9
vwire metal3 137.625 67.4 77.9
via3 137.625 77.9
rect metal4 150.3 71.75 159.7 79.9
rect via3 150.5 71.95 159.5 72.7
vwire metal5 255.2 $vdd_high 142.64 1.6
hwire metal5 142.64 246.5 255.2 1.6

# vss, a metal2 plane under the channel's tracks joined to a metal1 strip along the rings, up to the
# filter's spine and across to the sequencer's strap
rect metal2 0 0.5 252.11 15.9
rect metal1 0.3 15.3 252.11 15.9
rect via1 0.5 15.4 251.9 15.8
rect metal1 26.01 15.6 26.61 16.2
foreach x {50.3 104.3 150.3 200.3} {
    rect metal1 $x 15.6 [expr {$x + 2.0}] 16.5
}
rect metal1 107.0 67.3 109.0 96.8
via1 204.0 38.95
via23 204.0 38.95
via4 204.0 38.95
vwire metal5 204.0 38.95 129.04 1.6
hwire metal5 129.04 204.0 211.5 1.6

# pins: inputs on the left edge, outputs on the right, reference, power-down and clock on the bottom
pin ina 3 metal4 0 [expr {$track_ina - 0.2}] 0.5 [expr {$track_ina + 0.2}]
pin inb 4 metal4 0 [expr {$track_inb - 0.2}] 0.5 [expr {$track_inb + 0.2}]
pin outp 5 metal4 [expr {$width - 0.5}] [expr {$track_outp - 0.2}] $width [expr {$track_outp + 0.2}]
pin outn 6 metal4 [expr {$width - 0.5}] [expr {$track_outn - 0.2}] $width [expr {$track_outn + 0.2}]
pin ibias 7 metal3 122.635 0 123.035 0.5
pin pd 8 metal3 236.44 0 236.74 0.5
pin clk 9 metal3 237.36 0 237.66 0.5
pin vdd 1 metal4 0 $vdd_low 0.5 $vdd_high
pin vss 2 metal2 0 0.5 0.5 15.9

box values 0 0 ${width}um ${height}um
gds write build/layout/flume_rx.gds
quit -noprompt
