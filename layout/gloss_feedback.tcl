source [file join [file dirname [file normalize [info script]]] paint.tcl]
file mkdir build/layout/gloss_feedback
cd build/layout/gloss_feedback
foreach stale [glob -nocomplain *.mag] {file delete $stale}
drc off
load gloss_feedback -force
cellname delete (UNNAMED)
snap internal
units microns

# resistor row
# One poly unit of 10 kOhm each, the two networks interleaved a b a b so that R2 / R1 of
# both sides sees the same gradient, with a shorted dummy at each end. Unit k of side a
# sits at position 2k + 1 and of side b at 2k + 2. R1 is unit 0, R2 units 1 to 20.
set pitch 1.2
set units 21
set last [expr {2 * $units + 1}]
proc unit_x {position} {
    global pitch
    return [expr {$position * $pitch + 0.175}]
}
for {set position 0} {$position <= $last} {incr position} {
    if {$position == 0 || $position == $last} {
        set name dummy_[expr {$position == 0 ? "l" : "r"}]
    } elseif {$position % 2} {
        set name Ra[expr {($position - 1) / 2}]
    } else {
        set name Rb[expr {($position - 2) / 2}]
    }
    box values [expr {$position * $pitch}] 0 [expr {$position * $pitch}] 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 8.4 nx 1 guard 0
}

# head metal spans y 0.03 to 2.14 at the bottom and 10.42 to 12.53 at the top; each side
# joins its heads on metal 2 at its own height, so a strap passes over the other side's heads
set level [dict create a,top 12.1 b,top 10.85 a,bottom 0.45 b,bottom 1.7]
proc strap {side end from to} {
    global level
    set y [dict get $level $side,$end]
    via1 [unit_x $from] $y
    via1 [unit_x $to] $y
    hwire m2 $y [unit_x $from] [unit_x $to] 0.3
}

# series strings
for {set k 0} {$k < $units - 1} {incr k} {
    set end [expr {$k % 2 ? "top" : "bottom"}]
    strap a $end [expr {2 * $k + 1}] [expr {2 * $k + 3}]
    strap b $end [expr {2 * $k + 2}] [expr {2 * $k + 4}]
}

# string ends
set left -1.0
via1 [unit_x 1] [dict get $level a,top]
hwire m2 [dict get $level a,top] $left [unit_x 1] 0.3
via1 [unit_x 2] [dict get $level b,top]
hwire m2 [dict get $level b,top] $left [unit_x 2] 0.3
set vref_x [expr {[unit_x [expr {$last - 2}]] + 0.5}]
set vout_x [expr {[unit_x [expr {$last - 1}]] + 0.5}]
via1 [unit_x [expr {$last - 2}]] [dict get $level a,bottom]
hwire m2 [dict get $level a,bottom] [unit_x [expr {$last - 2}]] $vref_x 0.4
via1 [unit_x [expr {$last - 1}]] [dict get $level b,bottom]
hwire m2 [dict get $level b,bottom] [unit_x [expr {$last - 1}]] $vout_x 0.4

# feedback capacitors
# Both are drawn alike, side a on the left and side b on the right, under the row.
proc cap {name x0 y_top} {
    box values $x0 [expr {$y_top - 12.15}] $x0 [expr {$y_top - 12.15}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 11.75 l 11.75 nx 1 ny 1
    set cx [expr {$x0 + 6.805}]
    set cy [expr {$y_top - 6.075}]
    # top plate stub, bottom plate strip, the heights to reach each
    return [list [expr {$cx - 0.73}] [expr {$cx + 6.545}] [expr {$cy + 5.0}] [expr {$cy + 5.9}]]
}
set cap_top -6.0
lassign [cap Ca 8.0 $cap_top] ca_plate ca_strip ca_plate_y ca_strip_y
lassign [cap Cb 30.0 $cap_top] cb_plate cb_strip cb_plate_y cb_strip_y

# lanes to the capacitors
# each net drops from its string on metal 3 to a metal 2 lane, then on metal 4 to its plate
set lanes [list \
    [list inp -1.0 [unit_x 2] [dict get $level a,bottom] $ca_plate $ca_plate_y] \
    [list inn -1.8 [unit_x 3] [dict get $level b,bottom] $cb_plate $cb_plate_y] \
    [list vref -2.6 $vref_x [dict get $level a,bottom] $ca_strip $ca_strip_y] \
    [list vout -3.4 $vout_x [dict get $level b,bottom] $cb_strip $cb_strip_y]]
foreach lane $lanes {
    lassign $lane net y riser_x riser_top plate_x plate_y
    via2 $riser_x $riser_top
    vwire m3 $riser_x $y $riser_top 0.3
    via2 $riser_x $y
    hwire m2 $y [expr {min($riser_x, $plate_x) - 0.2}] [expr {max($riser_x, $plate_x) + 0.2}] 0.4
    via2 $plate_x $y
    via3 $plate_x $y
    vwire m4 $plate_x $plate_y $y 0.8
    dict set lane_y $net $y
}

# substrate tap
# The units' body is the substrate, tied to vss by a p tap across the row; the dummies'
# heads are joined to it on metal 1.
set tap_y -4.4
set tap_x1 [expr {[unit_x 0] - 0.4}]
set tap_x2 [expr {[unit_x $last] + 0.4}]
rect psubdiff $tap_x1 [expr {$tap_y - 0.25}] $tap_x2 [expr {$tap_y + 0.25}]
rect psubdiffcont [expr {$tap_x1 + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_x2 - 0.2}] [expr {$tap_y + 0.085}]
rect locali [expr {$tap_x1 + 0.1}] [expr {$tap_y - 0.17}] [expr {$tap_x2 - 0.1}] [expr {$tap_y + 0.17}]
rect mcon [expr {$tap_x1 + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_x2 - 0.2}] [expr {$tap_y + 0.085}]
hwire m1 $tap_y $tap_x1 $tap_x2 0.34
foreach position [list 0 $last] {
    vwire m1 [unit_x $position] $tap_y 12.4 0.25
}

# ports, in the order of the schematic
port_label vrect metal2 [expr {$left + 0.2}] [dict get $level a,top] 1
port_label vrep metal2 [expr {$left + 0.2}] [dict get $level b,top] 2
set index 3
foreach {net x} [list vref $vref_x inp [unit_x 2] inn [unit_x 3] vout $vout_x] {
    port_label $net metal2 $x [dict get $lane_y $net] $index
    incr index
}
port_label vss metal1 [unit_x 0] $tap_y $index

select top cell
writeall force
gds write ../gloss_feedback.gds
quit -noprompt
