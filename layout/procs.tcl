proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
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

proc place {cell name x y {flip 0}} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    if {$flip} { sideways }
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc substrate_ring {width height} {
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
}
