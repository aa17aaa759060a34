# the generators need a box, which batch mode does not start with
box values 0 0 0 0
load buf

source layout/procs.tcl

# the n side is the p side mirrored about the centre line
proc mirror {x} { expr {2 * $::cx - $x} }

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x1] $y1 [mirror $x2] $y2
}

proc via1_both {x y} {
    via1 $x $y
    via1 [mirror $x] $y
}

# device cells
set sink_low [device sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 26 guard 0 topc 1 botc 0}]
set sink_high [device sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 26 guard 0 topc 0 botc 1}]
set follower [device sky130_fd_pr__nfet_01v8 {w 3.75 l 0.15 nf 4 guard 0}]
set switch [device sky130_fd_pr__pfet_01v8 {w 6 l 0.15 nf 4 guard 0}]
set pulldown [device sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0}]

# sink halves left and right, with the followers, switches and pull-downs in a column between them
set cx 25.93
set width [expr {2 * $cx}]
set height 23.08
set column_x [expr {$cx - 1.7}]
set pulldown_x [expr {$column_x + 0.475}]
set pulldown_y 1.6
set follower_y 5.1
set switch_y 11.15

# sink rows of 26 fingers of 10/0.5 per half, an end dummy at each side
# row 1 is contacted above and row 2 below, so both gate rows meet on the nbs bar between them
set half_x [expr {$cx - 14.665}]
set row_y {6.055 17.025}
set pitch 0.79
set nbs_y 11.54

# matching tracks span the full width, with outp the outer one in each row
set track_outp {4.0 19.08}
set track_outn {5.6 17.48}
set strap_x 1.3

proc strip_x {k} { expr {$::half_x - 10.27 + $::pitch * $k} }
proc finger_x {j} { expr {$::half_x - 9.875 + $::pitch * $j} }

# groups of 12 fingers from the outer end, repeated in the right half, so that each row is common-centroid
set row_groups {{p n} {n p}}

place $sink_low mk1l $half_x [lindex $row_y 0]
place $sink_low mk1r [mirror $half_x] [lindex $row_y 0] 1
place $sink_high mk2l $half_x [lindex $row_y 1]
place $sink_high mk2r [mirror $half_x] [lindex $row_y 1] 1

foreach yr $row_y groups $row_groups side {-1 1} {
    # sources out to the nearer ring, drains onto the row's tracks
    set diff_edge [expr {$yr + $side * 5.155}]
    set ring_edge [expr {$side < 0 ? 0.05 : $height - 0.05}]
    set pad_near [expr {$yr - $side * 5.005}]
    set pad_far [expr {$yr - $side * 5.235}]
    set strip_end [expr {$yr - $side * 4.845}]

    for {set k 0} {$k <= 26} {incr k} {
        set x [strip_x $k]
        if {$k % 2 == 1 || $k == 0 || $k == 26} {
            both metal1 [expr {$x - 0.115}] $diff_edge [expr {$x + 0.115}] $ring_edge
        } elseif {[lindex $groups [expr {($k - 2) / 12}]] eq "p"} {
            via1_both $x [lindex $track_outp [expr {$side > 0}]]
        } else {
            via1_both $x [lindex $track_outn [expr {$side > 0}]]
        }
    }

    # end dummies' gates to their outer strips
    foreach {k j} {0 0 26 25} {
        set xs [strip_x $k]
        set xf [finger_x $j]
        both metal1 [expr {$xs - 0.115}] $strip_end [expr {$xs + 0.115}] $pad_far
        both metal1 [expr {min($xs - 0.115, $xf - 0.23)}] $pad_near \
            [expr {max($xs + 0.115, $xf + 0.23)}] $pad_far
    }
}

# nbs bar over both gate rows, on metal2 across the column and out to both side edges
set bar_low [expr {[lindex $row_y 0] + 5.005}]
set bar_high [expr {[lindex $row_y 1] - 5.005}]
both metal1 [expr {[finger_x 1] - 0.23}] $bar_low [expr {[finger_x 24] + 0.23}] $bar_high
foreach j {3 9 15 21} { via1_both [finger_x $j] $nbs_y }
rect metal2 0 [expr {$nbs_y - 0.185}] $width [expr {$nbs_y + 0.185}]

# output tracks, and straps on metal3 from both rows up to the top edge
foreach y [concat $track_outp $track_outn] {
    rect metal2 [expr {$strap_x - 0.185}] [expr {$y - 0.185}] [expr {$width - $strap_x + 0.185}] [expr {$y + 0.185}]
}
foreach y $track_outp { via2 $strap_x $y }
foreach y $track_outn { via2 [mirror $strap_x] $y }
rect metal3 [expr {$strap_x - 0.15}] [lindex $track_outp 0] [expr {$strap_x + 0.15}] $height
rect metal3 [expr {[mirror $strap_x] - 0.15}] [lindex $track_outn 0] [expr {[mirror $strap_x] + 0.15}] $height

# column devices, the n side flipped
place $pulldown mop $pulldown_x $pulldown_y
place $pulldown mon [mirror $pulldown_x] $pulldown_y 1
place $follower mfp $column_x $follower_y
place $follower mfn [mirror $column_x] $follower_y 1
place $switch msp $column_x $switch_y
place $switch msn [mirror $column_x] $switch_y 1

# gate bars above and below the followers and switches, joined on the outer side
set join_left [expr {$column_x - 1.6}]
set join_right [expr {$column_x - 1.37}]
foreach {yc pad_low pad_high} [list $follower_y 2.265 2.035 $switch_y 3.435 3.205] {
    both metal1 $join_left [expr {$yc - $pad_low}] [expr {$column_x + 0.385}] [expr {$yc - $pad_high}]
    both metal1 $join_left [expr {$yc + $pad_high}] [expr {$column_x + 0.865}] [expr {$yc + $pad_low}]
    both metal1 $join_left [expr {$yc - $pad_low}] $join_right [expr {$yc + $pad_low}]
}

# n-well over both switches with a tap column between them, on vdd
rect nwell [expr {$column_x - 1.285}] [expr {$switch_y - 3.5}] [mirror [expr {$column_x - 1.285}]] [expr {$switch_y + 3.5}]
rect nsd [expr {$cx - 0.205}] [expr {$switch_y - 3.0}] [expr {$cx + 0.205}] [expr {$switch_y + 3.0}]
rect nsc [expr {$cx - 0.085}] [expr {$switch_y - 2.9}] [expr {$cx + 0.085}] [expr {$switch_y + 2.9}]
rect locali [expr {$cx - 0.125}] [expr {$switch_y - 2.98}] [expr {$cx + 0.125}] [expr {$switch_y + 2.98}]
rect mcon [expr {$cx - 0.085}] [expr {$switch_y - 2.9}] [expr {$cx + 0.085}] [expr {$switch_y + 2.9}]
rect metal1 [expr {$cx - 0.115}] [expr {$switch_y - 2.98}] [expr {$cx + 0.115}] [expr {$switch_y + 2.98}]

# switch sources and tap on the vdd bar, down to the bottom edge on metal3
set vdd_y [expr {$switch_y + 2.5}]
foreach dx {-0.96 0 0.96} { via1_both [expr {$column_x + $dx}] $vdd_y }
via1 $cx $vdd_y
rect metal2 [expr {$column_x - 1.12}] [expr {$vdd_y - 0.185}] [mirror [expr {$column_x - 1.12}]] [expr {$vdd_y + 0.185}]
via2 $cx $vdd_y
rect metal3 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] $vdd_y

# follower drains to switch drains, strip by strip, joined between the devices
set drain_low 6.6
set drain_high [expr {$switch_y - 2.5}]
foreach dx {-0.48 0.48} {
    via1_both [expr {$column_x + $dx}] $drain_low
    via1_both [expr {$column_x + $dx}] $drain_high
    both metal2 [expr {$column_x + $dx - 0.16}] $drain_low [expr {$column_x + $dx + 0.16}] $drain_high
}
both metal2 [expr {$column_x - 0.64}] 7.4 [expr {$column_x + 0.64}] 7.72

# follower sources onto their own output track
foreach dx {-0.96 0 0.96} {
    via1 [expr {$column_x + $dx}] [lindex $track_outp 0]
    via1 [mirror [expr {$column_x + $dx}]] [lindex $track_outn 0]
}

# inputs from the bottom edge onto the lower follower gate bars
set input_x [expr {$column_x - 1.485}]
set input_y 2.75
foreach x [list $input_x [mirror $input_x]] {
    via1 $x $input_y
    via2 $x $input_y
    rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $input_y
}

# pull-down drains up to the followers' inner source strips, sources down to the ring
set drain_jog [expr {$column_x + 0.845}]
both metal1 [expr {$pulldown_x + 0.105}] [expr {$pulldown_y + 0.25}] [expr {$drain_jog + 0.23}] [expr {$pulldown_y + 0.5}]
both metal1 $drain_jog [expr {$pulldown_y + 0.25}] [expr {$drain_jog + 0.23}] [expr {$follower_y - 1.875}]
both metal1 [expr {$pulldown_x - 0.565}] 0.05 [expr {$pulldown_x - 0.335}] [expr {$pulldown_y + 0.15}]

# the unused upper gate contact is widened, because alone it is under metal1's minimum area
both metal1 [expr {$pulldown_x - 0.145}] [expr {$pulldown_y + 0.66}] [expr {$pulldown_x + 0.145}] [expr {$pulldown_y + 0.98}]

# pd to the pull-down gates on metal2, up on metal3 to the switch gates
set pd_y 0.78
set pd_x [expr {$column_x - 2.15}]
via1_both $pulldown_x $pd_y
rect metal2 [expr {$pd_x - 0.185}] [expr {$pd_y - 0.185}] [mirror [expr {$pd_x - 0.185}]] [expr {$pd_y + 0.185}]
foreach x [list $pd_x [mirror $pd_x]] {
    via2 $x $pd_y
    via2 $x 10.8
    via1 $x 10.8
    rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 10.8
}
both metal1 [expr {$pd_x - 0.16}] 10.64 $join_right 10.96

# substrate ring
substrate_ring $width $height

# pins
pin vdd 1 metal3 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] 0.5
pin vss 2 metal1 1.0 0.05 2.0 0.45
pin inp 3 metal3 [expr {$input_x - 0.15}] 0 [expr {$input_x + 0.15}] 0.5
pin inn 4 metal3 [expr {[mirror $input_x] - 0.15}] 0 [expr {[mirror $input_x] + 0.15}] 0.5
pin outp 5 metal3 [expr {$strap_x - 0.15}] [expr {$height - 0.5}] [expr {$strap_x + 0.15}] $height
pin outn 6 metal3 [expr {[mirror $strap_x] - 0.15}] [expr {$height - 0.5}] [expr {[mirror $strap_x] + 0.15}] $height
pin nbs 7 metal2 0 [expr {$nbs_y - 0.185}] 0.5 [expr {$nbs_y + 0.185}]
pin pd 8 metal3 [expr {$pd_x - 0.15}] 0 [expr {$pd_x + 0.15}] 0.5

gds write build/layout/buf.gds
quit -noprompt
