file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag] {file delete $stale}
drc off
load gloss_core -force
cellname delete (UNNAMED)
snap internal
units microns

# paint helpers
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

# device table
# mos: name kind w l nf gate {stripe nets, left to right} body
# res: name kind l top bottom
# devices of one group abut and share the sides of their guard rings
proc mos {name kind w l gate stripes body} {
    return [list $name $kind $w $l [expr {[llength $stripes] - 1}] $gate $stripes $body]
}
proc interdigitated {prefix l gate source_d drain_d source_r drain_r middle middle_gate middle_stripes {middle_w 20}} {
    set group {}
    set count 0
    foreach side {d r d r d r d r d r m r d r d r d r d r d} {
        switch $side {
            d {lappend group [mos ${prefix}_d$count nfet 20 $l $gate [list $source_d $drain_d] vss]}
            r {lappend group [mos ${prefix}_r$count nfet 20 $l $gate [list $source_r $drain_r] vss]}
            m {lappend group [mos $middle nfet $middle_w $l $middle_gate $middle_stripes vss]}
        }
        incr count
    }
    return $group
}

set resistors [list \
    {Rg_d res0p35 8.4 vgd gate_d M_rf_d} \
    {Rg_r res0p35 8.4 vgr gate_r M_rf_r} \
    {Rt_r res1p41 16.8 vg vgr M_dc_r} \
    {Rt_d res1p41 16.8 vg vgd M_dc_d} \
    {R_set res0p35 12 vss vset M_vg} \
    {R_ov res1p41 19.6 iref vbn dummy_r}]

set quad [list \
    [list [mos dummy_l nfet 6.4 0.7 vrect {vrect vrect} vrect] [mos M_rf_d nfet 6.4 0.7 gate_d {vrect vdd} vrect]] \
    [list [mos M_rf_r nfet 6.4 0.7 gate_r {vrep vdd} vrep] [mos M_dc_r nfet 6.4 0.7 vgr {vrep vdd} vrep]] \
    [list [mos M_dc_d nfet 6.4 0.7 vgd {vrect vdd} vrect] [mos dummy_r nfet 6.4 0.7 vrect {vrect vrect} vrect]] \
    [list [mos M_vg nfet 3.2 0.7 vg {vset vg} vset]]]

set pfets [list \
    [list [mos M_p_d pfet 20 1 vbp {vdd vbp} vdd]] \
    [list [mos M_p_bc pfet 10 1 vbp {vdd vbc} vdd]] \
    [list [mos M_p_dac pfet 9.3 1 vbp {vdd ib_dac} vdd]] \
    [list [mos M_p_vg pfet 10 1 vbp {vdd vg vdd vg vdd vg vdd} vdd]]]

set cascodes [interdigitated M_tc 0.5 vbc tail_d vrect tail_r vrep M_c_in vbc {in_mid vbn}]
lappend cascodes [mos M_c_amp nfet 20 0.5 vbc {amp_mid ib_amp} vss]
lappend cascodes [mos M_c_buf nfet 20 0.5 vbc {buf_mid ib_buf} vss]
lappend cascodes [mos M_c_out nfet 20 0.5 vbc {out_mid ib_out} vss]
set cascodes [list $cascodes [list [mos M_bc nfet 2.4 4 vbc {vss vbc} vss]]]

set sinks [list [mos dummy_sl nfet 20 2 vss {vss vss} vss]]
set sinks [concat $sinks [interdigitated M_t 2 iref vss tail_d vss tail_r M_in vbn {vss in_mid vss} 25]]
lappend sinks [mos M_s_p nfet 25 2 vbn {vss vbp vss} vss]
lappend sinks [mos M_s_amp nfet 25 2 vbn {vss amp_mid vss} vss]
lappend sinks [mos M_s_buf nfet 25 2 vbn {vss buf_mid vss} vss]
lappend sinks [mos M_s_out nfet 25 2 vbn {vss out_mid vss} vss]
lappend sinks [mos dummy_sr nfet 20 2 vss {vss vss} vss]
set sinks [list $sinks]

# rows from top to bottom, with the channel above each row
set row_names {resistors quad pfets cascodes sinks}
set row_groups [dict create quad $quad pfets $pfets cascodes $cascodes sinks $sinks]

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
proc res_geometry {kind l} {
    set body [expr {($l - 0.32) / 2.0}]
    return [list [expr {$kind eq "res0p35" ? 0.175 : 0.705}] [expr {$body + 2.16}] $body]
}

# x placement
set device_x0 58.0
set group_gap 1.5
set island_gap 3.4
foreach row {quad pfets cascodes sinks} {
    set x $device_x0
    set half_height 0
    foreach group [dict get $row_groups $row] {
        set first 1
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
        set x [expr {$x + ($row eq "quad" ? $island_gap : $group_gap)}]
    }
    dict set row_half $row $half_height
}
set res_height 0
foreach device $resistors {
    lassign $device name kind l top bottom below
    lassign [res_geometry $kind $l] half_w half_h
    set cx [dict get $centre_x $below]
    if {$name eq "R_set"} {set cx [expr {$cx + 4.0}]}
    # a wide unit clears its neighbour over M_dc_d only when moved off the dummy's centre
    if {$name eq "R_ov"} {set cx [expr {$cx + 1.0}]}
    dict set centre_x $name $cx
    set res_height [expr {max($res_height, 2 * $half_h)}]
}

# terminals: up ones go to the channel above their row, down ones to the channel below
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
    if {$row eq "resistors"} {
        foreach device $resistors {
            lassign $device name kind l top bottom
            note_net $row_index $top up
            note_net [expr {$row_index + 1}] $bottom down
        }
    } else {
        foreach group [dict get $row_groups $row] {
            foreach device $group {
                lassign $device name kind w l nf gate stripes body
                note_net $row_index $gate up
                foreach net $stripes {note_net [expr {$row_index + 1}] $net down}
                note_net [expr {$row_index + 1}] $body down
            }
        }
    }
    incr row_index
}
# deep nwell tap and the grounded top plate of Cc_r
note_net 2 vdd down
note_net 0 vss up

# nets that leave their channel get a spine on metal 3 at the left
set ports {vdd vss rf_in iref vg vgd vgr vrect vrep ib_amp ib_buf ib_dac ib_out}
set cap_top_nets {vrect vrep vgd vgr vg vbc iref vss}
set net_channels {}
dict for {key side} $channel_nets {
    lassign [split $key ,] channel net
    dict lappend net_channels $net $channel
}
set spines {}
foreach net [lsort [dict keys $net_channels]] {
    if {[llength [dict get $net_channels $net]] > 1 || $net in $ports || $net in $cap_top_nets} {
        lappend spines $net
    }
}
set spine_x {}
set count 0
foreach net $spines {
    dict set spine_x $net [expr {2.0 + 1.5 * $count}]
    incr count
}

# track order in a channel: nets from above, nets from both sides, nets from below
set pitch 1.0
set margins {0 {1.2 1.2} 1 {1.2 3.0} 2 {3.5 3.5} 3 {1.2 1.2} 4 {1.2 1.2} 5 {1.2 1.2}}
set track_y {}
set y 0.0
for {set channel 0} {$channel <= 5} {incr channel} {
    set order {}
    foreach side {down both up} {
        dict for {key value} $channel_nets {
            lassign [split $key ,] c net
            if {$c == $channel && $value eq $side} {lappend order $net}
        }
    }
    lassign [dict get $margins $channel] top bottom
    set index 0
    foreach net $order {
        dict set track_y "$channel,$net" [expr {$y - $top - $index * $pitch}]
        incr index
    }
    set y [expr {$y - $top - max(0, [llength $order] - 1) * $pitch - $bottom}]
    if {$channel < 5} {
        set row [lindex $row_names $channel]
        dict set row_top $row $y
        if {$row eq "resistors"} {
            set y [expr {$y - $res_height}]
        } else {
            set y [expr {$y - 2 * [dict get $row_half $row]}]
        }
        dict set row_bottom $row $y
    }
}

# resistors, bottoms aligned
foreach device $resistors {
    lassign $device name kind l top bottom
    lassign [res_geometry $kind $l] half_w half_h body
    set cx [dict get $centre_x $name]
    set cy [expr {[dict get $row_bottom resistors] + $half_h}]
    box values [expr {$cx - $half_w}] [expr {$cy - $half_h}] [expr {$cx - $half_w}] [expr {$cy - $half_h}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string range $kind 3 end] $name \
        w [expr {$kind eq "res0p35" ? 0.35 : 1.41}] l $l nx 1 guard 0
    terminal 0 $top $cx [expr {$cy + $body + 1.0}]
    terminal 1 $bottom $cx [expr {$cy - $body - 1.0}]
}

# transistors
set row_index 1
foreach row {quad pfets cascodes sinks} {
    set cy [expr {[dict get $row_top $row] - [dict get $row_half $row]}]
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
    }
    incr row_index
}

# wells: the quad and M_vg sit in pwell islands of one deep nwell, tied to their own sources
set quad_cy [expr {[dict get $row_top quad] - [dict get $row_half quad]}]
set islands {}
foreach group $quad {
    set x1 1e9
    set x2 -1e9
    set half 0
    foreach device $group {
        lassign $device name kind w l nf
        lassign [mos_geometry $kind $w $l $nf] ring half_x half_y
        set cx [dict get $centre_x $name]
        set x1 [expr {min($x1, $cx - $half_x)}]
        set x2 [expr {max($x2, $cx + $half_x)}]
        set half [expr {max($half, $half_y)}]
    }
    lappend islands [list $x1 [expr {$quad_cy - $half}] $x2 [expr {$quad_cy + $half}]]
}
set deep_x1 [expr {[lindex $islands 0 0] - 2.5}]
set deep_x2 [expr {[lindex $islands end 2] + 2.5}]
set deep_y1 [expr {[dict get $row_bottom quad] - 2.5}]
set deep_y2 [expr {[dict get $row_top quad] + 2.5}]
rect dnwell $deep_x1 $deep_y1 $deep_x2 $deep_y2
rect nwell [expr {$deep_x1 - 0.4}] [expr {$deep_y1 - 0.4}] [expr {$deep_x2 + 0.4}] [expr {$deep_y2 + 0.4}]
foreach island $islands {rect pwell {*}$island}
set tap_x [expr {$deep_x1 + 1.2}]
set tap_y1 [expr {$quad_cy - 2.5}]
set tap_y2 [expr {$quad_cy + 2.5}]
rect nsubdiff [expr {$tap_x - 0.35}] $tap_y1 [expr {$tap_x + 0.35}] $tap_y2
rect nsubdiffcont [expr {$tap_x - 0.085}] [expr {$tap_y1 + 0.2}] [expr {$tap_x + 0.085}] [expr {$tap_y2 - 0.2}]
rect locali [expr {$tap_x - 0.17}] [expr {$tap_y1 + 0.1}] [expr {$tap_x + 0.17}] [expr {$tap_y2 - 0.1}]
rect mcon [expr {$tap_x - 0.085}] [expr {$tap_y1 + 0.2}] [expr {$tap_x + 0.085}] [expr {$tap_y2 - 0.2}]
rect m1 [expr {$tap_x - 0.15}] [expr {$tap_y1 + 0.14}] [expr {$tap_x + 0.15}] [expr {$tap_y2 - 0.14}]
terminal 2 vdd $tap_x [expr {$tap_y1 + 0.3}]

set pfet_x1 [expr {$device_x0 - 0.5}]
lassign [mos_geometry pfet 10 1 6] ring half_x
set pfet_x2 [expr {[dict get $centre_x M_p_vg] + $half_x + 0.5}]
rect nwell $pfet_x1 [dict get $row_bottom pfets] $pfet_x2 [dict get $row_top pfets]

# capacitors
set cap_x0 [expr {$device_x0 + 0.5}]
proc single_cap {name w x0 y_top} {
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$w / 2.0 + 0.2}]
    box values $x0 [expr {$y_top - 2 * $half_y}] $x0 [expr {$y_top - 2 * $half_y}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx 1 ny 1
    set cx [expr {$x0 + $half_x}]
    set cy [expr {$y_top - $half_y}]
    # centre, top plate stub x, top edge, bottom strip right edge, right edge, bottom edge
    return [list $cx [expr {$cx - 0.73}] [expr {$cy + $w / 2.0 - 0.195}] [expr {$cx + $w / 2.0 + 0.91}] \
        [expr {$x0 + 2 * $half_x}] [expr {$y_top - 2 * $half_y}] $cy]
}

# the coupling pair sits beside the gate resistors over bare substrate, so that nothing but
# its own gate line runs under the bottom plate; a metal 3 tab joins the plate to that line
set res_bottom [dict get $row_bottom resistors]
set tab_y [expr {$res_bottom + 0.8}]
set cc_top [expr {$res_bottom + 0.3 + 13.6}]
set rf_d_x [dict get $centre_x M_rf_d]
set rf_r_x [dict get $centre_x M_rf_r]
set cc_d_x0 [expr {$rf_d_x - 2.0 - 15.06}]
lassign [single_cap Cc_d 13.2 $cc_d_x0 $cc_top] cc_d_x cc_d_stub cc_d_top
hwire m3 $tab_y [expr {$cc_d_x0 + 14.8}] [expr {$rf_d_x + 0.25}] 0.5
set cc_r_x0 [expr {[dict get $centre_x R_set] + 3.0}]
lassign [single_cap Cc_r 13.2 $cc_r_x0 $cc_top] cc_r_x cc_r_stub cc_r_top
hwire m3 $tab_y [expr {$rf_r_x - 0.25}] [expr {$cc_r_x0 + 0.3}] 0.5
foreach x [list $rf_d_x $rf_r_x] {
    via2 $x $tab_y
    via1 $x $tab_y
}
set vss_top_y [dict get $track_y "0,vss"]
vwire m4 $cc_r_stub [expr {$cc_r_top - 0.5}] $vss_top_y 0.8
via3 $cc_r_stub $vss_top_y
via2 $cc_r_stub $vss_top_y
extend 0 vss $cc_r_stub
set rf_label_x $cc_d_stub
set rf_label_y [expr {$cc_d_top - 3.0}]

# hold pair over the devices, bottom plates to a vss bus on the right
set lanes {}
set spine_points {}
set y [dict get $row_top quad]
set bus_x [expr {$cap_x0 + 57.0}]
set bus_top $y
foreach {name net} {Ch_d vrect Ch_r vrep} {
    set lane [expr {$y - 0.8}]
    set y_top [expr {$y - 4.0}]
    set cx [expr {$cap_x0 + 27.46}]
    set cy [expr {$y_top - 26.0}]
    # the generator places an array by the outline of its upper right unit
    box values [expr {$cx + 0.6}] [expr {$cy + 0.6}] [expr {$cx + 0.6}] [expr {$cy + 0.6}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 25 l 25 nx 2 ny 2
    # join the two columns of top plates above and the two bottom strips below
    foreach stub {-14.76 13.3} {vwire m4 [expr {$cx + $stub}] [expr {$cy + 26.4}] [expr {$cy + 27.9}] 0.52}
    hwire m4 [expr {$cy + 27.6}] [expr {$cx - 15.02}] [expr {$cx + 13.56}] 0.6
    foreach strip {-0.86 27.2} {vwire m4 [expr {$cx + $strip}] [expr {$cy - 27.9}] [expr {$cy - 26.4}] 0.52}
    hwire m4 [expr {$cy - 27.6}] [expr {$cx - 1.12}] [expr {$cx + 27.46}] 0.6
    hwire m4 $cy [expr {$cx + 27.2}] $bus_x 1.0
    vwire m4 [expr {$cx - 14.76}] [expr {$cy + 27.6}] $lane 0.8
    lappend lanes [list $net [expr {$cx - 14.76}] $lane]
    set y [expr {$cy - 27.9 - 1.0}]
}

# bypass capacitors in a row under the hold pair, bottom plates to one vss line above them,
# top plates down to lanes below, the rightmost on the lowest lane so that no strap crosses another
set vss_line [expr {$y - 0.8}]
set count 0
foreach {name net} {Cb_d vgd Cb_r vgr Cb_g vg Cb_bc vbc Cb_n iref} {
    set x0 [expr {$cap_x0 + $count * 26.8}]
    lassign [single_cap $name 22.4 $x0 [expr {$y - 2.4}]] cx stub top strip right bottom cy
    vwire m4 [expr {$strip - 0.24}] [expr {$cy + 11.0}] $vss_line 0.48
    set lane [expr {$bottom - 1.5 - $count * 1.4}]
    vwire m4 $stub [expr {$cy - 10.0}] $lane 0.8
    lappend lanes [list $net $stub $lane]
    set last_strip $strip
    incr count
}
hwire m4 $vss_line [dict get $spine_x vss] $last_strip 1.0
via3 [dict get $spine_x vss] $vss_line
dict lappend spine_points vss $vss_line
vwire m4 $bus_x $bus_top $vss_line 1.0

# lanes on metal 4 to the spines
foreach item $lanes {
    lassign $item net x lane
    set sx [dict get $spine_x $net]
    hwire m4 $lane $sx $x 0.8
    via3 $sx $lane
    dict lappend spine_points $net $lane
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
    if {$net eq "rf_in"} {
        box values [expr {$rf_label_x - 0.5}] [expr {$rf_label_y - 0.5}] [expr {$rf_label_x + 0.5}] [expr {$rf_label_y + 0.5}]
        label $net FreeSans 0.5 0 0 0 c metal4
    } else {
        set sx [dict get $spine_x $net]
        set sy [expr {[dict get $spine_top $net] - 0.5}]
        box values [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$sx + 0.2}] [expr {$sy + 0.2}]
        label $net FreeSans 0.5 0 0 0 c metal3
    }
    port make $index
    incr index
}

# gate nets named for probing, with no port
foreach {net x0 x1} [list gate_d [expr {$cc_d_x0 + 14.8}] $rf_d_x gate_r $rf_r_x [expr {$cc_r_x0 + 0.3}]] {
    set x [expr {($x0 + $x1) / 2.0}]
    box values [expr {$x - 0.2}] [expr {$tab_y - 0.2}] [expr {$x + 0.2}] [expr {$tab_y + 0.2}]
    label $net FreeSans 0.5 0 0 0 c metal3
}

select top cell
writeall force
gds write gloss_core.gds
quit -noprompt
