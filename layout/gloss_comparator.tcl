source [file join [file dirname [file normalize [info script]]] paint.tcl]

file mkdir build/layout/gloss_comparator
cd build/layout/gloss_comparator
foreach stale [glob -nocomplain *.mag] {file delete $stale}
drc off
load gloss_comparator -force
cellname delete (UNNAMED)
snap internal
units microns

# device table
# mos: name kind w l nf gate {stripe nets, left to right} body
# devices of one group abut and share the sides of their guard rings; rings of unequal
# height do not abut, so each width is a group of its own
proc mos {name kind w l gate stripes body} {
    return [list $name $kind $w $l [expr {[llength $stripes] - 1}] $gate $stripes $body]
}

# clock and swap drivers, then the swap switches of plus and of minus, drawn alike
set left_p [list \
    [list [mos MICP pfet 4 0.15 clk {vdd clkb} vdd]] \
    [list [mos MISP pfet 0.84 0.15 swap {vdd swapb} vdd]] \
    [list [mos MSP1 pfet 4 0.15 swap {fp plus} vdd] [mos MSP2 pfet 4 0.15 swapb {plus fn} vdd]] \
    [list [mos MSP4 pfet 4 0.15 swapb {fp minus} vdd] [mos MSP3 pfet 4 0.15 swap {minus fn} vdd]]]
set left_n [list \
    [list [mos MICN nfet 2 0.15 clk {vss clkb} vss]] \
    [list [mos MISN nfet 0.42 0.15 swap {vss swapb} vss]] \
    [list [mos MSN1 nfet 4 0.15 swapb {fp plus} vss] [mos MSN2 nfet 4 0.15 swap {plus fn} vss]] \
    [list [mos MSN4 nfet 4 0.15 swap {fp minus} vss] [mos MSN3 nfet 4 0.15 swapb {minus fn} vss]]]

# the core, mirrored about one vertical line
# The input pair is dummy, A, B, B, A, dummy in 40 um fingers, so that the centroids of
# M1 and M2 coincide and each has one finger with its source on either side. The tail
# fingers are two devices, one on each side, because the generator staggers the gate
# contacts of short fingers. M3 and M4 have two 16 um fingers, the fewest that put the
# source on both sides of the drain.
set core_p [list \
    [list [mos M3 pfet 16 0.5 y {p1 x p1} vdd]] \
    [list [mos MTa pfet 2 0.15 clkb {vdd tail} vdd]] \
    [list \
        [mos dummy_pl pfet 40 1.2 vdd {vdd vdd} vdd] \
        [mos M1a pfet 40 1.2 plus {p1 tail} vdd] \
        [mos M2a pfet 40 1.2 minus {tail p2} vdd] \
        [mos M2b pfet 40 1.2 minus {p2 tail} vdd] \
        [mos M1b pfet 40 1.2 plus {tail p1} vdd] \
        [mos dummy_pr pfet 40 1.2 vdd {vdd vdd} vdd]] \
    [list [mos MTb pfet 2 0.15 clkb {tail vdd} vdd]] \
    [list [mos M4 pfet 16 0.5 x {p2 y p2} vdd]]]

# the resets sit in a ring of their own between M5 and M6; it collects the charge that
# their junctions inject when p1, p2, x and y dip below vss at each strobe edge
set core_n [list \
    [list [mos M5 nfet 8 0.5 y {x vss} vss]] \
    [list \
        [mos MR1 nfet 2 0.3 clkb {p1 vss} vss] \
        [mos MR3 nfet 2 0.3 clkb {x vss} vss] \
        [mos MR4 nfet 2 0.3 clkb {vss y} vss] \
        [mos MR2 nfet 2 0.3 clkb {vss p2} vss]] \
    [list [mos M6 nfet 8 0.5 x {vss y} vss]]]

# output inverters, set-reset latch and output driver
set right_p [list \
    [list \
        [mos MIXP pfet 0.84 0.15 x {vdd xb} vdd] \
        [mos MIYP pfet 0.84 0.15 y {vdd yb} vdd] \
        [mos MNQBPA pfet 0.84 0.15 xb {vdd qb} vdd] \
        [mos MNQBPB pfet 0.84 0.15 q {qb vdd} vdd] \
        [mos MNQPA pfet 0.84 0.15 yb {vdd q} vdd] \
        [mos MNQPB pfet 0.84 0.15 qb {q vdd} vdd]] \
    [list [mos MIOP pfet 1.68 0.15 qb {vdd out} vdd]]]
set right_n [list \
    [list \
        [mos MIXN nfet 0.42 0.15 x {vss xb} vss] \
        [mos MIYN nfet 0.42 0.15 y {vss yb} vss]] \
    [list \
        [mos MNQBNA nfet 0.84 0.15 xb {qb mnqb_mid} vss] \
        [mos MNQBNB nfet 0.84 0.15 q {mnqb_mid vss} vss] \
        [mos MNQNA nfet 0.84 0.15 yb {q mnq_mid} vss] \
        [mos MNQNB nfet 0.84 0.15 qb {mnq_mid vss} vss] \
        [mos MION nfet 0.84 0.15 qb {vss out} vss]]]

set rows [dict create pfets [concat $left_p $core_p $right_p] nfets [concat $left_n $core_n $right_n]]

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

# groups left to right from x, returning the right edge
proc place_groups {groups x gap} {
    global centre_x
    foreach group $groups {
        set first 1
        foreach device $group {
            lassign $device name kind w l nf
            lassign [mos_geometry $kind $w $l $nf] ring half_x
            if {$first} {
                set cx [expr {$x + $half_x}]
                set first 0
            } else {
                set cx [expr {$x - 0.265 + $ring}]
            }
            set x [expr {$cx + $half_x}]
            dict set centre_x $name $cx
        }
        set x [expr {$x + $gap}]
    }
    return [expr {$x - $gap}]
}
proc groups_width {groups gap} {
    set width [expr {-$gap}]
    foreach group $groups {
        set width [expr {$width + 0.53 + $gap}]
        foreach device $group {
            lassign $device name kind w l nf
            lassign [mos_geometry $kind $w $l $nf] ring
            set width [expr {$width + 2 * $ring}]
        }
    }
    return $width
}

# x placement
# Minimum devices sit on a 1.58 um lattice (gaps of 1.05 um between groups), and the nfets
# are offset by half of it. A pfet drain and an nfet gate of one net meet on one track
# between the rows, and the offset keeps their risers apart.
set left_spines {clk swap swapb clkb vss fp plus vdd minus fn}
set right_spines {q xb x {} y yb qb out}
set lattice_gap 1.05
set x0 [expr {2.0 + 1.5 * [llength $left_spines] + 1.0}]
set centre_x {}
set left_end [place_groups $left_p $x0 $lattice_gap]
place_groups $left_n [expr {$x0 + 0.79}] $lattice_gap
set core_half [expr {[groups_width $core_p 1.5] / 2.0}]
set centre [expr {$left_end + 1.5 + $core_half}]
place_groups $core_p [expr {$centre - $core_half}] 1.5

# M5 and M6 stand one gap apart from the resets, which leaves room for the risers of p1 and p2
set reset_half [expr {[groups_width [lrange $core_n 1 1] 0] / 2.0}]
place_groups [lrange $core_n 1 1] [expr {$centre - $reset_half}] 0
lassign [mos_geometry nfet 8 0.5 1] ring half_x
dict set centre_x M5 [expr {$centre - $reset_half - 1.5 - $half_x}]
dict set centre_x M6 [expr {$centre + $reset_half + 1.5 + $half_x}]

set right_x [expr {$centre + $core_half + 1.5}]
set right_end [place_groups $right_p $right_x $lattice_gap]
place_groups $right_n [expr {$right_x + 0.79}] $lattice_gap
set spine_x {}
set count 0
foreach net $left_spines {
    dict set spine_x $net [expr {2.0 + 1.5 * $count}]
    incr count
}
set count 0
foreach net $right_spines {
    if {$net ne ""} {dict set spine_x $net [expr {$right_end + 2.5 + 1.5 * $count}]}
    incr count
}

# p1 and p2 rise beside the resets, on either side of the centre line
dict set spine_x p1 [expr {$centre - $reset_half - 0.75}]
dict set spine_x p2 [expr {$centre + $reset_half + 0.75}]

set row_half {}
foreach row {pfets nfets} {
    set half_height 0
    foreach group [dict get $rows $row] {
        foreach device $group {
            lassign $device name kind w l nf
            lassign [mos_geometry $kind $w $l $nf] ring half_x half_y
            set half_height [expr {max($half_height, $half_y)}]
        }
    }
    dict set row_half $row $half_height
}

# low-pass resistors lying one above the other, the lower one moved right so that the
# risers at their ends pass each other; capacitor units above them
set resistors {{R1 inp fp} {R2 inn fn}}
set res_l 93
set res_body [expr {($res_l - 0.32) / 2.0}]
set res_half_l [expr {$res_body + 2.16}]
set res_row 6.0
dict set centre_x R1 [expr {$x0 + $res_half_l}]
dict set centre_x R2 [expr {$x0 + $res_half_l + 3.0}]
# two units for each input, because the kit's MIM is at most 30 um square
set cap_w 22.34

# tracks of each channel from the top
# Nets from the row above come first and nets from the row below last, so that risers from
# above and below share only the tracks of nets that both rows reach. Nets of the two halves
# lie in mirrored order, and no clock runs beside them.
set channel_order {
    0 {inp inn}
    1 {fp fn clk swap swapb clkb vdd q xb x plus minus y yb qb}
    2 {vdd out fp plus p1 tail p2 minus fn q xb x swapb y yb qb clkb swap clk}
    3 {out mnq_mid mnqb_mid q qb fp plus xb x p1 vss p2 y yb minus fn swapb clkb}}
set mirrored {{p1 p2} {x y} {plus minus} {fp fn} {xb yb} {q qb}}

set pitch 1.0
set margins {0 {1.2 1.2} 1 {1.5 1.5} 2 {1.5 1.5} 3 {1.2 1.2}}
set track_y {}
set y 0.0
set row_names {filters pfets nfets}
for {set channel 0} {$channel <= 3} {incr channel} {
    set order [dict get $channel_order $channel]
    lassign [dict get $margins $channel] top bottom
    set index 0
    foreach net $order {
        dict set track_y "$channel,$net" [expr {$y - $top - $index * $pitch}]
        incr index
    }
    set y [expr {$y - $top - max(0, [llength $order] - 1) * $pitch - $bottom}]
    if {$channel < 3} {
        set row [lindex $row_names $channel]
        dict set row_top $row $y
        if {$row eq "filters"} {
            set y [expr {$y - $res_row}]
        } else {
            set y [expr {$y - 2 * [dict get $row_half $row]}]
        }
        dict set row_bottom $row $y
    }
}

# terminals: up ones go to the channel above their row, down ones to the channel below
set terminals {}
proc terminal {channel net x y} {
    global terminals track_y
    if {![dict exists $track_y "$channel,$net"]} {error "no track for $net in channel $channel"}
    lappend terminals [list $channel $net $x $y]
}

# resistors
foreach device $resistors {
    lassign $device name top bottom
    set cx [dict get $centre_x $name]
    set cy [expr {[dict get $row_top filters] - ($name eq "R1" ? 1.5 : 4.5)}]
    box values [expr {$cx - $res_half_l}] [expr {$cy - 0.175}] [expr {$cx - $res_half_l}] [expr {$cy - 0.175}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $res_l nx 1 guard 0
    # the generator draws the body upright; a quarter turn clockwise keeps the lower left corner
    select cell $name
    rotate 90
    select clear
    terminal 0 $top [expr {$cx + $res_body + 1.0}] $cy
    terminal 1 $bottom [expr {$cx - $res_body - 1.0}] $cy
}

# transistors
set row_index 1
foreach row {pfets nfets} {
    set cy [expr {[dict get $row_top $row] - [dict get $row_half $row]}]
    foreach group [dict get $rows $row] {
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
            if {$nf > 1} {
                set first_gate [expr {$cx - ($nf - 1) / 2.0 * $pitch_x}]
                set last_gate [expr {$cx + ($nf - 1) / 2.0 * $pitch_x}]
                rect m1 [expr {$first_gate - 0.145}] [expr {$cy + $pad_low}] \
                    [expr {$last_gate + 0.145}] [expr {$cy + $pad_low + 0.23}]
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
    }
    incr row_index
}

# one nwell over the pfet row
rect nwell [expr {$x0 - 0.5}] [dict get $row_bottom pfets] [expr {$right_end + 0.5}] [dict get $row_top pfets]

# capacitor units in a row above the inputs, top plates down to lanes, bottom plates up
set lanes {}
set spine_points {}
set cap_y0 4.5
set cap_half_x [expr {$cap_w / 2.0 + 0.93}]
set cap_half_y [expr {$cap_w / 2.0 + 0.2}]
set cap_x0 $x0
set vss_lane [expr {$cap_y0 + 2 * $cap_half_y + 2.0}]
set count 0
foreach {name net} {C1a fp C1b fp C2a fn C2b fn} {
    set cap_left [expr {$cap_x0 + $count * (2 * $cap_half_x + 2.0)}]
    box values $cap_left $cap_y0 $cap_left $cap_y0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_w l $cap_w nx 1 ny 1
    set cx [expr {$cap_left + $cap_half_x}]
    set cy [expr {$cap_y0 + $cap_half_y}]
    set stub [expr {$cx - 0.73}]
    set strip [expr {$cx + $cap_w / 2.0 + 0.67}]
    set lane [expr {$cap_y0 - 1.5 - ($net eq "fn") * 1.5}]
    vwire m4 $stub [expr {$cy - 5.0}] $lane 0.8
    lappend lanes [list $net $stub $lane]
    vwire m4 $strip [expr {$cy + 5.0}] $vss_lane 0.48
    set last_strip $strip
    incr count
}
lappend lanes [list vss $last_strip $vss_lane]

# lanes on metal 4 to the spines
foreach item $lanes {
    lassign $item net x lane
    set sx [dict get $spine_x $net]
    hwire m4 $lane $sx $x 0.8
    via3 $sx $lane
    dict lappend spine_points $net $lane
}

# track extents; the nets of a mirrored pair get the same one
set spans {}
foreach item $terminals {
    lassign $item channel net x
    dict lappend spans "$channel,$net" $x
}
dict for {key y} $track_y {
    lassign [split $key ,] channel net
    if {[dict exists $spine_x $net]} {dict lappend spans $key [dict get $spine_x $net]}
}
foreach pair $mirrored {
    for {set channel 0} {$channel <= 3} {incr channel} {
        lassign $pair first second
        set keys [list "$channel,$first" "$channel,$second"]
        if {![dict exists $spans [lindex $keys 0]] || ![dict exists $spans [lindex $keys 1]]} continue
        set union [concat [dict get $spans [lindex $keys 0]] [dict get $spans [lindex $keys 1]]]
        foreach key $keys {dict set spans $key $union}
    }
}

# tracks, stubs and spines
dict for {key y} $track_y {
    lassign [split $key ,] channel net
    if {![dict exists $spans $key]} {error "track $key has no terminal"}
    set xs {}
    foreach item $terminals {
        lassign $item c n x y0
        if {$c == $channel && $n eq $net} {
            lappend xs $x
            vwire m1 $x $y0 $y 0.17
            via1 $x $y
        }
    }
    # pads of one net that land closer than the m1 spacing are joined, because the rule ignores nets
    set sorted [lsort -real $xs]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$right - $left < 0.52} {hwire m1 $y [expr {$left - 0.19}] [expr {$right + 0.19}] 0.38}
    }
    if {[dict exists $spine_x $net]} {
        via2 [dict get $spine_x $net] $y
        dict lappend spine_points $net $y
    }
    set span [dict get $spans $key]
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$span] - 0.2}] [expr {[tcl::mathfunc::max {*}$span] + 0.2}] 0.4
}
dict for {net points} $spine_points {
    set sx [dict get $spine_x $net]
    set top [expr {[tcl::mathfunc::max {*}$points] + 1.0}]
    vwire m3 $sx [expr {[tcl::mathfunc::min {*}$points] - 0.3}] $top 0.5
    dict set spine_top $net $top
}

# ports on metal, in the order of the schematic; inp and inn on their tracks
set index 1
foreach net {vdd vss inp inn swap clk out} {
    if {[dict exists $spine_top $net]} {
        port_label $net m3 [dict get $spine_x $net] [expr {[dict get $spine_top $net] - 0.5}] $index
    } else {
        set span [dict get $spans "0,$net"]
        port_label $net m2 [expr {[tcl::mathfunc::min {*}$span] + 0.2}] [dict get $track_y "0,$net"] $index
    }
    incr index
}

# nets that the testbench probes
foreach net {x y plus minus} {
    set sx [dict get $spine_x $net]
    set sy [expr {[dict get $spine_top $net] - 0.5}]
    box values [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$sx + 0.2}] [expr {$sy + 0.2}]
    label $net FreeSans 0.5 0 0 0 c metal3
}

select top cell
writeall force
gds write ../gloss_comparator.gds
quit -noprompt
