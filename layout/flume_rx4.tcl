# the generators need a box, which batch mode does not start with
box values 0 0 0 0

# the drawn macro as written, and the shared reference with its device cells renamed after it
gds readonly true
gds read build/layout/flume_rx.gds
gds readonly false
gds read build/layout/refshare.gds
foreach child [cellname list children refshare] {
    cellname rename $child refshare_$child
}

load flume_rx4 -silent
source layout/procs.tcl
source layout/wires.tcl

# Each channel is turned a quarter turn counter-clockwise, so that its inputs face the bottom edge,
# its outputs the top and its reference, power-down and clock the gap on its right. A point (x, y)
# of the macro lands at (x0 + 202.005 - y, y0 + x).
set macro_width 202.005
set macro_height 258.0
proc channel {name x0 y0} {
    getcell flume_rx 270 child 0 0 parent [format %.3fum [expr {$x0 + $::macro_width}]] [format %.3fum $y0]
    identify $name
}

# channel row above the track channel and the rails, the reference between the middle two
set row_y 55.5
set gap 8.0
set reference_width 54.0
set left [list 4.0]
lappend left [expr {[lindex $left 0] + $macro_width + $gap}]
set reference_x [expr {[lindex $left 1] + $macro_width + $gap}]
lappend left [expr {$reference_x + $reference_width + $gap}]
lappend left [expr {[lindex $left 2] + $macro_width + $gap}]
set width [expr {[lindex $left 3] + $macro_width + $gap}]
set height [expr {$row_y + $macro_height + 2.0}]
set reference_y [expr {$row_y + 1.0}]

foreach k {1 2 3 4} x0 $left {
    channel xch$k $x0 $row_y
}
place refshare xref $reference_x $reference_y

# tracks on m2 under the row, every riser on m3
set track_ibias 43.0
set track_clk 44.0
foreach k {1 2 3 4} {
    set track_pd$k [expr {44.0 + $k}]
    set track_copy$k [expr {48.0 + $k}]
}

# The rails lie one over the other along the bottom, vdd on m5 and vss on m3. They are 40 um wide
# because with 4.2 mA a channel the far channel sits about 6 mV below the vdd pin and 11 mV above
# the vss pin, both on the left edge.
set rail_low 1.0
set rail_high 41.0
rect metal5 0 $rail_low $width $rail_high
rect metal3 0 $rail_low $width $rail_high
set pad_low 54.0

foreach k {1 2 3 4} x0 $left {
    set right [expr {$x0 + $macro_width}]

    # vdd from the channel's m4 pin down to the m5 rail, every wire overlapping its pin by 0.3
    set vdd_x1 [expr {$right - 15.3}]
    set vdd_x2 [expr {$right - 11.65}]
    rect metal4 $vdd_x1 $rail_low $vdd_x2 [expr {$row_y + 0.3}]
    rect via4 [expr {$vdd_x1 + 0.3}] [expr {$rail_low + 0.3}] [expr {$vdd_x2 - 0.3}] [expr {$rail_high - 0.3}]

    # inputs straight down to the bottom edge, outputs straight up to the top
    set ina_x$k [expr {$right - 5.0}]
    set inb_x$k [expr {$right - 9.58}]
    set outp_x$k [expr {$right - 85.0}]
    set outn_x$k [expr {$right - 86.5}]
    set top [expr {$row_y + $macro_height - 0.3}]
    rect metal4 [expr {[set ina_x$k] - 0.2}] 0 [expr {[set ina_x$k] + 0.2}] [expr {$row_y + 0.3}]
    rect metal4 [expr {[set inb_x$k] - 0.2}] 0 [expr {[set inb_x$k] + 0.2}] [expr {$row_y + 0.3}]
    rect metal4 [expr {[set outp_x$k] - 0.2}] $top [expr {[set outp_x$k] + 0.2}] $height
    rect metal4 [expr {[set outn_x$k] - 0.2}] $top [expr {[set outn_x$k] + 0.2}] $height

    # vss from the channel's m2 plane through a pad and an m3 strap down to the rail
    rect metal2 [expr {$right - 15.9}] $pad_low [expr {$right - 0.5}] [expr {$row_y + 0.3}]
    rect metal3 [expr {$right - 15.9}] [expr {$rail_high - 0.5}] [expr {$right - 0.5}] $row_y
    rect via2 [expr {$right - 15.7}] [expr {$pad_low + 0.2}] [expr {$right - 0.7}] [expr {$row_y - 0.2}]

    # reference, power-down and clock out of the right side and down the gap to their tracks
    set ibias_y [expr {$row_y + 122.835}]
    set pd_y [expr {$row_y + 236.59}]
    set clk_y [expr {$row_y + 237.51}]
    hwire metal3 $ibias_y $right [expr {$right + 2.0}]
    vwire metal3 [expr {$right + 2.0}] $ibias_y [set track_copy$k] 0.3
    via2 [expr {$right + 2.0}] [set track_copy$k]
    hwire metal3 $pd_y $right [expr {$right + 3.0}] 0.3
    vwire metal3 [expr {$right + 3.0}] $pd_y [set track_pd$k] 0.3
    via2 [expr {$right + 3.0}] [set track_pd$k]
    hwire metal3 $clk_y $right [expr {$right + 4.0}] 0.3
    vwire metal3 [expr {$right + 4.0}] $clk_y $track_clk 0.3
    via2 [expr {$right + 4.0}] $track_clk
    hwire metal2 [set track_pd$k] [expr {$right + 3.0}] $width
    set ibias_x$k [expr {$right + 2.0}]
}
set clk_x [expr {[lindex $left 0] + $macro_width + 4.0}]
hwire metal2 $track_clk $clk_x $width

# copy lines from the reference's bottom edge to each channel's ibias riser
foreach k {1 2 3 4} dx {22.0 24.0 30.0 32.0} {
    set x [expr {$reference_x + $dx}]
    vwire metal3 $x $reference_y [set track_copy$k] 0.3
    via2 $x [set track_copy$k]
    hwire metal2 [set track_copy$k] $x [set ibias_x$k]
}
set ibias_x [expr {$reference_x + 18.71}]
vwire metal3 $ibias_x $reference_y $track_ibias 0.3
via2 $ibias_x $track_ibias
hwire metal2 $track_ibias $ibias_x $width

# the reference's vss ring down to the rail, its vdd around its right side and down on m4
rect metal2 [expr {$reference_x + 1.0}] $pad_low [expr {$reference_x + 6.0}] [expr {$reference_y + 0.45}]
foreach dx {1.5 2.5 3.5 4.5 5.5} {
    via1 [expr {$reference_x + $dx}] [expr {$reference_y + 0.25}]
}
rect metal3 [expr {$reference_x + 1.0}] [expr {$rail_high - 0.5}] [expr {$reference_x + 6.0}] $row_y
rect via2 [expr {$reference_x + 1.2}] [expr {$pad_low + 0.2}] [expr {$reference_x + 5.8}] [expr {$row_y - 0.2}]
set turn_y [expr {$reference_y + 36.5}]
set vdd_x [expr {$reference_x + $reference_width + 3.0}]
vwire metal3 [expr {$reference_x + 27.0}] [expr {$reference_y + 34.4}] $turn_y 0.3
hwire metal3 $turn_y [expr {$reference_x + 27.0}] $vdd_x 0.3
via3 $vdd_x $turn_y
rect metal4 [expr {$vdd_x - 2.0}] [expr {$rail_low}] [expr {$vdd_x + 0.2}] [expr {$turn_y + 0.2}]
rect via4 [expr {$vdd_x - 1.7}] [expr {$rail_low + 0.3}] [expr {$vdd_x - 0.1}] [expr {$rail_high - 0.3}]

# pins: inputs on the bottom edge, outputs on the top, reference, clock and power-down on the right
pin vdd 1 metal5 0 $rail_low 0.5 $rail_high
pin vss 2 metal3 0 $rail_low 0.5 $rail_high
set index 3
foreach k {1 2 3 4} {
    foreach {name edge} {ina bottom inb bottom outp top outn top} {
        set x [set ${name}_x$k]
        if {$edge eq "bottom"} {
            pin $name$k $index metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
        } else {
            pin $name$k $index metal4 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
        }
        incr index
    }
    set y [set track_pd$k]
    pin pd$k $index metal2 [expr {$width - 0.5}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    incr index
}
pin ibias $index metal2 [expr {$width - 0.5}] [expr {$track_ibias - 0.2}] $width [expr {$track_ibias + 0.2}]
pin clk [expr {$index + 1}] metal2 [expr {$width - 0.5}] [expr {$track_clk - 0.2}] $width [expr {$track_clk + 0.2}]

box values 0 0 [format %.3fum $width] [format %.3fum $height]
gds write build/layout/flume_rx4.gds
quit -noprompt
