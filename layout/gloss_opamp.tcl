source [file join [file dirname [file normalize [info script]]] paint.tcl]
file mkdir build/layout/gloss_opamp
cd build/layout/gloss_opamp
foreach stale [glob -nocomplain *.mag] {file delete $stale}
drc off
load gloss_opamp -force
cellname delete (UNNAMED)
snap internal
units microns

# device table
# mos: name kind w l nf gate {stripe nets, left to right} body, with w for one finger
# devices of one group abut and share the sides of their guard rings
proc mos {name kind w l gate stripes body} {
    return [list $name $kind $w $l [expr {[llength $stripes] - 1}] $gate $stripes $body]
}

# input pair ABBA with off dummies; two 60 um fingers a unit keep each side at 4 devices
set pair [list \
    [mos dummy_l pfet 60 0.5 tail {tail tail} tail] \
    [mos M1a pfet 60 0.5 inn {mirror tail mirror} tail] \
    [mos M2a pfet 60 0.5 inp {first tail first} tail] \
    [mos M2b pfet 60 0.5 inp {first tail first} tail] \
    [mos M1b pfet 60 0.5 inn {mirror tail mirror} tail] \
    [mos dummy_r pfet 60 0.5 tail {tail tail} tail]]

# bias pfets share one finger width, 10 uA for each 40 um
set sources [list \
    [mos M0 pfet 40 1 ib {vdd ib} vdd] \
    [mos M7 pfet 40 1 ib {tail vdd tail vdd} vdd] \
    [mos M6 pfet 40 1 ib {out vdd out vdd out} vdd]]

# mirror load A B B A on one gate line, 6 um fingers two a side, drains at the ends alike
set loads [list [mos M34 nfet 6 4 mirror {mirror vss first vss mirror} vss]]
# second stage in two 16 um fingers, as tall as the capacitor beside it
set stage [list [mos M5 nfet 16 4 first {out vss out} vss]]

set row_names {pfets nfets}
set ports {vdd vss inp inn out ib}
set row_groups [dict create pfets [list $pair $sources] nfets [list $loads $stage]]
set well_groups [list $pair $sources]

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

# terminals: gates go to the channel above their row, stripes and rings to the channel below
set terminals {}
proc terminal {channel net x y} {
    global terminals
    lappend terminals [list $channel $net $x $y]
}
set extents {}
proc extend {channel net x} {
    global extents
    dict lappend extents "$channel,$net" $x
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
    foreach group [dict get $row_groups $row] {
        foreach device $group {
            lassign $device name kind w l nf gate stripes body
            note_net $row_index $gate up
            foreach net $stripes {note_net [expr {$row_index + 1}] $net down}
            note_net [expr {$row_index + 1}] $body down
        }
    }
    incr row_index
}
# plates of the miller capacitor
note_net 2 first up
note_net 2 out up

# every net gets a spine on metal 3 at the left
set spines $ports
foreach key [lsort [dict keys $channel_nets]] {
    set net [lindex [split $key ,] 1]
    if {$net ni $spines} {lappend spines $net}
}
set spine_x {}
set count 0
foreach net $spines {
    dict set spine_x $net [expr {2.0 + 1.5 * $count}]
    incr count
}

# x placement, with room between the pair's well and the bias well
set device_x0 [expr {3.0 + 1.5 * [llength $spines]}]
set group_gap 3.0
foreach row $row_names {
    set x $device_x0
    set half_height 0
    foreach group [dict get $row_groups $row] {
        set first 1
        dict set group_x1 [lindex $group 0 0] $x
        foreach device $group {
            lassign $device name kind w l nf
            lassign [mos_geometry $kind $w $l $nf] ring half_x half_y
            if {$first} {
                set cx [expr {$x + $half_x}]
                set first 0
            } else {
                set cx [expr {$x - 0.265 + $ring}]
            }
            set x [expr {$cx + $half_x}]
            dict set centre_x $name $cx
            set half_height [expr {max($half_height, $half_y)}]
        }
        dict set group_x2 [lindex $group 0 0] $x
        set x [expr {$x + $group_gap}]
    }
    dict set row_half $row $half_height
    dict set row_end $row $x
}

# track order in a channel: nets from above, nets from both sides, nets from below
set pitch 1.0
set track_y {}
set y 0.0
set channel_count [expr {[llength $row_names] + 1}]
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set order {}
    foreach side {down both up} {
        dict for {key value} $channel_nets {
            lassign [split $key ,] c net
            if {$c == $channel && $value eq $side} {lappend order $net}
        }
    }
    set index 0
    foreach net $order {
        dict set track_y "$channel,$net" [expr {$y - 1.2 - $index * $pitch}]
        incr index
    }
    set y [expr {$y - 2.4 - max(0, [llength $order] - 1) * $pitch}]
    if {$channel < $channel_count - 1} {
        set row [lindex $row_names $channel]
        dict set row_top $row $y
        set y [expr {$y - 2 * [dict get $row_half $row]}]
        dict set row_bottom $row $y
    }
}

# transistors
set risers {}
set row_index 0
foreach row $row_names {
    set cy [expr {[dict get $row_top $row] - [dict get $row_half $row]}]
    dict set row_centre $row $cy
    foreach group [dict get $row_groups $row] {
        foreach device $group {
            lassign $device name kind w l nf gate stripes body
            lassign [mos_geometry $kind $w $l $nf] ring half_x half_y stripe_low pad_low ring_low
            set cx [dict get $centre_x $name]
            # the generator places a device by the centre line of its guard ring
            set ring_y [expr {$half_y - 0.265}]
            box values [expr {$cx - $ring}] [expr {$cy - $ring_y}] [expr {$cx - $ring}] [expr {$cy - $ring_y}]
            magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf \
                guard 1 full_metal 0 topc 1 botc 0 viagl 100 viagr 100

            # gate pads joined, one riser
            set pitch_x [expr {$l + 0.29}]
            set first_gate [expr {$cx - ($nf - 1) / 2.0 * $pitch_x}]
            set last_gate [expr {$cx + ($nf - 1) / 2.0 * $pitch_x}]
            rect m1 [expr {$first_gate - $l / 2.0 + 0.02}] [expr {$cy + $pad_low}] \
                [expr {$last_gate + $l / 2.0 - 0.02}] [expr {$cy + $pad_low + 0.23}]
            lappend risers [list $row_index $gate [expr {$first_gate - $l / 2.0 + 0.14}] \
                [expr {$last_gate + $l / 2.0 - 0.14}] [expr {$cy + $pad_low + 0.1}]]

            set index 0
            foreach net $stripes {
                terminal [expr {$row_index + 1}] $net [expr {$cx + ($index - $nf / 2.0) * $pitch_x}] [expr {$cy + $stripe_low + 0.2}]
                incr index
            }
            foreach side {-1 1} {
                terminal [expr {$row_index + 1}] $body [expr {$cx + $side * $ring}] [expr {$cy - $ring_low + 0.2}]
            }
        }
    }
    incr row_index
}

# one nwell for each pfet group, the pair's tied to tail
foreach group $well_groups {
    set key [lindex $group 0 0]
    set half 0
    foreach device $group {
        lassign $device name kind w l nf
        set half [expr {max($half, [lindex [mos_geometry $kind $w $l $nf] 2])}]
    }
    set cy [dict get $row_centre pfets]
    rect nwell [dict get $group_x1 $key] [expr {$cy - $half}] [dict get $group_x2 $key] [expr {$cy + $half}]
}

# miller capacitor beside the second stage, both plates down to the channel below on metal 4
set cap_w 12.0
set cap_x0 [dict get $row_end nfets]
set cap_half_x [expr {$cap_w / 2.0 + 0.93}]
set cap_half_y [expr {$cap_w / 2.0 + 0.2}]
set cap_cy [dict get $row_centre nfets]
box values $cap_x0 [expr {$cap_cy - $cap_half_y}] $cap_x0 [expr {$cap_cy - $cap_half_y}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $cap_w l $cap_w nx 1 ny 1
set cap_cx [expr {$cap_x0 + $cap_half_x}]
set stub_x [expr {$cap_cx - 0.73}]
set strip_x [expr {$cap_cx + $cap_w / 2.0 + 0.91 - 0.24}]
foreach {net x width} [list first $stub_x 0.8 out $strip_x 0.48] {
    set track [dict get $track_y "2,$net"]
    vwire m4 $x $cap_cy [expr {$track - 0.25}] $width
    via3 $x $track
    via2 $x $track
    extend 2 $net $x
}

# each gate riser takes the point of its pad farthest from other nets' stubs, because a
# stub from the row above can share its x and cross the riser's track
foreach riser $risers {
    lassign $riser channel net x1 x2 y
    set best_x $x1
    set best_gap -1
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.05}]} {
        set gap 1e9
        foreach item $terminals {
            lassign $item c n tx
            if {$c == $channel && $n ne $net} {set gap [expr {min($gap, abs($tx - $x))}]}
        }
        if {$gap > $best_gap + 0.01} {
            set best_x $x
            set best_gap $gap
        }
    }
    terminal $channel $net $best_x $y
}

# tracks, stubs and spines
set spine_points {}
dict for {key y} $track_y {
    lassign [split $key ,] channel net
    set xs {}
    foreach item $terminals {
        lassign $item c n x y0
        if {$c == $channel && $n eq $net} {
            lappend xs $x
            vwire m1 $x $y0 $y 0.23
            via1 $x $y
        }
    }
    # pads of one net that land closer than the m1 spacing are joined, because the rule ignores nets
    set sorted [lsort -real $xs]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$right - $left < 0.52} {hwire m1 $y [expr {$left - 0.19}] [expr {$right + 0.19}] 0.38}
    }
    if {[dict exists $extents $key]} {
        set xs [concat $xs [dict get $extents $key]]
    }
    lappend xs [dict get $spine_x $net]
    via2 [dict get $spine_x $net] $y
    dict lappend spine_points $net $y
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}
dict for {net points} $spine_points {
    set sx [dict get $spine_x $net]
    set top [expr {[tcl::mathfunc::max {*}$points] + 1.0}]
    vwire m3 $sx [expr {[tcl::mathfunc::min {*}$points] - 0.3}] $top 0.5
    dict set spine_top $net $top
}

# ports on the spines in the order of the schematic
set index 1
foreach net $ports {
    port_label $net metal3 [dict get $spine_x $net] [expr {[dict get $spine_top $net] - 0.5}] $index
    incr index
}

# inner nets named for probing, with no port
foreach net [lrange $spines [llength $ports] end] {
    set sx [dict get $spine_x $net]
    set sy [expr {[dict get $spine_top $net] - 0.5}]
    box values [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$sx + 0.2}] [expr {$sy + 0.2}]
    label $net FreeSans 0.5 0 0 0 c metal3
}

select top cell
writeall force
gds write ../gloss_opamp.gds
quit -noprompt
