# the generators need a box, which batch mode does not start with
box values 0 0 0 0
load tia

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc device {type params} {
    return [magic::gencell_makecell sky130::$type \
        {*}[dict merge [sky130::${type}_defaults] $params]]
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# device cells
set input_unit [device sky130_fd_pr__nfet_01v8 {w 8 l 0.15 nf 2 guard 0}]
set input_dummy [device sky130_fd_pr__nfet_01v8 {w 8 l 0.15 nf 1 guard 0}]
set tail_unit [device sky130_fd_pr__nfet_01v8 {w 15 l 1 nf 2 guard 0 topc 1 botc 0}]
set tail_dummy [device sky130_fd_pr__nfet_01v8 {w 15 l 1 nf 1 guard 0 topc 0 botc 1}]
set hold_switch [device sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set off_switch [device sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set loads [device sky130_fd_pr__res_high_po_2p85 {w 2.85 l 16.3 nx 4 guard 0}]

set width 20.0
set height 54.1

# power-down switches, drains under the input columns
place $hold_switch mhold 7.72 4.455
place $off_switch moff 12.28 3.455

# tail row, diffusion 6.8 to 21.8, dummy D A B B A D
# a device with gate contacts on one side only is offset from its origin, so the dummies,
# contacted below, sit 0.31 lower than the units, contacted above
place $tail_dummy m3d1 2.795 14.145
place $tail_unit m3a1 5.29 14.455
place $tail_unit m3b1 8.43 14.455
place $tail_unit m3b2 11.57 14.455
place $tail_unit m3a2 14.71 14.455
place $tail_dummy m3d2 17.205 14.145

# input row, diffusion 23.2 to 31.2, dummy D A B B A D
place $input_dummy m1d1 6.46 27.2
place $input_unit m1a1 7.72 27.2
place $input_unit m1b1 9.24 27.2
place $input_unit m1b2 10.76 27.2
place $input_unit m1a2 12.28 27.2
place $input_dummy m1d2 13.54 27.2

# loads with a dummy either side
place $loads rd 10.0 42.75

# substrate ring
foreach {x1 y1 x2 y2} [list 0 0 $width 0.5  0 [expr {$height - 0.5}] $width $height \
        0 0 0.5 $height  [expr {$width - 0.5}] 0 $width $height] {
    rect psd $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
foreach {x1 y1 x2 y2} [list 0.165 0.165 [expr {$width - 0.165}] 0.335 \
        0.165 [expr {$height - 0.335}] [expr {$width - 0.165}] [expr {$height - 0.165}] \
        0.165 0.165 0.335 [expr {$height - 0.165}] \
        [expr {$width - 0.335}] 0.165 [expr {$width - 0.165}] [expr {$height - 0.165}]] {
    rect psc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

# vss bar under the tail row, tail sources and dummies tied down to it
rect metal1 0.05 6.0 [expr {$width - 0.05}] 6.5
foreach x {4.0 6.58 7.14 9.72 10.28 12.86 13.42 16.0} {
    rect metal1 [expr {$x - 0.115}] 6.4 [expr {$x + 0.115}] 6.9
}
foreach x {2.795 17.205} {
    rect metal1 [expr {$x - 0.76}] 6.4 [expr {$x + 0.76}] 6.9
}

# nb gate bar over the tail row
rect metal1 4.165 21.96 15.835 22.4
via1 4.4 22.18
rect metal2 0 22.02 4.4 22.34

# vbcg gate bars over and under the input row, joined at both ends
# short gates are contacted above and below in turn, which puts the dummies' gates on vbcg too
rect metal1 5.3 22.81 14.7 23.04
rect metal1 5.3 31.36 14.7 31.59
rect metal1 5.3 22.81 5.7 31.59
rect metal1 14.3 22.81 14.7 31.59
via1 5.5 27.2
rect metal2 0 27.04 5.5 27.36

# input row dummies to the ring
foreach {x ring} {6.46 0.25 13.54 19.75} {
    rect metal1 [expr {$x - 0.38}] 24.04 [expr {$x + 0.38}] 24.36
    via1 $x 24.2
    via1 $ring 24.2
    rect metal2 [expr {min($x, $ring)}] 24.04 [expr {max($x, $ring)}] 24.36
}

# tail drains
rect metal2 5.13 13.2 14.87 13.4
rect metal2 5.13 15.2 14.87 15.4
foreach x {5.29 14.71} { via1 $x 13.3 }
foreach x {8.43 11.57} { via1 $x 15.3 }

# input row sources and drains; matching tracks span the same width
rect metal2 7.08 25.1 12.92 25.3
rect metal2 7.08 26.1 12.92 26.3
rect metal2 7.56 28.1 12.44 28.3
rect metal2 7.56 29.1 12.44 29.3
foreach x {7.24 8.2 11.8 12.76} { via1 $x 25.2 }
foreach x {8.76 9.72 10.28 11.24} { via1 $x 26.2 }
foreach x {7.72 12.28} { via1 $x 28.2 }
foreach x {9.24 10.76} { via1 $x 29.2 }

# switches: ina and inb drains, vhold source, off-switch source to the ring, pd gates
via1 7.5 4.75
via2 7.5 4.75
via1 12.5 4.75
via2 12.5 4.75
via1 7.94 3.8
rect metal2 0 3.64 8.1 3.96
rect metal1 11.945 0.3 12.175 1.4
rect metal1 7.575 5.46 12.425 5.78
via1 10.0 5.62
rect metal2 0 5.46 10.16 5.78

# input columns, the same length on both sides
foreach {x track_low track_high} {7.5 13.3 25.2 12.5 15.3 26.2} {
    rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 26.4
    via2 $x $track_low
    via2 $x $track_high
}

# output columns from the drain tracks past the loads to the top edge
foreach {x track} {8.335 28.2 11.665 29.2} {
    rect metal3 [expr {$x - 0.15}] 28.0 [expr {$x + 0.15}] $height
    via2 $x $track
    via1 $x 33.6
    via2 $x 33.6
}

# vdd rail over the load heads
rect metal2 0 51.3 $width 52.5
foreach x {8.335 11.665} {
    rect via1 [expr {$x - 1.15}] 51.43 [expr {$x + 1.15}] 52.37
}

# dummy loads to the ring
foreach {x1 x2} {0.05 6.41 13.59 19.95} {
    rect metal1 $x1 32.58 $x2 34.625
    rect metal1 $x1 50.875 $x2 52.92
}

# pins
pin vdd 1 metal2 0 51.3 1.0 52.5
pin vss 2 metal1 0.05 0.05 1.0 0.45
pin ina 3 metal3 7.35 0 7.65 0.5
pin inb 4 metal3 12.35 0 12.65 0.5
pin outa 5 metal3 8.185 [expr {$height - 0.5}] 8.485 $height
pin outb 6 metal3 11.515 [expr {$height - 0.5}] 11.815 $height
pin vbcg 7 metal2 0 27.04 0.5 27.36
pin nb 8 metal2 0 22.02 0.5 22.34
pin vhold 9 metal2 0 3.64 0.5 3.96
pin pd 10 metal2 0 5.46 0.5 5.78

gds write build/layout/tia.gds
quit -noprompt
