# the generators need a box, which batch mode does not start with
box values 0 0 0 0
load refshare

source layout/procs.tcl

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# device cells
set mirror_row [device sky130_fd_pr__pfet_01v8 {w 10 l 2 nf 22 guard 0}]
set input_pair [device sky130_fd_pr__nfet_01v8 {w 16 l 8 nf 2 guard 0 topc 1 botc 0}]
set input_dummy [device sky130_fd_pr__nfet_01v8 {w 16 l 8 nf 1 guard 0 topc 1 botc 0}]

set width 54.0
set height 34.6
set centre 27.0

# input diode and its copy share a source strip: ibias, vss, pgate, all gates on ibias
set pair_y 9.655
place $input_pair xmn $centre $pair_y
set ibias_x [expr {$centre - 8.29}]
set pgate_x [expr {$centre + 8.29}]
rect metal1 [expr {$centre - 0.2}] [expr {$pair_y + 8.005}] [expr {$centre + 0.2}] [expr {$pair_y + 8.235}]
rect metal1 [expr {$ibias_x - 0.115}] [expr {$pair_y + 7.7}] [expr {$ibias_x + 0.19}] [expr {$pair_y + 8.235}]
rect metal1 [expr {$centre - 0.115}] 0.05 [expr {$centre + 0.115}] [expr {$pair_y - 8.0}]

# dummies on their own diffusions, every terminal on vss; gates up to the tap row
foreach {name x} [list xmnd1 [expr {$centre - 13.025}] xmnd2 [expr {$centre + 13.025}]] {
    place $input_dummy $name $x $pair_y
    foreach dx {-4.145 4.145} {
        rect metal1 [expr {$x + $dx - 0.115}] 0.05 [expr {$x + $dx + 0.115}] [expr {$pair_y - 8.0}]
    }
    rect metal1 [expr {$x - 3.98}] [expr {$pair_y + 8.1}] [expr {$x + 3.98}] 18.95
}

# substrate tap row above the input pair, joined to the ring at both sides
rect psd 0 18.6 $width 19.0
rect locali 0.05 18.65 [expr {$width - 0.05}] 18.95
rect metal1 0.05 18.65 [expr {$width - 0.05}] 18.95
rect psc 0.7 18.715 [expr {$width - 0.7}] 18.885
rect mcon 0.7 18.715 [expr {$width - 0.7}] 18.885

# one n-well for the tap row and the mirror row
rect nwell 1.3 20.3 [expr {$width - 1.3}] 33.4
rect nsd 1.7 21.0 [expr {$width - 1.7}] 21.4
rect locali 1.75 21.05 [expr {$width - 1.75}] 21.35
rect metal1 1.75 21.05 [expr {$width - 1.75}] 21.35
rect nsc 1.9 21.115 [expr {$width - 1.9}] 21.285
rect mcon 1.9 21.115 [expr {$width - 1.9}] 21.285

# pfet diode and its four outputs, ten two-finger units between two dummy fingers on one diffusion
# units are placed a b c d e e d c b a, a common centroid, with the diode in the middle
set row_y 27.4
place $mirror_row xmp $centre $row_y
set pattern {copy1 copy2 copy3 copy4 pgate pgate copy4 copy3 copy2 copy1}
set track_offset [dict create vdd -4.0 copy1 -2.4 copy2 -0.8 copy3 0.8 copy4 2.4 pgate 4.0]
set line_x [dict create vdd $centre copy1 22.0 copy2 24.0 copy3 30.0 copy4 32.0 pgate $pgate_x]
proc row_strip {k} { expr {$::centre - 25.19 + 2.29 * $k} }
proc row_finger {j} { expr {$::centre - 24.045 + 2.29 * $j} }

# sources, drains and the dummies' outer strips to their tracks
for {set k 0} {$k <= 22} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == 22} {
        set net vdd
    } else {
        set net [lindex $pattern [expr {$k / 2 - 1}]]
    }
    via1 [row_strip $k] [expr {$row_y + [dict get $track_offset $net]}]
}
dict for {net offset} $track_offset {
    set y [expr {$row_y + $offset}]
    rect metal2 [expr {[row_strip 0] - 0.16}] [expr {$y - 0.2}] [expr {[row_strip 22] + 0.16}] [expr {$y + 0.2}]
    via2 [dict get $line_x $net] $y
}

# pgate bar over the top contacts
rect metal1 [expr {[row_finger 1] - 0.98}] [expr {$row_y + 5.205}] [expr {[row_finger 20] + 0.98}] [expr {$row_y + 5.6}]
stack $pgate_x [expr {$row_y + 5.4}]

# dummy gates to the outer strips and both down to the n-tap row
foreach {k j} {0 0 22 21} {
    set xs [row_strip $k]
    set xf [row_finger $j]
    rect metal1 [expr {$xs - 0.115}] 21.2 [expr {$xs + 0.115}] [expr {$row_y - 4.9}]
    rect metal1 [expr {min($xs - 0.115, $xf - 0.23)}] [expr {$row_y - 5.435}] \
        [expr {max($xs + 0.115, $xf + 0.23)}] [expr {$row_y - 5.205}]
}

# lines: pgate from the bar to the copy's drain, ibias and the copies to the bottom edge, vdd to the top
stack $pgate_x $pair_y
vwire metal3 $pgate_x $pair_y [expr {$row_y + 5.4}]
stack $ibias_x $pair_y
vwire metal3 $ibias_x 0 $pair_y
foreach net {copy1 copy2 copy3 copy4} {
    vwire metal3 [dict get $line_x $net] 0 [expr {$row_y + [dict get $track_offset $net]}]
}
vwire metal3 $centre [expr {$row_y - 4.0}] $height

# substrate ring
substrate_ring $width $height

# pins
pin vdd 1 metal3 [expr {$centre - 0.15}] [expr {$height - 0.5}] [expr {$centre + 0.15}] $height
pin vss 2 metal1 0.05 0.05 1.0 0.45
pin ibias 3 metal3 [expr {$ibias_x - 0.15}] 0 [expr {$ibias_x + 0.15}] 0.5
pin copy1 4 metal3 21.85 0 22.15 0.5
pin copy2 5 metal3 23.85 0 24.15 0.5
pin copy3 6 metal3 29.85 0 30.15 0.5
pin copy4 7 metal3 31.85 0 32.15 0.5

gds write build/layout/refshare.gds
quit -noprompt
