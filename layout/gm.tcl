load gm
box values 0 0 0 0
units microns

set pitch 0.79

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# metal1 to metal2 via on a 0.23 um strip
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# local interconnect up to metal2
proc strip_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc pfet {name w nf guard cx cy {vias 100}} {
    set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
        [list w $w l 0.5 nf $nf guard $guard viasrc $vias viadrn $vias]]
    box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$params
    select cell $name
    set bbox [box values]
    set x [expr {$cx - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
    set y [expr {$cy - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# strip k and finger j of a 34-finger row centred on x = 0
proc strip_x {k} { expr {($k - 17) * $::pitch} }
proc finger_x {j} { expr {($j - 16.5) * $::pitch} }

# pair rows, dummy rows above and below
# The pair rows keep their source and drain strips in local interconnect, with one
# contact up to metal2 per strip, which halves the drains' coupling to the tail.
set row_y {10.1 -10.1}
set row_groups {{p n n p} {n p p n}}
set dummy_y 21.6
pfet row1 18 34 0 0 [lindex $row_y 0] 0
pfet row2 18 34 0 0 [lindex $row_y 1] 0
pfet dummy1 1 34 0 0 $dummy_y
pfet dummy2 1 34 0 0 [expr {-$dummy_y}]

# pair well and its tie ring on the tail
set ring_x 14.3
set ring_y 23.1
rect nwell [expr {-$ring_x - 0.265}] [expr {-$ring_y - 0.265}] \
    [expr {$ring_x + 0.265}] [expr {$ring_y + 0.265}]
box values [format %.3fum -$ring_x] [format %.3fum -$ring_y] \
    [format %.3fum $ring_x] [format %.3fum $ring_y]
units internal
sky130::nwell_draw
units microns

# dummy rows shorted on metal1, tied to the ring
foreach side {1 -1} {
    set inner [expr {$side * ($dummy_y - 0.935)}]
    set outer [expr {$side * ($ring_y + 0.145)}]
    rect metal1 -13.545 [expr {min($inner, $outer)}] 13.545 [expr {max($inner, $outer)}]
    foreach x {-12 -6 0 6 12} {
        rect mcon [expr {$x - 0.085}] [expr {$side * $ring_y - 0.085}] \
            [expr {$x + 0.085}] [expr {$side * $ring_y + 0.085}]
    }
    via1 0 [expr {$side * $dummy_y}]
    via2 0 [expr {$side * $dummy_y}]
}

# track heights in each row: outa above the tail, outb below
set track_outa 3.0
set track_outb -3.0
set strap_outa {-16.1 -15.5}
set strap_inp {-17.3 -16.7}

foreach yr $row_y groups $row_groups {
    set side [expr {$yr > 0 ? 1 : -1}]

    # sources, drains and the row ends' dummy fingers
    for {set k 0} {$k <= 34} {incr k} {
        set x [strip_x $k]
        if {$k % 2 == 1 || $k == 0 || $k == 34} {
            strip_via $x $yr
        } elseif {[lindex $groups [expr {($k - 2) / 8}]] eq "p"} {
            strip_via $x [expr {$yr + $track_outb}]
        } else {
            strip_via $x [expr {$yr + $track_outa}]
        }
    }
    rect metal2 -13.6 [expr {$yr - 0.2}] 13.6 [expr {$yr + 0.2}]
    rect metal2 [lindex $strap_outa 0] [expr {$yr + $track_outa - 0.2}] \
        13.6 [expr {$yr + $track_outa + 0.2}]
    rect metal2 -13.6 [expr {$yr + $track_outb - 0.2}] \
        [expr {-[lindex $strap_outa 0]}] [expr {$yr + $track_outb + 0.2}]
    via2 0 $yr

    # end dummies' gates to their outer strips, on the outer side
    set pad_in [expr {$yr + $side * 9.205}]
    set pad_out [expr {$yr + $side * 9.435}]
    foreach {k j} {0 0 34 33} {
        set xs [strip_x $k]
        set xf [finger_x $j]
        rect mcon [expr {$xs - 0.085}] [expr {min($yr + $side * 8.75, $yr + $side * 8.92)}] \
            [expr {$xs + 0.085}] [expr {max($yr + $side * 8.75, $yr + $side * 8.92)}]
        rect metal1 [expr {$xs - 0.115}] [expr {min($yr + $side * 8.69, $pad_out)}] \
            [expr {$xs + 0.115}] [expr {max($yr + $side * 8.69, $pad_out)}]
        rect metal1 [expr {min($xs - 0.115, $xf - 0.23)}] [expr {min($pad_in, $pad_out)}] \
            [expr {max($xs + 0.115, $xf + 0.23)}] [expr {max($pad_in, $pad_out)}]
    }

    # gate bars: p groups to the outer inp track, n groups to the middle inn track
    for {set g 0} {$g < 4} {incr g} {
        set x1 [expr {[finger_x [expr {8 * $g + 1}]] - 0.23}]
        set x2 [expr {[finger_x [expr {8 * $g + 8}]] + 0.23}]
        if {[lindex $groups $g] eq "p"} {
            set y1 [expr {$yr + $side * 9.205}]
            set y2 [expr {$yr + $side * 10.2}]
        } else {
            set y1 [expr {$yr - $side * 9.435}]
            set y2 0
        }
        rect metal1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    }
    rect metal1 [lindex $strap_inp 0] [expr {$yr + $side * 9.7}] \
        12.475 [expr {$yr + $side * 10.2}]
    via1 -17.0 [expr {$yr + $side * 9.95}]
}
rect metal1 -12.475 -0.25 17.3 0.25

# drains to outa on the left and outb on the right, inputs beyond them
rect metal2 [lindex $strap_outa 0] -7.3 [lindex $strap_outa 1] 13.3
rect metal2 [expr {-[lindex $strap_outa 1]}] -13.3 [expr {-[lindex $strap_outa 0]}] 7.3
rect metal2 [lindex $strap_inp 0] -20.35 [lindex $strap_inp 1] 20.35
via1 17.0 0
rect metal2 16.7 -0.5 17.3 0.5

# tail device in its own well at vdd, below the pair
set tail_y -31.0
pfet tail 10 30 1 0 $tail_y
for {set k 0} {$k <= 30} {incr k} {
    set x [expr {($k - 15) * $pitch}]
    if {$k % 2 == 0} {
        via1 $x [expr {$tail_y - 2.5}]
    } else {
        via1 $x [expr {$tail_y + 2.5}]
    }
}
rect metal2 -11.3 [expr {$tail_y + 2.3}] 11.3 [expr {$tail_y + 2.7}]
rect metal2 -12.95 [expr {$tail_y - 2.7}] 12.95 [expr {$tail_y - 2.3}]
via2 0 [expr {$tail_y + 2.5}]
foreach x {-12.42 12.42} {
    rect mcon [expr {$x - 0.085}] [expr {$tail_y - 2.585}] [expr {$x + 0.085}] [expr {$tail_y - 2.415}]
    via1 $x [expr {$tail_y - 2.5}]
}
rect metal1 -11.685 [expr {$tail_y + 5.205}] 11.685 [expr {$tail_y + 5.6}]

# tail strap from the dummy rows through both pair rows to the tail device
rect metal3 -0.3 [expr {$tail_y + 2.2}] 0.3 [expr {$dummy_y + 0.3}]

# substrate ring
box values -18.1um -37.7um 18.1um 24.0um
units internal
sky130::subconn_guard_draw
units microns
rect mcon -0.085 -37.785 0.085 -37.615
rect metal1 -0.3 -37.845 0.3 -37.555

# ports
port_label vdd metal2 -12.95 [expr {$tail_y - 2.7}] -12.55 [expr {$tail_y - 2.3}]
port_label vss metal1 -0.3 -37.845 0.3 -37.555
port_label inp metal2 [lindex $strap_inp 0] -0.3 [lindex $strap_inp 1] 0.3
port_label inn metal2 16.7 -0.5 17.3 0.5
port_label outa metal2 [lindex $strap_outa 0] 2.7 [lindex $strap_outa 1] 3.3
port_label outb metal2 [expr {-[lindex $strap_outa 1]}] -3.3 [expr {-[lindex $strap_outa 0]}] -2.7
port_label pb metal1 -0.4 [expr {$tail_y + 5.205}] 0.4 [expr {$tail_y + 5.6}]

gds write build/layout/gm.gds
quit -noprompt
