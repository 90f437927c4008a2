source [file join [file dirname [file normalize [info script]]] paint.tcl]
file mkdir build/layout/gloss_dac
cd build/layout/gloss_dac
foreach stale [glob -nocomplain *.mag] {file delete $stale}
drc off
load gloss_dac -force
cellname delete (UNNAMED)
snap internal
units microns

# device table
# mos: name kind w l gate {stripe nets, left to right} body
proc mos {name kind w l gate stripes body} {
    return [list $name $kind $w $l [expr {[llength $stripes] - 1}] $gate $stripes $body]
}

# steering switches: minimum, widened for bit 5, bit 6 and the half-scale sink in step with the
# 4 and 8 elements they carry, so that every switch drops about the same
set pfets {}
foreach k {0 1 2 3 4 5 6} w {0.42 0.42 0.42 0.42 0.42 0.84 1.68} {
    lappend pfets [mos MSR$k pfet $w 0.15 b${k}b [list d$k vgr] vdd]
    lappend pfets [mos MSG$k pfet $w 0.15 b$k [list d$k vg] vdd]
}
lappend pfets [mos MSH pfet 1.68 0.15 vss {dh vgd} vdd]
lappend pfets [mos MSLD pfet 0.42 0.15 halfb {dl vgd} vdd]
lappend pfets [mos MSLG pfet 0.42 0.15 half {dl vg} vdd]

# complements, minimum inverters
set nfets {}
foreach bit {b0 b1 b2 b3 b4 b5 b6 half} {
    lappend pfets [mos MIP_$bit pfet 0.84 0.15 $bit [list ${bit}b vdd] vdd]
    lappend nfets [mos MIN_$bit nfet 0.42 0.15 $bit [list ${bit}b vss] vss]
}

# splitter: sixteen 4/4 fingers in weak inversion around the bit 0 pair, the half lsb and the
# share back to vg at the two ends
set split [list [mos MS nfet 4 4 vg {dl split d2 split d1 split d2 split d0 split d2 split d1 split d2 split vg} vss]]

set row_names {pfets nfets split}
set row_groups [dict create pfets $pfets nfets $nfets split $split]

# unit array: one row of element columns under four shared gate bars, so every unit spans the same
# height and a mirror-symmetric order puts each bit's centroid on the centre column
set outer {MB4 MB5 MB6 MH MD MB6 MH MB5 MD MB6 MH MD MB6 MH MD MD MD MD}
set columns [concat {dummy dummy} [lreverse $outer] {MF MB3 MD} $outer {dummy dummy}]
set shorted {MD MB4 MB5 MB6 MH}
set drains {MD ib MB3 d3 MB4 d4 MB5 d5 MB6 d6 MH dh MF split}
set pitch_col 2.0
# four 1.0/17 devices in series an element, 17 staying below the kit's bin limit of 20
set unit_l 17.0
# the feed's top device is 16.65 long, so a notch is cut in the top bar over its column
set feed_l 16.65
# internal nodes of the copies of one element are joined, as in the schematic, on one track a gap
set gap 3.6
set contact 0.6
set array_h [expr {2 * $contact + 4 * $unit_l + 3 * $gap}]
# the sixteenth diode copy: six 1.0/20 devices folded into two columns beside the array
set tail_l 20.0
set tail_gap 0.5
set tail_h [expr {2 * $contact + 3 * $tail_l + 2 * $tail_gap}]

# generator geometry: guard ring centre, outline, stripe, gate pad and ring metal offsets
proc mos_geometry {kind w l nf} {
    set ring [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0 + 0.425}]
    if {$kind eq "nfet"} {
        return [list $ring [expr {$ring + 0.265}] [expr {$w / 2.0 + 0.895}] \
            [expr {-$w / 2.0 - 0.155}] [expr {$w / 2.0 + 0.005}] [expr {$w / 2.0 + 0.605}]]
    }
    return [list $ring [expr {$ring + 0.265}] [expr {$w / 2.0 + 0.92}] \
        [expr {-$w / 2.0 - 0.18}] [expr {$w / 2.0 + 0.025}] [expr {$w / 2.0 + 0.63}]]
}

# ports and the nets that leave their channel get a spine on metal 3 at the left
set ports {vdd vss ib vg vgr vgd b0 b1 b2 b3 b4 b5 b6 half}
set terminals {}
proc terminal {channel net x y} {
    global terminals
    lappend terminals [list $channel $net $x $y]
}
set channel_nets {}
proc note_net {channel net side} {
    global channel_nets
    set key "$channel,$net"
    if {![dict exists $channel_nets $key]} {
        dict set channel_nets $key $side
    } elseif {[dict get $channel_nets $key] ne $side} {
        dict set channel_nets $key both
    }
}
set row_index 0
foreach row $row_names {
    foreach device [dict get $row_groups $row] {
        lassign $device name kind w l nf gate stripes body
        note_net $row_index $gate up
        foreach net $stripes {note_net [expr {$row_index + 1}] $net down}
        note_net [expr {$row_index + 1}] $body down
    }
    incr row_index
}
foreach group [lsort -unique $columns] {
    if {$group ne "dummy"} {note_net 3 [dict get $drains $group] up}
}
note_net 3 ib up

set net_channels {}
dict for {key side} $channel_nets {
    lassign [split $key ,] channel net
    dict lappend net_channels $net $channel
}
set spines {}
foreach net [lsort [dict keys $net_channels]] {
    if {[llength [dict get $net_channels $net]] > 1 || $net in $ports} {lappend spines $net}
}
set spine_x {}
set count 0
foreach net $spines {
    dict set spine_x $net [expr {1.0 + 1.0 * $count}]
    incr count
}
set device_x0 [expr {$count + 3.0}]

# x placement of the generated rows
set group_gap 1.5
foreach row $row_names {
    set x $device_x0
    set half_height 0
    foreach device [dict get $row_groups $row] {
        lassign $device name kind w l nf
        lassign [mos_geometry $kind $w $l $nf] ring half_x half_y
        dict set centre_x $name [expr {$x + $half_x}]
        set x [expr {$x + 2 * $half_x + $group_gap}]
        set half_height [expr {max($half_height, $half_y)}]
    }
    dict set row_half $row $half_height
}

# y placement from the array upwards: tracks from below, from both sides, then from above
set ring_x1 [expr {$device_x0 + 0.5}]
set array_x0 [expr {$ring_x1 + 3.5}]
set column_x {}
set index 0
foreach group $columns {
    lappend column_x [expr {$array_x0 + $index * $pitch_col}]
    incr index
}
set tail_a [expr {[lindex $column_x end] + 4.0}]
set tail_b [expr {$tail_a + $pitch_col}]
set ring_x2 [expr {$tail_b + 2.5}]
set ring_y1 -1.6
set ring_y2 [expr {$array_h + 1.0}]
set track_pitch 0.7
set margins {0 {1.2 1.2} 1 {1.5 1.5} 2 {1.2 1.2} 3 {1.5 1.5}}
set track_y {}
set y [expr {$ring_y2 + 0.6}]
for {set channel 3} {$channel >= 0} {incr channel -1} {
    set order {}
    foreach side {up both down} {
        dict for {key value} $channel_nets {
            lassign [split $key ,] c net
            if {$c == $channel && $value eq $side} {lappend order $net}
        }
    }
    lassign [dict get $margins $channel] top bottom
    set index 0
    foreach net $order {
        dict set track_y "$channel,$net" [expr {$y + $bottom + $index * $track_pitch}]
        incr index
    }
    set y [expr {$y + $bottom + max(0, [llength $order] - 1) * $track_pitch + $top}]
    if {$channel > 0} {
        set row [lindex $row_names [expr {$channel - 1}]]
        dict set row_bottom $row $y
        set y [expr {$y + 2 * [dict get $row_half $row]}]
        dict set row_top $row $y
    }
}

# generated devices
set row_index 0
foreach row $row_names {
    set cy [expr {[dict get $row_bottom $row] + [dict get $row_half $row]}]
    foreach device [dict get $row_groups $row] {
        lassign $device name kind w l nf gate stripes body
        lassign [mos_geometry $kind $w $l $nf] ring half_x half_y stripe_low pad_low ring_low
        set cx [dict get $centre_x $name]
        # the generator places a device by the centre line of its guard ring
        set ring_y [expr {$half_y - 0.265}]
        box values [expr {$cx - $ring}] [expr {$cy - $ring_y}] [expr {$cx - $ring}] [expr {$cy - $ring_y}]
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf \
            guard 1 full_metal 0 topc 1 botc 0 viagl 100 viagr 100

        set pitch_x [expr {$l + 0.29}]
        if {$nf > 1} {
            set first_gate [expr {$cx - ($nf - 1) / 2.0 * $pitch_x}]
            set last_gate [expr {$cx + ($nf - 1) / 2.0 * $pitch_x}]
            rect m1 [expr {$first_gate - $l / 2.0 + 0.02}] [expr {$cy + $pad_low}] \
                [expr {$last_gate + $l / 2.0 - 0.02}] [expr {$cy + $pad_low + 0.23}]
        }
        terminal $row_index $gate $cx [expr {$cy + $pad_low + 0.1}]
        set index 0
        foreach net $stripes {
            terminal [expr {$row_index + 1}] $net [expr {$cx + ($index - $nf / 2.0) * $pitch_x}] [expr {$cy + $stripe_low + 0.2}]
            incr index
        }
        foreach side {-1 1} {
            terminal [expr {$row_index + 1}] $body [expr {$cx + $side * $ring}] [expr {$cy - $ring_low + 0.2}]
        }
    }
    incr row_index
}
set pfet_x1 [expr {$device_x0 - 0.5}]
set last [lindex $pfets end 0]
set pfet_x2 [expr {[dict get $centre_x $last] + 1.6}]
rect nwell $pfet_x1 [dict get $row_bottom pfets] $pfet_x2 [dict get $row_top pfets]

# array contacts
proc end_contact {x y metal} {
    rect ndiffc [expr {$x - 0.35}] [expr {$y - 0.085}] [expr {$x + 0.35}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    if {$metal} {
        rect mcon [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    }
}
proc node_tap {x y} {
    square ndiffc $x $y 0.085
    square locali $x $y 0.19
    square mcon $x $y 0.085
    via1 $x $y
}
proc poly_tap {x y} {
    square polycont $x $y 0.085
    square locali $x $y 0.19
    square mcon $x $y 0.085
    square m1 $x $y 0.19
}
# columns and gate bars, the dummies on bars of their own
set bottom_y [expr {$contact / 2.0}]
set top_y [expr {$array_h - $contact / 2.0}]
set bars {}
for {set bar 0} {$bar < 4} {incr bar} {
    set y1 [expr {$contact + $bar * ($unit_l + $gap)}]
    lappend bars [list $y1 [expr {$y1 + $unit_l}]]
}
foreach x $column_x {
    rect ndiff [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $array_h
}
set active_x1 [expr {[lindex $column_x 2] - 0.8}]
set active_x2 [expr {[lindex $column_x end-2] + 0.8}]
set feed_x [lindex $column_x [lsearch $columns MF]]
foreach span $bars {
    lassign $span y1 y2
    rect poly $active_x1 $y1 $active_x2 $y2
    set mid [expr {($y1 + $y2) / 2.0}]
    rect poly [expr {[lindex $column_x 0] - 1.9}] $y1 [expr {[lindex $column_x 1] + 0.8}] $y2
    rect poly [expr {[lindex $column_x end-1] - 0.8}] $y1 [expr {[lindex $column_x end] + 1.9}] $y2
    poly_tap [expr {[lindex $column_x 0] - 1.4}] $mid
    poly_tap [expr {[lindex $column_x end] + 1.4}] $mid
}
lassign [lindex $bars 3] y1 y2
set notch_y [expr {$y2 - ($unit_l - $feed_l)}]
box values [expr {$feed_x - 0.75}] $notch_y [expr {$feed_x + 0.75}] $y2
erase poly
rect ndiff [expr {$feed_x - 0.5}] $notch_y [expr {$feed_x + 0.5}] $y2

# dummies: gates, nodes and ends tied together in local interconnect, and to vss below
set tracks_in_gap {}
set index 0
foreach group $shorted {
    dict set tracks_in_gap $group [expr {0.55 + $index * 0.625}]
    incr index
}
set spans {}
foreach group $columns x $column_x {
    set metal [expr {$group ne "dummy"}]
    end_contact $x $bottom_y 1
    end_contact $x $top_y $metal
    if {$metal} {terminal 3 [dict get $drains $group] $x $top_y}
    for {set node 0} {$node < 3} {incr node} {
        set gap_y [lindex $bars $node 1]
        if {$group eq "dummy"} {
            square ndiffc $x [expr {$gap_y + $gap / 2.0}] 0.085
        } elseif {$group in $shorted} {
            set y [expr {$gap_y + [dict get $tracks_in_gap $group]}]
            node_tap $x $y
            dict lappend spans "$group,$y" $x
        }
    }
}
rect locali [expr {$ring_x1 + 0.3}] 0.1 [expr {[lindex $column_x 1] + 0.4}] [expr {$array_h - 0.1}]
rect locali [expr {[lindex $column_x end-1] - 0.4}] 0.1 [expr {[lindex $column_x end] + 1.59}] [expr {$array_h - 0.1}]
dict for {key xs} $spans {
    lassign [split $key ,] group y
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] 0.3
}

# gate risers between the first and last pairs of active columns
foreach x [list [expr {[lindex $column_x 2] + 1.0}] [expr {[lindex $column_x end-3] + 1.0}]] {
    foreach span $bars {poly_tap $x [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]}
    vwire m1 $x [expr {[lindex $bars 0 0] + 8.0}] $top_y 0.3
    terminal 3 ib $x $top_y
}

# substrate taps between columns at the gaps, since the bars keep the ring more than 15 um away
foreach between {4.5 12.5 20.5 21.5 29.5 37.5} {
    set x [expr {$array_x0 + $between * $pitch_col}]
    foreach span [lrange $bars 0 2] {
        set y1 [expr {[lindex $span 1] + 0.5}]
        set y2 [expr {[lindex $span 1] + $gap - 0.5}]
        rect psubdiff [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    }
    vwire m1 $x [expr {$bottom_y - 0.2}] [expr {[lindex $bars 2 1] + $gap - 0.5}] 0.3
}

# folded sixteenth diode copy: vss up one column, across the top, down the other to ib
foreach x [list $tail_a $tail_b] {
    rect ndiff [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $tail_h
    end_contact $x [expr {$tail_h - $contact / 2.0}] 1
}
end_contact $tail_a $bottom_y 1
end_contact $tail_b $bottom_y 1
set riser [expr {$tail_b + 1.2}]
for {set bar 0} {$bar < 3} {incr bar} {
    set y1 [expr {$contact + $bar * ($tail_l + $tail_gap)}]
    rect poly [expr {$tail_a - 0.8}] $y1 [expr {$tail_b + 1.5}] [expr {$y1 + $tail_l}]
    poly_tap $riser [expr {$y1 + $tail_l / 2.0}]
}
hwire m1 [expr {$tail_h - $contact / 2.0}] [expr {$tail_a - 0.4}] [expr {$tail_b + 0.4}] 0.4
hwire m1 $bottom_y [expr {$tail_b - 0.4}] [expr {$riser + 0.15}] 0.4
vwire m1 $riser [expr {$bottom_y - 0.2}] $top_y 0.3
terminal 3 ib $riser $top_y

# substrate ring in local interconnect, tied through the left dummies
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect psubdiff $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 0.8}] [expr {$cy - 0.085}] [expr {$x2 - 0.8}] [expr {$cy + 0.085}]
        rect locali $x1 [expr {$cy - 0.2}] $x2 [expr {$cy + 0.2}]
    } else {
        rect psubdiffcont [expr {$cx - 0.085}] [expr {$y1 + 0.4}] [expr {$cx + 0.085}] [expr {$y2 - 0.4}]
        rect locali [expr {$cx - 0.2}] $y1 [expr {$cx + 0.2}] $y2
    }
}

# vss along the bottom contacts to its spine
set vss_x [dict get $spine_x vss]
hwire m1 $bottom_y [expr {$vss_x - 0.2}] [expr {$tail_a + 0.4}] 0.4
via1 $vss_x $bottom_y
via2 $vss_x $bottom_y
dict lappend spine_points vss $bottom_y

# stub landing: the metal 1 pad is narrowed to its via enclosure, so that the stubs of a
# minimum device's two stripes clear each other
proc landing {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square m2 $x $y 0.19
    square via1 $x $y 0.13
}

# tracks, stubs and spines
dict for {key y} $track_y {
    lassign [split $key ,] channel net
    set xs {}
    foreach item $terminals {
        lassign $item c n x y0
        if {$c == $channel && $n eq $net} {
            lappend xs $x
            vwire m1 $x $y0 $y 0.23
            landing $x $y
        }
    }
    if {$net in $spines} {
        lappend xs [dict get $spine_x $net]
        via2 [dict get $spine_x $net] $y
        dict lappend spine_points $net $y
    }
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}
dict for {net points} $spine_points {
    set sx [dict get $spine_x $net]
    set top [expr {[tcl::mathfunc::max {*}$points] + 1.0}]
    vwire m3 $sx [expr {[tcl::mathfunc::min {*}$points] - 0.3}] $top 0.5
    dict set spine_top $net $top
}

# ports on metal, in the order of the schematic
set index 1
foreach net $ports {
    port_label $net metal3 [dict get $spine_x $net] [expr {[dict get $spine_top $net] - 0.5}] $index
    incr index
}

select top cell
writeall force
gds write ../gloss_dac.gds
quit -noprompt
