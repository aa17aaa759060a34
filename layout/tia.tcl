# the generators need a box, which batch mode does not start with
box values 0 0 0 0
load tia

source layout/procs.tcl

# device cells
set input_unit [device sky130_fd_pr__nfet_01v8 {w 8 l 0.15 nf 2 guard 0}]
set input_dummy [device sky130_fd_pr__nfet_01v8 {w 8 l 0.15 nf 1 guard 0}]
set tail_unit [device sky130_fd_pr__nfet_01v8 {w 30 l 2 nf 2 guard 0 topc 1 botc 0}]
set tail_dummy [device sky130_fd_pr__nfet_01v8 {w 30 l 2 nf 1 guard 0 topc 0 botc 1}]
set hold_switch [device sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set off_switch [device sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set loads [device sky130_fd_pr__res_high_po_5p73 {w 5.73 l 32.8 nx 2 guard 0}]
set load_dummy [device sky130_fd_pr__res_high_po_2p85 {w 2.85 l 32.8 nx 1 guard 0}]

set width 45.4
set height 42.1

# loads on the left, dummy A B dummy at the generator's 0.48 spacing
# the dummies are drawn 2.85 wide to fit the area budget, because only their edge facing a load matters
set load_y 22.3
set load_a 7.195
set load_b 13.405
place $load_dummy rdd1 2.425 $load_y
place $loads rd 10.3 $load_y
place $load_dummy rdd2 18.175 $load_y

# tail row, diffusion 1.3 to 31.3, dummy A B B A dummy on one shared diffusion
# neighbours share their source strips, all on vss
# a device with gate contacts on one side only is offset from its origin, so the dummies,
# contacted below, sit 0.31 lower than the units, contacted above
set tail_a1 25.625
set tail_b1 30.205
set tail_b2 34.785
set tail_a2 39.365
place $tail_dummy m3d1 22.19 16.145
place $tail_unit m3a1 $tail_a1 16.455
place $tail_unit m3b1 $tail_b1 16.455
place $tail_unit m3b2 $tail_b2 16.455
place $tail_unit m3a2 $tail_a2 16.455
place $tail_dummy m3d2 42.8 16.145

# input row over the left half of the tails, diffusion 32.7 to 40.7, dummy A B B A dummy
set xc 27.915
place $input_dummy m1d1 [expr {$xc - 3.54}] 36.7
place $input_unit m1a1 [expr {$xc - 2.28}] 36.7
place $input_unit m1b1 [expr {$xc - 0.76}] 36.7
place $input_unit m1b2 [expr {$xc + 0.76}] 36.7
place $input_unit m1a2 [expr {$xc + 2.28}] 36.7
place $input_dummy m1d2 [expr {$xc + 3.54}] 36.7

# power-down switches right of the input row
place $off_switch moff 33.6 34.355
place $hold_switch mhold 35.0 35.355

# substrate ring
substrate_ring $width $height

# a tap column between the loads and the tails keeps the tail row within latch-up reach of the substrate ties
rect psd 20.1 0.5 20.6 31.3
rect psc 20.265 0.6 20.435 31.2
rect locali 20.15 0.05 20.55 31.25
rect mcon 20.265 0.6 20.435 31.2
rect metal1 20.15 0.05 20.55 31.25

# tail sources and dummies straight down to the ring
foreach x {23.335 27.915 32.495 37.075 41.655} {
    rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] 1.4
}
foreach x {22.19 42.8} {
    rect metal1 [expr {$x - 1.26}] 0.3 [expr {$x + 1.26}] 1.4
}

# dummy loads to the ring
foreach x {2.425 18.175} {
    rect metal1 [expr {$x - 1.405}] 0.05 [expr {$x + 1.405}] 3.9
    rect metal1 [expr {$x - 1.405}] 40.7 [expr {$x + 1.405}] [expr {$height - 0.05}]
}

# vdd rail over the lower load heads
rect metal2 0 4.3 [expr {$load_b + 2.85}] 5.5
foreach x [list $load_a $load_b] {
    rect via1 [expr {$x - 2.3}] 4.43 [expr {$x + 2.3}] 5.37
}

# nb gate bar over the tail row, out to the right edge
rect metal1 [expr {$tail_a1 - 2.125}] 31.46 [expr {$tail_a2 + 2.125}] 31.9
via1 41.255 31.68
rect metal2 41.255 31.52 $width 31.84

# tail drains along the bottom of the row; matching tracks span the same width
rect metal2 $tail_a1 2.115 $tail_a2 2.485
rect metal2 $tail_a1 3.115 $tail_a2 3.485
foreach x [list $tail_a1 $tail_a2] { via1 $x 2.3 }
foreach x [list $tail_b1 $tail_b2] { via1 $x 3.3 }

# ina and inb enter at the bottom edge under the first A and B drains
rect metal3 [expr {$tail_a1 - 0.15}] 0 [expr {$tail_a1 + 0.15}] 2.3
via2 $tail_a1 2.3
rect metal3 [expr {$tail_b1 - 0.15}] 0 [expr {$tail_b1 + 0.15}] 3.3
via2 $tail_b1 3.3

# those two drain strips carry ina and inb up to the input row
foreach {x track} [list $tail_a1 35.7 $tail_b1 34.7] {
    via1 $x 30.8
    via2 $x 30.8
    rect metal3 [expr {$x - 0.15}] 30.8 [expr {$x + 0.15}] $track
    via2 $x $track
}

# vbcg gate bars over and under the input row, joined at both ends
# short gates are contacted above and below in turn, which puts the dummies' gates on vbcg too
rect metal1 [expr {$xc - 4.7}] 32.31 [expr {$xc + 4.7}] 32.54
rect metal1 [expr {$xc - 4.7}] 40.86 [expr {$xc + 4.7}] 41.09
rect metal1 [expr {$xc - 4.7}] 32.31 [expr {$xc - 4.3}] 41.09
rect metal1 [expr {$xc + 4.3}] 32.31 [expr {$xc + 4.7}] 41.09
via1 [expr {$xc + 4.5}] 40.2
rect metal2 [expr {$xc + 4.5}] 40.04 $width 40.36

# input row dummies down to the tail sources beside them
foreach {x source} [list [expr {$xc - 3.54}] 23.335 [expr {$xc + 3.54}] 32.495] {
    rect metal1 [expr {$x - 0.38}] 33.54 [expr {$x + 0.38}] 33.86
    via1 $x 33.7
    via1 $source 30.8
    rect metal2 [expr {min($x, $source)}] 33.6 [expr {max($x, $source)}] 33.8
    rect metal2 [expr {$source - 0.1}] 30.8 [expr {$source + 0.1}] 33.8
}

# input row sources and drains; matching tracks span the same width
rect metal2 [expr {$xc - 2.92}] 34.515 34.94 34.885
rect metal2 [expr {$xc - 2.92}] 35.515 34.94 35.885
rect metal2 $load_a 37.115 [expr {$xc + 2.44}] 37.485
rect metal2 $load_a 38.115 [expr {$xc + 2.44}] 38.485
foreach dx {-2.76 -1.8 1.8 2.76} { via1 [expr {$xc + $dx}] 35.7 }
foreach dx {-1.24 -0.28 0.28 1.24} { via1 [expr {$xc + $dx}] 34.7 }
foreach dx {-2.28 2.28} { via1 [expr {$xc + $dx}] 37.3 }
foreach dx {-0.76 0.76} { via1 [expr {$xc + $dx}] 38.3 }

# outputs from the drain tracks onto the upper load heads and up to the top edge
foreach {x track} [list $load_a 37.3 $load_b 38.3] {
    via2 $x $track
    rect metal3 [expr {$x - 0.15}] $track [expr {$x + 0.15}] $height
    via1 $x 39.7
    via2 $x 39.7
}

# switches: drains on the input tracks, off-switch source to the tail sources, pd gates
via1 34.78 35.7
via1 33.38 34.7
via1 35.22 35.2
rect metal2 35.22 35.04 $width 35.36
via1 33.82 33.0
rect metal2 32.495 32.9 33.82 33.1
rect metal1 33.455 36.36 35.145 36.68
via1 34.3 36.52
rect metal2 34.3 36.36 $width 36.68

# pins
pin vdd 1 metal2 0 4.3 1.0 5.5
pin vss 2 metal1 0.05 0.05 1.0 0.45
pin ina 3 metal3 [expr {$tail_a1 - 0.15}] 0 [expr {$tail_a1 + 0.15}] 0.5
pin inb 4 metal3 [expr {$tail_b1 - 0.15}] 0 [expr {$tail_b1 + 0.15}] 0.5
pin outa 5 metal3 [expr {$load_a - 0.15}] [expr {$height - 0.5}] [expr {$load_a + 0.15}] $height
pin outb 6 metal3 [expr {$load_b - 0.15}] [expr {$height - 0.5}] [expr {$load_b + 0.15}] $height
pin vbcg 7 metal2 [expr {$width - 0.5}] 40.04 $width 40.36
pin nb 8 metal2 [expr {$width - 0.5}] 31.52 $width 31.84
pin vhold 9 metal2 [expr {$width - 0.5}] 35.04 $width 35.36
pin pd 10 metal2 [expr {$width - 0.5}] 36.36 $width 36.68

gds write build/layout/tia.gds
quit -noprompt
