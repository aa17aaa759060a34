# resistor line and bypass taps
set segments 100
set segment_length 100
# one entry per switch pair: segments left in circuit after its tap, and its gate port
set bypass {{1 fast} {3 partial}}

# capacitor units
set unit_side 29.6

# floorplan of the p half in um; the n half is its mirror about x = half_width
set half_width 98.5
set field_x 1.0
set field_y 0.5
set cap_x 48.89
set cap_y 50.4
set switch_x 86.0
set switch_y 6.0
set switch_pitch 6.0
set inp_x 88.6

# res_high_po_0p35 generator: column pitch and metal1 end pads, from the cell's lower left corner
set pitch 0.83
set pad_left 0.615
set pad_right 0.865
set pad_low 0.595
set pad_high 2.7

# mim generator, 3 x 3: top plate columns on metal4, from the array centre
set plate_columns {{-47.995 -18.785} {-15.335 13.875} {17.325 46.535}}
set plate_half_height 46.8
set bottom_half_height 46.2

# nfet generator, w 2 nf 1: metal1 strips from the cell's lower left corner
set switch_width 1.58
set source_right 0.685
set drain_left 0.895
set gate_left 0.645
set gate_right 0.935
set strip_middle 1.785
set gate_low 2.945
set gate_high 3.175

load lpf -silent
units microns
drc off
snap internal

proc mirror_x {side x} {
    global half_width
    if {$side eq "n"} {return [expr {2 * $half_width - $x}]}
    return $x
}

proc rect {side layer x1 y1 x2 y2} {
    set a [mirror_x $side $x1]
    set b [mirror_x $side $x2]
    box values [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    paint $layer
}

proc cut {side layer x y size} {
    set half [expr {$size / 2.0}]
    rect $side $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {side name layer x y} {
    set a [mirror_x $side $x]
    box values $a $y $a $y
    label $name c $layer
    port make
}

proc column_x {k} {
    global field_x pitch pad_left pad_right
    return [expr {$field_x + ($pad_left + $pad_right) / 2.0 + $pitch * $k}]
}

foreach side {p n} {
    # resistor field
    if {$side eq "p"} {
        box values $field_x $field_y $field_x $field_y
    } else {
        box values [mirror_x n $field_right] $field_y [mirror_x n $field_right] $field_y
    }
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r$side \
        {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
            [list l $segment_length nx $segments viagl 100 viagr 100]]
    set abutment [instance list abutment r$side]
    set field_top [lindex $abutment 3]
    set field_right [expr {$field_x + [lindex $abutment 2] - [lindex $abutment 0]}]
    set low_pad [list [expr {$field_y + $pad_low}] [expr {$field_y + $pad_high}]]
    set high_pad [list [expr {$field_top - $pad_high}] [expr {$field_top - $pad_low}]]
    set half_pad [expr {($pad_right - $pad_left) / 2.0}]

    # series joins at alternate ends; segment j of the line is column segments - j
    for {set j 1} {$j < $segments} {incr j} {
        set k [expr {$segments - $j}]
        set ends [expr {$j % 2 ? $high_pad : $low_pad}]
        rect $side m1 [expr {[column_x [expr {$k - 1}]] - $half_pad}] [lindex $ends 0] \
            [expr {[column_x $k] + $half_pad}] [lindex $ends 1]
    }

    # capacitor array over the field; the generator puts the array centre 16.93 um left of and 16.2 um below the box
    set centre [mirror_x $side $cap_x]
    box values [expr {$centre + 16.93}] [expr {$cap_y + 16.2}] [expr {$centre + 16.93}] [expr {$cap_y + 16.2}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c$side \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $unit_side l $unit_side nx 3 ny 3]]
    if {$side eq "n"} {
        select cell c$side
        sideways
    }

    # top plate bar below the array, 0.4 um clear of the bottom plate strips
    set plate_bottom [expr {$cap_y - $plate_half_height}]
    set bar_left [expr {$cap_x + [lindex $plate_columns 0 0]}]
    set bar_right [expr {$cap_x + [lindex $plate_columns end 1]}]
    rect $side m4 $bar_left 1.2 $bar_right [expr {$plate_bottom - 0.4}]
    foreach column $plate_columns {
        rect $side m4 [expr {$cap_x + [lindex $column 0]}] [expr {$plate_bottom - 0.6}] \
            [expr {$cap_x + [lindex $column 1]}] [expr {$plate_bottom + 0.5}]
    }

    # output: last segment up to the bar
    set x [column_x 0]
    rect $side m1 [expr {$x - 0.2}] 1.9 [expr {$x + 0.2}] 2.4
    rect $side m2 [expr {$x - 0.24}] 1.95 4.3 2.35
    rect $side m3 3.6 1.5 5.6 2.7
    cut $side via1 $x 2.15 0.26
    cut $side via2 4.0 2.15 0.28
    cut $side via3 5.0 2.1 0.32
    pin $side out$side m2 3.0 2.15

    # input: first segment to the trunk of the switch drains
    set x [column_x [expr {$segments - 1}]]
    set trunk_top [expr {$switch_y + $switch_pitch * ([llength $bypass] - 1) + $strip_middle + 0.2}]
    rect $side m1 [expr {$x - 0.2}] 1.9 [expr {$x + 0.2}] 2.4
    rect $side m2 [expr {$x - 0.24}] 1.95 [expr {$inp_x + 0.2}] 2.35
    rect $side m2 [expr {$inp_x - 0.2}] 0 [expr {$inp_x + 0.2}] $trunk_top
    cut $side via1 $x 2.15 0.26
    pin $side in$side m2 $inp_x 0.2

    # bypass switches, one row each
    set row 0
    foreach entry $bypass {
        lassign $entry left gate
        set y [expr {$switch_y + $switch_pitch * $row}]
        set middle [expr {$y + $strip_middle}]

        set corner [expr {$side eq "p" ? $switch_x : [mirror_x n [expr {$switch_x + $switch_width}]]}]
        box values $corner $y $corner $y
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 m$side$row \
            {*}[dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 2 l 0.15 nf 1}]

        # the unused lower gate contact alone is under metal1's minimum area
        rect $side m1 [expr {$switch_x + $gate_left}] [expr {$y + 0.2}] [expr {$switch_x + $gate_right}] [expr {$y + 0.625}]

        # substrate ring to the field's ring
        rect $side li [expr {$field_right - 0.05}] [expr {$y + 0.3}] [expr {$switch_x + 0.05}] [expr {$y + 0.7}]

        # tap to source; the join lies at the top of the field for an odd segment count before it
        set tap_x [expr {([column_x $left] + [column_x [expr {$left - 1}]]) / 2.0}]
        if {($segments - $left) % 2} {
            rect $side m1 [expr {$tap_x - 0.15}] [expr {$middle - 0.2}] [expr {$tap_x + 0.15}] \
                [expr {[lindex $high_pad 0] + 0.2}]
        } else {
            rect $side m1 [expr {$tap_x - 0.15}] [expr {[lindex $low_pad 1] - 0.2}] \
                [expr {$tap_x + 0.15}] [expr {$middle + 0.2}]
        }
        rect $side m1 [expr {$tap_x - 0.2}] [expr {$middle - 0.2}] [expr {$tap_x + 0.2}] [expr {$middle + 0.2}]
        rect $side m2 [expr {$tap_x - 0.2}] [expr {$middle - 0.2}] [expr {$switch_x - 0.4}] [expr {$middle + 0.2}]
        rect $side m1 [expr {$switch_x - 0.9}] [expr {$middle - 0.2}] [expr {$switch_x + $source_right}] [expr {$middle + 0.2}]
        cut $side via1 $tap_x $middle 0.26
        cut $side via1 [expr {$switch_x - 0.6}] $middle 0.26

        # drain to the input trunk
        rect $side m1 [expr {$switch_x + $drain_left}] [expr {$middle - 0.2}] [expr {$inp_x + 0.3}] [expr {$middle + 0.2}]
        cut $side via1 $inp_x $middle 0.26

        # gate line across the centre, lead down to the lower edge
        rect $side m1 [expr {$switch_x + $gate_left}] [expr {$y + $gate_low}] $half_width [expr {$y + $gate_high}]
        if {$side eq "p"} {
            set lead_x [expr {$half_width + 0.9 * $row}]
            set gate_y [expr {$y + ($gate_low + $gate_high) / 2.0}]
            rect p m1 [expr {$lead_x - 0.2}] [expr {$gate_y - 0.25}] [expr {$lead_x + 0.2}] [expr {$gate_y + 0.25}]
            rect p m2 [expr {$lead_x - 0.2}] 0 [expr {$lead_x + 0.2}] [expr {$gate_y + 0.25}]
            cut p via1 $lead_x $gate_y 0.26
            pin p $gate m2 $lead_x 0.2
        }
        incr row
    }

    # field ring to the vss spine
    foreach y {30 60 85} {
        rect $side m1 [expr {$field_right - 0.1}] $y $half_width [expr {$y + 0.5}]
    }
}

# vss spine on the centre line, and one metal3 bottom plate under both arrays
set spine_low [expr {$switch_y + $switch_pitch * [llength $bypass] + 8}]
rect p m1 [expr {$half_width - 0.6}] $spine_low [expr {$half_width + 0.6}] 92
rect p m2 [expr {$half_width - 0.6}] $spine_low [expr {$half_width + 0.6}] 92
rect p m3 0.5 [expr {$cap_y - $bottom_half_height}] [expr {2 * $half_width - 0.5}] [expr {$cap_y + $bottom_half_height}]
rect p via1 [expr {$half_width - 0.3}] [expr {$spine_low + 1}] [expr {$half_width + 0.3}] 50
rect p via2 [expr {$half_width - 0.3}] 55 [expr {$half_width + 0.3}] 90
pin p vss m1 $half_width [expr {$spine_low + 0.5}]

select top cell
gds write build/layout/lpf.gds
quit -noprompt
