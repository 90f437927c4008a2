# paint and via procedures shared by the block scripts, in microns

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc via1 {x y} {square m1 $x $y 0.19; square m2 $x $y 0.19; square via1 $x $y 0.13}
proc via2 {x y} {square m2 $x $y 0.2; square m3 $x $y 0.2; square via2 $x $y 0.14}
proc via3 {x y} {square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16}

# a port label on metal, numbered in the schematic's order
proc port_label {net layer x y index} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net FreeSans 0.5 0 0 0 c $layer
    port make $index
}
