# the generators need a box, which batch mode does not start with
box values 0 0 0 0
load ma

source layout/procs.tcl

proc tap_row {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc tap_contacts {x1 y1 x2 y2} {
    rect psc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

# device cells
# a device contacted on one side only sits 0.155 off its origin, so units contacted above and below are placed apart to align their diffusions
set tail_up [dict create w 10 l 1 guard 0 topc 1 botc 0]
set tail_down [dict create w 10 l 1 guard 0 topc 0 botc 1]
set tail_full_up [device sky130_fd_pr__nfet_01v8 [dict merge $tail_up {nf 30}]]
set tail_full_down [device sky130_fd_pr__nfet_01v8 [dict merge $tail_down {nf 30}]]
set tail_left_up [device sky130_fd_pr__nfet_01v8 [dict merge $tail_up {nf 18}]]
set tail_right_up [device sky130_fd_pr__nfet_01v8 [dict merge $tail_up {nf 12}]]
set tail_dummy_up [device sky130_fd_pr__nfet_01v8 [dict merge $tail_up {nf 1}]]
set tail_dummy_down [device sky130_fd_pr__nfet_01v8 [dict merge $tail_down {nf 1}]]
set first_up [device sky130_fd_pr__nfet_01v8 {w 8 l 0.3 nf 2 guard 0 topc 1 botc 0}]
set first_down [device sky130_fd_pr__nfet_01v8 {w 8 l 0.3 nf 2 guard 0 topc 0 botc 1}]
set first_dummy [device sky130_fd_pr__nfet_01v8 {w 8 l 0.3 nf 1 guard 0 topc 0 botc 1}]
set second_up [device sky130_fd_pr__nfet_01v8 {w 6 l 0.3 nf 2 guard 0 topc 1 botc 0}]
set second_down [device sky130_fd_pr__nfet_01v8 {w 6 l 0.3 nf 2 guard 0 topc 0 botc 1}]
set second_dummy [device sky130_fd_pr__nfet_01v8 {w 6 l 0.3 nf 1 guard 0 topc 0 botc 1}]
set first_load [device sky130_fd_pr__res_high_po_2p85 {w 2.85 l 2.24 nx 1 guard 0}]
set second_load [device sky130_fd_pr__res_high_po_2p85 {w 2.85 l 4.0 nx 1 guard 0}]

set width 43.4
set height 56.8

# tail strip k lies at x0 + 1.29 k, with dummy fingers 0 and 31, sources on odd strips and drains on even ones
# rows face in pairs across a shared nb bar, and each row's sources run to the tap row on its far side
set x0 1.06
set pitch 1.29
proc strip {k} { expr {$::x0 + $::pitch * $k} }
set row_up {6.3 29.37}
set row_down {17.27 40.34}

foreach y $row_up {
    place $tail_dummy_down td[expr {int($y)}]l [expr {[strip 0] + 0.645}] [expr {$y - 0.31}]
    place $tail_dummy_down td[expr {int($y)}]r [expr {[strip 31] + 0.645}] [expr {$y - 0.31}]
}
foreach y $row_down {
    place $tail_dummy_up tu[expr {int($y)}]l [expr {[strip 0] + 0.645}] [expr {$y + 0.31}]
    place $tail_dummy_up tu[expr {int($y)}]r [expr {[strip 31] + 0.645}] [expr {$y + 0.31}]
}
place $tail_full_up mt2c [strip 16] 6.3
place $tail_full_down mt2b [strip 16] 17.27
place $tail_left_up mt1b [strip 10] 29.37
place $tail_right_up mt2a [strip 25] 29.37
place $tail_full_down mt1a [strip 16] 40.34

# substrate ring, and tap rows between the row pairs and under the signal rows
foreach {x1 y1 x2 y2} [list 0 0 $width 0.5  0 [expr {$height - 0.5}] $width $height \
        0 0 0.5 $height  [expr {$width - 0.5}] 0 $width $height  0 23.07 $width 23.57  0 46.14 $width 46.64] {
    tap_row $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.165 0.165 [expr {$width - 0.165}] 0.335 \
        0.165 [expr {$height - 0.335}] [expr {$width - 0.165}] [expr {$height - 0.165}] \
        0.165 0.165 0.335 [expr {$height - 0.165}] \
        [expr {$width - 0.335}] 0.165 [expr {$width - 0.165}] [expr {$height - 0.165}] \
        0.6 23.235 [expr {$width - 0.6}] 23.405  0.6 46.305 [expr {$width - 0.6}] 46.475] {
    tap_contacts $x1 $y1 $x2 $y2
}

# tail sources and end dummies onto the tap rows
foreach y $row_up {
    for {set k 3} {$k < 31} {incr k 2} {
        rect metal1 [expr {[strip $k] - 0.115}] [expr {$y - 6.0}] [expr {[strip $k] + 0.115}] [expr {$y - 5.0}]
    }
    foreach k {0 31} {
        rect metal1 [expr {[strip $k] - 0.115}] [expr {$y - 6.0}] [expr {[strip [expr {$k + 1}]] + 0.115}] [expr {$y - 5.0}]
    }
}
foreach y $row_down {
    for {set k 3} {$k < 31} {incr k 2} {
        rect metal1 [expr {[strip $k] - 0.115}] [expr {$y + 5.0}] [expr {[strip $k] + 0.115}] [expr {$y + 6.0}]
    }
    foreach k {0 31} {
        rect metal1 [expr {[strip $k] - 0.115}] [expr {$y + 5.0}] [expr {[strip [expr {$k + 1}]] + 0.115}] [expr {$y + 6.0}]
    }
}

# nb bars between facing rows, joined at the right end
foreach y $row_up {
    rect metal1 [expr {[strip 1] + 0.165}] [expr {$y + 5.005}] 42.4 [expr {$y + 5.965}]
    via1 42.2 [expr {$y + 5.485}]
}
rect metal2 42.04 11.785 42.36 34.855
rect metal2 42.04 11.625 $width 11.945

# tail drain tracks on the diffusion centres
set track_t1 {29.215 40.495}
set track_t2 {6.145 17.425 29.215}
foreach {y first last} {6.145 2 30  17.425 2 30  29.215 20 30  29.215 2 18  40.495 2 30} {
    rect metal2 [expr {[strip $first] - 0.2}] [expr {$y - 0.3}] [expr {[strip $last] + 0.2}] [expr {$y + 0.3}]
    for {set k $first} {$k <= $last} {incr k 2} {
        via1 [strip $k] $y
    }
}

# pair rows beside the loads, dummy A B B A dummy on one diffusion with strips 0.59 apart
# A units take their gates above the row and B units below, and the dummies' gates go down to the tap row
set first_x 5.1
set first_y 51.5
set second_x 35.0
set second_y 52.5
proc pair_strip {x k} { expr {$x + 0.59 * ($k - 5)} }

foreach {x y up down dummy name half} [list $first_x $first_y $first_up $first_down $first_dummy m1 4.0 \
        $second_x $second_y $second_up $second_down $second_dummy m2 3.0] {
    place $dummy ${name}d1 [expr {[pair_strip $x 0] + 0.295}] [expr {$y - 0.155}]
    place $up ${name}p1 [pair_strip $x 2] [expr {$y + 0.155}]
    place $down ${name}n1 [pair_strip $x 4] [expr {$y - 0.155}]
    place $down ${name}n2 [pair_strip $x 6] [expr {$y - 0.155}]
    place $up ${name}p2 [pair_strip $x 8] [expr {$y + 0.155}]
    place $dummy ${name}d2 [expr {[pair_strip $x 10] - 0.295}] [expr {$y - 0.155}]

    # gate bars, the upper over both A units, the lower over both B units
    rect metal1 [expr {[pair_strip $x 1] + 0.15}] [expr {$y + $half + 0.14}] \
        [expr {[pair_strip $x 9] - 0.15}] [expr {$y + $half + 0.46}]
    rect metal1 [expr {[pair_strip $x 3] + 0.15}] [expr {$y - $half - 0.46}] \
        [expr {[pair_strip $x 7] - 0.15}] [expr {$y - $half - 0.14}]

    foreach k {0 10} {
        set xd [expr {$k == 0 ? [pair_strip $x 0] + 0.295 : [pair_strip $x 10] - 0.295}]
        rect metal1 [expr {$xd - 0.145}] 46.3 [expr {$xd + 0.145}] [expr {$y - $half - 0.16}]
    }
}

# first pair tracks, t1 on the sources and the dummies' outer strips, then d1n and d1p
# the two drain tracks span the same width, out to the second pair's gate taps
set d1_end [expr {[pair_strip $second_x 4] + 0.2}]
rect metal2 [expr {[pair_strip $first_x 0] - 0.2}] 48.2 [expr {[pair_strip $first_x 10] + 0.2}] 48.8
foreach k {0 1 3 5 7 9 10} { via1 [pair_strip $first_x $k] 48.5 }
rect metal2 [expr {[pair_strip $first_x 2] - 0.2}] 51.8 $d1_end 52.2
rect metal2 [expr {[pair_strip $first_x 2] - 0.2}] 52.8 $d1_end 53.2
foreach k {2 8} { via1 [pair_strip $first_x $k] 52.0 }
foreach k {4 6} { via1 [pair_strip $first_x $k] 53.0 }

# second pair tracks, t2 and then outn and outp out to the right edge
rect metal2 [expr {[pair_strip $second_x 0] - 0.2}] 49.7 [expr {[pair_strip $second_x 10] + 0.2}] 50.3
foreach k {0 1 3 5 7 9 10} { via1 [pair_strip $second_x $k] 50.0 }
set out_start 14.755
rect metal2 $out_start 53.8 $width 54.2
rect metal2 $out_start 54.7 $width 55.1
foreach k {2 8} { via1 [pair_strip $second_x $k] 54.0 }
foreach k {4 6} { via1 [pair_strip $second_x $k] 54.9 }

# d1p and d1n down onto the second pair's gate bars
foreach {x track bar} [list [pair_strip $second_x 2] 53.0 [expr {$second_y + 3.3}] \
        [pair_strip $second_x 4] 52.0 [expr {$second_y - 3.3}]] {
    via2 $x $track
    rect metal3 [expr {$x - 0.15}] [expr {min($track, $bar)}] [expr {$x + 0.15}] [expr {max($track, $bar)}]
    via2 $x $bar
    via1 $x $bar
}

# loads in one row, dummy r2p r1p r1n r2n dummy, bottoms level at 47.3 and 0.48 apart
set load_x {11.625 14.955 18.285 21.615 24.945 28.275}
set second_load_y [expr {47.3 + 4.08}]
set first_load_y [expr {47.3 + 3.2}]
place $second_load rdd1 [lindex $load_x 0] $second_load_y
place $second_load r2p [lindex $load_x 1] $second_load_y
place $first_load r1p [lindex $load_x 2] $first_load_y
place $first_load r1n [lindex $load_x 3] $first_load_y
place $second_load r2n [lindex $load_x 4] $second_load_y
place $second_load rdd2 [lindex $load_x 5] $second_load_y

# dummy loads to the tap row below and the ring above
foreach x [list [lindex $load_x 0] [lindex $load_x 5]] {
    rect metal1 [expr {$x - 1.405}] 46.3 [expr {$x + 1.405}] 47.5
    rect metal1 [expr {$x - 1.405}] 55.3 [expr {$x + 1.405}] 56.4
}

# upper load heads onto the drain tracks
foreach {index y} {1 54.9  2 53.0  3 52.0  4 54.0} {
    via1 [lindex $load_x $index] $y
}

# vdd rail over the lower load heads, up to the top left corner on metal3
rect metal2 8.7 47.6 26.35 49.2
foreach index {1 2 3 4} {
    set x [lindex $load_x $index]
    rect via1 [expr {$x - 1.2}] 47.75 [expr {$x + 1.2}] 49.05
}
rect metal3 8.7 47.6 9.7 56.7
rect metal3 0 55.7 9.7 56.7
rect via2 8.9 47.9 9.5 48.9

# t1 and t2 down to the tail tracks
foreach {x top tracks} [list [pair_strip $first_x 6] 48.5 $track_t1 [pair_strip $second_x 6] 50.0 $track_t2] {
    rect metal3 [expr {$x - 0.3}] [lindex $tracks 0] [expr {$x + 0.3}] $top
    foreach y [concat $top $tracks] { via2 $x $y }
}

# inp and inn from the left edge onto the first pair's gate bars, one mirrored about the other
set x [pair_strip $first_x 4]
foreach {bar edge} [list [expr {$first_y + 4.3}] 52.0 [expr {$first_y - 4.3}] 51.0] {
    via1 $x $bar
    rect metal2 1.04 [expr {$bar - 0.16}] [expr {$x + 0.16}] [expr {$bar + 0.16}]
    rect metal2 1.04 [expr {min($bar, $edge) - 0.16}] 1.36 [expr {max($bar, $edge) + 0.16}]
    rect metal2 0 [expr {$edge - 0.16}] 1.36 [expr {$edge + 0.16}]
}

# pins
pin vdd 1 metal3 0 55.7 0.5 56.7
pin vss 2 metal1 0.05 44.5 0.45 45.5
pin inp 3 metal2 0 51.84 0.5 52.16
pin inn 4 metal2 0 50.84 0.5 51.16
pin outp 5 metal2 [expr {$width - 0.5}] 54.7 $width 55.1
pin outn 6 metal2 [expr {$width - 0.5}] 53.8 $width 54.2
pin nb 7 metal2 [expr {$width - 0.5}] 11.625 $width 11.945

gds write build/layout/ma.gds
quit -noprompt
