# the generators need a box, which batch mode does not start with
box values 0 0 0 0
load bias

source layout/procs.tcl

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# a device with its gate contacted on one side only sits off its origin; place by the diffusion's centre
proc place_top {cell name type x y} {
    place $cell $name $x [expr {$y + ($type eq "p" ? 0.18 : 0.155)}]
}

proc place_bottom {cell name type x y} {
    place $cell $name $x [expr {$y - ($type eq "p" ? 0.18 : 0.155)}]
}

# device cells
set mirror_row [device sky130_fd_pr__pfet_01v8 {w 10 l 0.5 nf 42 guard 0}]
set pb_diode [device sky130_fd_pr__pfet_01v8 {w 10 l 0.5 nf 4 guard 0}]
set nb_pair [device sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 6 guard 0 topc 1 botc 0}]
set nb_dummy [device sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}]
set nbs_diode [device sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 6 guard 0 topc 1 botc 0}]
set nbt_diode [device sky130_fd_pr__nfet_01v8 {w 6 l 2 nf 1 guard 0 topc 1 botc 0}]
set replica [device sky130_fd_pr__nfet_01v8 {w 3.5 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set copy_switch [device sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set off_switch [device sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set inverter_n [device sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set shift_device [device sky130_fd_pr__nfet_01v8 {w 1 l 1 nf 1 guard 0 topc 1 botc 0}]
set shift_switch [device sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set pull_up [device sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set inverter_p [device sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set gate_switch [device sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set hold_copy [device sky130_fd_pr__res_high_po_1p41 {w 1.41 l 20.525 nx 8 guard 0}]
set shift_resistor [device sky130_fd_pr__res_high_po_1p41 {w 1.41 l 20 nx 1 guard 0}]

set width 40.0
set height 51.5

# resistor field: rdeg, four rhold segments, four rcopy segments, rshift, at the generator's 1.89 pitch
set res_y 13.55
set res_pitch 1.89
set rdeg_x 1.7
set rshift_x 18.71
place $shift_resistor xrdeg $rdeg_x $res_y
place $hold_copy xrhc 10.205 $res_y
place $shift_resistor xrshift $rshift_x $res_y
proc segment_x {i} { expr {3.59 + 1.89 * $i} }

# series joins; rhold runs A1 to A4 and rcopy B4 to B1, both ends of each at the bottom
set low_head {1.2375 3.3425}
set high_head {23.7575 25.8625}
foreach {i j ends} [list 0 1 $high_head 1 2 $low_head 2 3 $high_head \
        4 5 $high_head 5 6 $low_head 6 7 $high_head] {
    rect metal1 [expr {[segment_x $i] - 0.655}] [lindex $ends 0] [expr {[segment_x $j] + 0.655}] [lindex $ends 1]
}

# vhold joins rdeg's foot to rhold's top end; rhold's far end drops to the ring
rect metal1 [expr {$rdeg_x - 0.655}] 1.5 [expr {[segment_x 0] + 0.655}] 3.3425
rect metal1 [expr {[segment_x 3] - 0.655}] 0.05 [expr {[segment_x 3] + 0.655}] 1.3

# tracks along the foot of the field
via1 [segment_x 4] 1.6
hwire metal2 [segment_x 4] 25.22 1.6
via1 [segment_x 7] 2.9
hwire metal2 [segment_x 7] 22.18 2.9
stack $rshift_x 2.2
hwire metal2 $rshift_x 21.42 2.2
vwire metal3 $rshift_x 0 2.2
stack $rdeg_x 3.2
vwire metal3 $rdeg_x 3.2 3.9
rect metal3 0 3.75 20.98 4.05

# replica and copy side by side, sources left, gates joined on rgate
set pair_y 3.6
place_top $replica xmrep n 21.2 $pair_y
place_top $replica xmcopy n 22.4 $pair_y
rect metal1 21.055 5.51 22.545 5.8
stack 20.98 3.9
via1 21.42 2.2
via1 22.18 2.9
stack 22.62 4.6
stack 21.8 5.65

# rgate up to xrshift's head, the shift device and the gate-line switch
vwire metal3 21.8 5.65 31.8
rect metal3 [expr {$rshift_x - 0.15}] 24.35 21.95 24.65
stack $rshift_x 24.5

# pc from the copy's drain to the mirror rows
vwire metal3 22.62 4.6 49.9

# copy switch, two single fingers, sources to the ring
foreach {name x} {xmsw1 24.0 xmsw2 25.0} {
    place_top $copy_switch $name n $x 3.75
    rect metal1 [expr {$x - 0.335}] 0.3 [expr {$x - 0.105}] 1.25
    via1 [expr {$x + 0.22}] 1.6
}
rect metal1 23.855 6.41 25.145 6.7
via1 24.5 6.55
hwire metal2 24.5 30.52 6.55
via2 30.52 6.55

# power-down pulls and the pd inverter's nfet, pd on one bar
set pull_x {26.3 27.3 28.3 29.3}
foreach name {xmnoff xmnsoff xmntoff xmcgoff} x $pull_x {
    place_top $off_switch $name n $x 2.0
}
place_top $inverter_n xmin n 30.3 2.25
foreach x [concat $pull_x 30.3] {
    rect metal1 [expr {$x - 0.335}] 0.3 [expr {$x - 0.105}] 2.0
}
foreach x {26.52 27.52 28.52 29.52} {
    stack $x 2.0
}
stack 30.52 2.25
rect metal1 26.155 2.66 31.46 2.95
stack 31.3 2.8
rect metal2 31.14 2.64 $width 2.96

# substrate tap rows under the diode rows, tied to the right side of the ring
foreach {y1 y2} {7.4 7.8 13.3 13.7} {
    rect psd 20.0 $y1 $width $y2
    rect locali 20.05 [expr {$y1 + 0.05}] $width [expr {$y2 - 0.05}]
    rect metal1 20.05 [expr {$y1 + 0.05}] $width [expr {$y2 - 0.05}]
    rect psc 20.2 [expr {$y1 + 0.115}] 39.3 [expr {$y2 - 0.115}]
    rect mcon 20.2 [expr {$y1 + 0.115}] 39.3 [expr {$y2 - 0.115}]
}

# nb diode and the pb pull share one diffusion: nb vss nb vss pb vss pb, all gates on nb
set nb_x 26.0
set nb_y 10.3
place_top $nb_pair xmnb n $nb_x $nb_y
place_top $nb_dummy xmnbd1 n [expr {$nb_x - 5.105}] $nb_y
place_top $nb_dummy xmnbd2 n [expr {$nb_x + 5.105}] $nb_y
proc nb_strip {k} { expr {$::nb_x + ($k - 3) * 1.29} }
foreach k {1 3 5} {
    set x [nb_strip $k]
    rect metal1 [expr {$x - 0.115}] 7.75 [expr {$x + 0.115}] 8.3
}
foreach dx {-5.75 -4.46 4.46 5.75} {
    set x [expr {$nb_x + $dx}]
    rect metal1 [expr {$x - 0.115}] 7.75 [expr {$x + 0.115}] 8.3
}
foreach dx {-4.46 4.46} {
    set x [expr {$nb_x + $dx}]
    rect metal1 [expr {$x - 0.115}] 12.3 [expr {$x + 0.115}] 12.69
}
rect metal1 [expr {[nb_strip 0] - 0.115}] 12.3 [expr {[nb_strip 0] + 0.115}] 12.69
rect metal1 [expr {[nb_strip 2] - 0.115}] 12.3 [expr {[nb_strip 2] + 0.115}] 12.46
rect metal1 [expr {[nb_strip 0] - 0.115}] 12.46 [expr {$nb_x + 3.705}] 12.69
rect metal1 [expr {$nb_x - 5.585}] 12.46 [expr {$nb_x - 4.345}] 12.69
rect metal1 [expr {$nb_x + 4.345}] 12.46 [expr {$nb_x + 5.585}] 12.69
via1 [nb_strip 2] 10.8
hwire metal2 [nb_strip 2] 26.52 10.8
via2 26.52 10.8
via1 [nb_strip 4] 9.3
via1 [nb_strip 6] 9.3
hwire metal2 [nb_strip 4] 39.3 9.3
via2 39.3 9.3

# nbt diode between its dummies
set nbt_x 24.3
set nbt_y 17.2
place_top $nbt_diode xmreft n $nbt_x $nbt_y
place_top $nbt_diode xmreftd1 n [expr {$nbt_x - 2.88}] $nbt_y
place_top $nbt_diode xmreftd2 n [expr {$nbt_x + 2.88}] $nbt_y
foreach dx {-4.025 -1.735 -1.145 1.735 4.025} {
    set x [expr {$nbt_x + $dx}]
    rect metal1 [expr {$x - 0.115}] 13.65 [expr {$x + 0.115}] 14.2
}
foreach dx {-1.735 1.735 1.145} {
    set x [expr {$nbt_x + $dx}]
    rect metal1 [expr {$x - 0.115}] 20.2 [expr {$x + 0.115}] 20.59
}
rect metal1 [expr {$nbt_x - 2.0}] 20.36 [expr {$nbt_x - 1.62}] 20.59
rect metal1 [expr {$nbt_x + 1.62}] 20.36 [expr {$nbt_x + 2.0}] 20.59
rect metal1 [expr {$nbt_x + 0.9}] 20.36 [expr {$nbt_x + 1.26}] 20.59
via1 [expr {$nbt_x + 1.145}] $nbt_y
hwire metal2 [expr {$nbt_x + 1.145}] 28.52 $nbt_y
via2 28.52 $nbt_y

# nbs diode, a dummy finger at each end
set nbs_x 31.3
set nbs_y 16.2
place_top $nbs_diode xmrefs n $nbs_x $nbs_y
proc nbs_strip {k} { expr {$::nbs_x + ($k - 3) * 0.79} }
foreach k {0 1 3 5 6} {
    set x [nbs_strip $k]
    rect metal1 [expr {$x - 0.115}] 13.65 [expr {$x + 0.115}] 14.2
}
foreach k {0 6} {
    set x [nbs_strip $k]
    rect metal1 [expr {$x - 0.115}] 18.2 [expr {$x + 0.115}] 18.59
}
rect metal1 [expr {[nbs_strip 0] - 0.115}] 18.36 [expr {$nbs_x - 1.745}] 18.59
rect metal1 [expr {$nbs_x + 1.745}] 18.36 [expr {[nbs_strip 6] + 0.115}] 18.59
rect metal1 [expr {$nbs_x - 1.415}] 18.36 [expr {$nbs_x + 1.415}] 18.59
foreach k {2 4} {
    set x [nbs_strip $k]
    rect metal1 [expr {$x - 0.115}] 18.2 [expr {$x + 0.115}] 18.36
    via1 $x $nbs_y
}
hwire metal2 27.52 [nbs_strip 4] $nbs_y
via2 27.52 $nbs_y

# shift device and its switch; shiftsw joined on metal1
place_top $shift_device xmshift n 23.5 23.0
place_top $shift_switch xmshiftsw n 25.2 23.0
rect metal1 24.03 22.6 25.095 22.9
via1 22.855 23.0
hwire metal2 21.8 22.855 23.0
via2 21.8 23.0
via1 23.5 23.8
hwire metal2 22.62 23.5 23.8
via2 22.62 23.8
via1 25.42 22.4
hwire metal2 25.42 25.9 22.4
rect metal2 25.74 22.4 26.06 25.2
via1 $rdeg_x 25.2
hwire metal2 $rdeg_x 25.9 25.2
rect metal1 25.055 24.16 26.66 24.46
via1 26.5 24.3
hwire metal2 26.5 30.52 24.3
via2 30.52 24.3

# pdb and pd up to the pfet corner
vwire metal3 30.52 2.25 30.15
vwire metal3 31.3 2.8 28.1

# distributed lines to the mirror rows
vwire metal3 26.52 2.0 $height
vwire metal3 27.52 2.0 46.3
vwire metal3 28.52 2.0 48.1
vwire metal3 29.52 2.0 38.6
vwire metal3 39.3 0 44.5

# one n-well for the mirror rows, the pb diode and the small pfets
rect nwell 1.1 26.7 38.9 50.4

# mirror rows, each dummy, twenty two-finger units, dummy on one diffusion, drains between shared sources
# pc, nb, nbs and nbt units are placed a b c d d c b a over d c b a a b c d, a common centroid in both directions
set row_x 18.1
set row_b 32.5
set row_a 44.5
set patterns [dict create $row_a {pc nb nbs nbt nbt nbs nb pc pc nb nbs nbt nbt nbs nb pc pc nb nbs nbt} \
    $row_b {nbt nbs nb pc pc nb nbs nbt nbt nbs nb pc pc nb nbs nbt nbt nbs nb pc}]
set track_offset [dict create vdd -3.6 pc -1.8 nb 0 nbs 1.8 nbt 3.6]
set line_x [dict create pc 22.62 nb 26.52 nbs 27.52 nbt 28.52 vdd 33.5]
proc row_strip {k} { expr {$::row_x - 16.59 + 0.79 * $k} }
proc row_finger {j} { expr {$::row_x - 16.195 + 0.79 * $j} }

foreach yr [list $row_a $row_b] name {xmrowa xmrowb} {
    place $mirror_row $name $row_x $yr

    # sources, drains and the dummies' outer strips
    set pattern [dict get $patterns $yr]
    for {set k 0} {$k <= 42} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == 42} {
            set net vdd
        } else {
            set net [lindex $pattern [expr {$k / 2 - 1}]]
        }
        via1 [row_strip $k] [expr {$yr + [dict get $track_offset $net]}]
    }
    foreach net {vdd pc nb nbs nbt} {
        set y [expr {$yr + [dict get $track_offset $net]}]
        rect metal2 [expr {[row_strip 0] - 0.16}] [expr {$y - 0.2}] [expr {[row_strip 42] + 0.16}] [expr {$y + 0.2}]
        via2 [dict get $line_x $net] $y
    }

    # pc gate bar over the top contacts
    rect metal1 [expr {[row_finger 1] - 0.23}] [expr {$yr + 5.205}] [expr {[row_finger 40] + 0.23}] [expr {$yr + 5.6}]
    stack 22.62 [expr {$yr + 5.4}]

    # dummy gates to the outer strips, on the side facing the n-tap row
    if {$yr == $row_a} {
        set pad {-5.435 -5.205}
        set extension [list 38.43 [expr {$yr - 5.0}]]
    } else {
        set pad {5.205 5.435}
        set extension [list [expr {$yr + 5.0}] 38.73]
    }
    foreach {k j} {0 0 42 41} {
        set xs [row_strip $k]
        set xf [row_finger $j]
        rect metal1 [expr {$xs - 0.115}] [lindex $extension 0] [expr {$xs + 0.115}] [lindex $extension 1]
        rect metal1 [expr {min($xs - 0.115, $xf - 0.23)}] [expr {$yr + [lindex $pad 0]}] \
            [expr {max($xs + 0.115, $xf + 0.23)}] [expr {$yr + [lindex $pad 1]}]
    }
}

# n-tap row between the mirror rows, on vdd through the dummies' outer strips
rect nsd 1.3 38.38 38.7 38.78
rect locali 1.35 38.43 38.65 38.73
rect metal1 1.35 38.43 38.65 38.73
rect nsc 1.5 38.495 38.5 38.665
rect mcon 1.5 38.495 38.5 38.665

# vdd from the row tracks to the top edge
vwire metal3 33.5 28.9 $height

# pb diode beside row a, a dummy finger at each end
set pb_x 36.9
place $pb_diode xmpref $pb_x $row_a
foreach x {35.32 36.11 37.69 38.48} {
    via1 $x [expr {$row_a - 3.6}]
}
rect metal2 34.85 [expr {$row_a - 3.8}] 38.64 [expr {$row_a - 3.4}]
foreach {xs xf} {35.32 35.715 38.48 38.085} {
    rect metal1 [expr {$xs - 0.115}] 38.43 [expr {$xs + 0.115}] [expr {$row_a - 5.0}]
    rect metal1 [expr {min($xs - 0.115, $xf - 0.23)}] [expr {$row_a - 5.435}] \
        [expr {max($xs + 0.115, $xf + 0.23)}] [expr {$row_a - 5.205}]
}
rect metal1 36.275 [expr {$row_a + 5.205}] 37.525 [expr {$row_a + 5.6}]
rect metal1 36.785 [expr {$row_a + 5.0}] 37.015 [expr {$row_a + 5.205}]
via1 $pb_x $row_a
hwire metal2 $pb_x 39.3 $row_a
via2 39.3 $row_a

# pc and pb pull-ups and the pd inverter's pfet below it, sources on row b's vdd track
set pull_y 29.3
place_top $pull_up xmpcoff p 35.9 $pull_y
place_top $pull_up xmpoff p 37.0 $pull_y
place_bottom $inverter_p xmip p 38.1 $pull_y
rect metal2 34.85 [expr {$row_b - 3.8}] 38.48 [expr {$row_b - 3.4}]
foreach x {35.68 36.78 38.32} {
    via1 $x [expr {$row_b - 3.6}]
}

# pdb on one bar: both pull-up gates and the inverter's drain
rect metal1 35.44 30.005 37.995 30.3
rect metal1 37.765 29.8 37.995 30.005
via1 35.6 30.15
hwire metal2 30.52 35.6 30.15
via2 30.52 30.15

# pc pull-up's drain to row b's pc track
via1 36.12 29.6
rect metal2 35.96 29.44 36.28 30.9
rect metal2 34.85 [expr {$row_b - 2.0}] 36.28 [expr {$row_b - 1.6}]

# pb pull-up's drain
via1 37.22 29.4
hwire metal2 37.22 39.3 29.4
via2 39.3 29.4

# pd to the inverter's gate, below
rect metal1 37.955 27.94 38.245 28.595
stack 38.1 28.1
hwire metal2 31.3 38.1 28.1
via2 31.3 28.1

# vbcg gate-line switch, gate below
place_bottom $gate_switch xmcgsw p 37.6 32.6
stack 37.6 31.28
vwire metal3 38.1 28.1 31.28
rect metal3 37.4 31.08 38.25 31.48
via1 37.38 31.8
hwire metal2 21.8 37.38 31.8
via2 21.8 31.8
stack 37.82 33.3
vwire metal3 37.82 33.3 38.6

# lines to the left and right edges between the mirror rows
rect metal2 0 36.68 28.68 37.0
via2 28.52 36.84
rect metal2 0 38.44 37.98 38.76
via2 29.52 38.6
via2 37.82 38.6
rect metal2 27.36 39.24 $width 39.56
via2 27.52 39.4

# substrate ring
substrate_ring $width $height

# pins
pin vdd 1 metal3 33.35 [expr {$height - 0.5}] 33.65 $height
pin vss 2 metal1 0.05 0.05 1.0 0.45
pin ibias 3 metal3 [expr {$rshift_x - 0.15}] 0 [expr {$rshift_x + 0.15}] 0.5
pin pd 4 metal2 [expr {$width - 0.5}] 2.64 $width 2.96
pin nb 5 metal3 26.37 [expr {$height - 0.5}] 26.67 $height
pin nbs 6 metal2 [expr {$width - 0.5}] 39.24 $width 39.56
pin nbt 7 metal2 0 36.68 0.5 37.0
pin pb 8 metal3 39.15 0 39.45 0.5
pin vbcg 9 metal2 0 38.44 0.5 38.76
pin vhold 10 metal3 0 3.75 0.5 4.05

gds write build/layout/bias.gds
quit -noprompt
