drc off
snap internal
load csa -force

# Every device is a kit generator cell centred on its place. Its guard ring is the body tie, its fingers
# reach metal 1, and all wiring above metal 1 is drawn here. Nets meet on vertical metal 3 trunks in a
# bundle at the left edge. in runs between the vss and vdd trunks, which shield it from amp and fb.
set trunks {vss in vdd vcp vbp drain fold vcn vbn amp pz fb vgf va rng rng_b fb_range amp_range}
set trunk_pitch 1.3
set trunk_width 0.5
set left 25.0
set gap 2.2
set reach [dict create]

proc snapped {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc via {kind x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    box values [snapped [expr {$x - $half}]]um [snapped [expr {$y - $half}]]um \
        [snapped [expr {$x + $half}]]um [snapped [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc trunk_x {net} {
    global trunks trunk_pitch
    return [expr {1.0 + $trunk_pitch * [lsearch -exact $trunks $net]}]
}

proc touch {net y} {
    global reach
    dict lappend reach $net $y
}

# device generator cell, placed with its ring centred on x y
# The generator centres the ring, so with no lower gate contact the fingers sit below the cell's origin by
# half a contact row, which is measured here against the same device with both contact rows.
proc device {name type w l nf x y} {
    global devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 1 botc 0]
    set full [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l 1 nf 1 guard 1]
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    getcell $cell child 0 0
    identify $name
    set ring [lmap v [cellname list property $cell FIXED_BBOX] {expr {$v / 200.0}}]
    set shift [expr {[lindex $ring 3] - [lindex [cellname list property $full FIXED_BBOX] 3] / 200.0}]
    dict set devices $name [dict create w $w l $l nf $nf x $x y [expr {$y + $shift}] \
        x1 [expr {$x + [lindex $ring 0]}] y1 [expr {$y + [lindex $ring 1]}] \
        x2 [expr {$x + [lindex $ring 2]}] y2 [expr {$y + [lindex $ring 3]}]]
}

proc field {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc strip_x {name i} {
    set pitch [expr {[field $name l] + 0.29}]
    return [expr {[field $name x] + ($i - [field $name nf] / 2.0) * $pitch}]
}

proc half_height {type w} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l 1 nf 1 guard 1 botc 0]
    return [expr {[lindex [cellname list property $cell FIXED_BBOX] 3] / 200.0}]
}

# metal 2 bar at y from the net's trunk to the device's right end, with vias on the listed strips
proc bar {net y names_strips} {
    set right 0
    foreach {name strips} $names_strips {
        foreach i $strips {
            via via1 [strip_x $name $i] $y 0.26
        }
        set right [expr {max($right, [strip_x $name [field $name nf]] + 0.2)}]
    }
    set xt [trunk_x $net]
    rect m2 [expr {$xt - 0.2}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    via via2 $xt $y
    touch $net $y
}

# gates of the listed devices joined on metal 1 above the fingers, taken to the trunk on metal 2
proc gate {net names} {
    set first [lindex $names 0]
    set y [expr {[field $first y] + [field $first w] / 2.0 + 0.3}]
    set x1 1e9
    set x2 -1e9
    foreach name $names {
        set x1 [expr {min($x1, [strip_x $name 0] + 0.1)}]
        set x2 [expr {max($x2, [strip_x $name [field $name nf]] - 0.1)}]
    }
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via via1 [expr {$x1 + 0.2}] $y
    set xt [trunk_x $net]
    rect m2 [expr {$xt - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.35}] [expr {$y + 0.15}]
    via via2 $xt $y
    touch $net $y
}

# lower sides of the guard rings contacted and joined on metal 1 to the supply trunk
proc tie {net names} {
    set first [lindex $names 0]
    set y [field $first y1]
    set right 0
    foreach name $names {
        box values [snapped [expr {[field $name x1] + 0.4}]]um [snapped [expr {$y - 0.085}]]um \
            [snapped [expr {[field $name x2] - 0.4}]]um [snapped [expr {$y + 0.085}]]um
        sky130::mcon_draw
        set right [expr {max($right, [field $name x2] - 0.3)}]
    }
    set xt [trunk_x $net]
    rect m1 [expr {$xt - 0.2}] [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    via via1 $xt $y
    via via2 $xt $y
    touch $net $y
}

# A dummy's gate, fingers and ring are one metal 1 patch, so LVS drops it as a shorted device.
proc dummy {name} {
    set x1 [expr {[strip_x $name 0] - 0.115}]
    set x2 [expr {[strip_x $name 1] + 0.115}]
    set top [field $name y2]
    rect m1 $x1 [expr {$top - 1.3}] $x2 [expr {$top + 0.115}]
    box values [snapped [expr {$x1 + 0.1}]]um [snapped [expr {$top - 0.085}]]um \
        [snapped [expr {$x2 - 0.1}]]um [snapped [expr {$top + 0.085}]]um
    sky130::mcon_draw
}

# one device in a row of its own: fingers alternate between the two nets from the left strip
proc single {name type w l nf gnet left_net right_net body} {
    global left gap cursor
    set half [half_height $type $w]
    set y [expr {$cursor + $half}]
    set pitch [expr {$l + 0.29}]
    device $name $type $w $l $nf [expr {$left + 1.0 + $nf * $pitch / 2.0}] $y
    set y [field $name y]
    set even {}
    set odd {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {lappend even $i} else {lappend odd $i}
    }
    set offset [expr {min(0.5, $w / 2.0 - 0.25)}]
    bar $left_net [expr {$y - $offset}] [list $name $even]
    bar $right_net [expr {$y + $offset}] [list $name $odd]
    gate $gnet $name
    tie $body $name
    set cursor [expr {[field $name y2] + $gap}]
}

set devices [dict create]

# capacitor array
# The plan reads as drawn, top row first. f is the fixed Cf unit and g a switched one, both with in on the top plate;
# p is a fixed Cpz unit and q a switched one, both with pz on the top plate. Both banks and the fixed Cpz
# units are centred on the array's middle.
set plan {
    {q q q q q q}
    {q q p p q q}
    {q p g g p q}
    {q p f g p q}
    {q q p p q q}
    {q q q q q q}
}
set bottom_net {f fb g fb_range p amp q amp_range}
set track {fb_range -2.7 fb -0.9 amp 0.9 amp_range 2.7}
set cap_pitch_x 11.0
set cap_pitch_y 10.0
set cap_x0 [expr {$left + 6.0}]
set cap_y0 5.0
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92]
set row_count [llength $plan]
set last_x [expr {$cap_x0 + 5 * $cap_pitch_x}]

for {set row 0} {$row < $row_count} {incr row} {
    set codes [lindex $plan [expr {$row_count - 1 - $row}]]
    set ry [expr {$cap_y0 + $row * $cap_pitch_y}]
    set used {}
    for {set col 0} {$col < 6} {incr col} {
        set code [lindex $codes $col]
        set ux [expr {$cap_x0 + $col * $cap_pitch_x}]
        box values [snapped $ux]um [snapped $ry]um [snapped $ux]um [snapped $ry]um
        getcell $unit child 0 0
        identify cap_${row}_${col}

        # bottom plate down to its net's metal 2 track
        set net [dict get $bottom_net $code]
        via via2 [expr {$ux + 3.35}] [expr {$ry + [dict get $track $net]}]
        if {$net ni $used} {lappend used $net}

        # pz top plates up to the metal 5 strip of the row
        if {$code in {p q}} {
            via via4 [expr {$ux - 0.73}] $ry 1.2
        }
    }
    foreach net $used {
        set y [expr {$ry + [dict get $track $net]}]
        set xt [trunk_x $net]
        rect m2 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$last_x + 3.6}] [expr {$y + 0.2}]
        via via2 $xt $y
        touch $net $y
    }
    if {"f" in $codes} {
        rect m5 [expr {$cap_x0 - 6.0}] [expr {$ry - 1.0}] [expr {$cap_x0 + $cap_pitch_x + 1.0}] [expr {$ry + 1.0}]
        rect m5 [expr {$last_x - $cap_pitch_x - 2.5}] [expr {$ry - 1.0}] [expr {$last_x + 5.5}] [expr {$ry + 1.0}]
    } else {
        rect m5 [expr {$cap_x0 - 6.0}] [expr {$ry - 1.0}] [expr {$last_x + 5.5}] [expr {$ry + 1.0}]
    }
}

# pz buses on both sides of the array, taken to the trunk at the lowest row
set top_row [expr {$cap_y0 + ($row_count - 1) * $cap_pitch_y}]
rect m5 [expr {$cap_x0 - 7.0}] [expr {$cap_y0 - 1.0}] [expr {$cap_x0 - 5.0}] [expr {$top_row + 1.0}]
rect m5 [expr {$last_x + 4.5}] [expr {$cap_y0 - 1.0}] [expr {$last_x + 6.5}] [expr {$top_row + 1.0}]
set xt [trunk_x pz]
rect m5 [expr {$xt - 0.8}] [expr {$cap_y0 - 1.0}] [expr {$cap_x0 - 5.0}] [expr {$cap_y0 + 1.0}]
via via4 $xt $cap_y0 1.2
via via3 $xt $cap_y0 0.4
touch pz $cap_y0

# in top plates joined on metal 4 in the gap between the two middle rows
set in_y [expr {$cap_y0 + 2.5 * $cap_pitch_y}]
set xt [trunk_x in]
rect m4 [expr {$xt - 0.3}] [expr {$in_y - 0.5}] [expr {$cap_x0 + 3 * $cap_pitch_x + 1.0}] [expr {$in_y + 0.5}]
foreach col {2 3} {
    set ux [expr {$cap_x0 + $col * $cap_pitch_x}]
    rect m4 [expr {$ux - 3.0}] [expr {$in_y - 2.0}] [expr {$ux + 1.5}] [expr {$in_y + 2.0}]
}
via via3 $xt $in_y 0.4
touch in $in_y

set cursor [expr {$top_row + 3.66 + 4.0}]

# Mf and Mpz array
# Rows are listed from the bottom, each as dummy, three units, dummy. Mf sits in the middle with the eight
# Mpz units around it, and every unit is named by its drain and source nets.
set array {
    {{pz amp} {pz amp} {pz amp}}
    {{pz amp} {in fb} {pz amp}}
    {{pz amp} {pz amp} {pz amp}}
}
set unit_pitch 3.6
set half [half_height nfet_01v8_lvt 8]
set row_index 0
foreach units $array {
    set y [expr {$cursor + $half}]
    set names {}
    for {set col 0} {$col < 5} {incr col} {
        set name m_${row_index}_${col}
        device $name nfet_01v8_lvt 8 1 1 [expr {$left + 2.0 + $col * $unit_pitch}] $y
        lappend names $name
    }
    set y [field [lindex $names 0] y]
    dummy [lindex $names 0]
    dummy [lindex $names 4]
    set nets [dict create]
    for {set col 1} {$col <= 3} {incr col} {
        lassign [lindex $units [expr {$col - 1}]] drain source
        dict lappend nets $drain [lindex $names $col] 0
        dict lappend nets $source [lindex $names $col] 1
    }
    set offsets {pz -3.0 amp -1.5 in 0.0 fb 1.5}
    dict for {net places} $nets {
        bar $net [expr {$y + [dict get $offsets $net]}] $places
    }
    gate vgf [lrange $names 1 3]
    tie vss $names
    set cursor [expr {[field [lindex $names 0] y2] + $gap}]
    incr row_index
}

# amplifier
single input pfet_01v8_lvt 5 0.5 16 in vdd drain vdd
single input_cascode pfet_01v8_lvt 5 0.5 16 vcp drain fold vdd
single cascode nfet_01v8 2 0.5 16 vcn fold amp vss
foreach part {1 2 3 4 5 6 7 8 9 10} {
    single sink$part nfet_01v8 2 8 8 vbn vss fold vss
}
foreach part {1 2} {
    single load$part pfet_01v8_lvt 6 8 8 vbp vdd amp vdd
}

# range switches and ties
single feedback_switch_n nfet_01v8_lvt 1 0.15 1 rng_b fb fb_range vss
single feedback_tie_n nfet_01v8_lvt 1 0.15 1 rng va fb_range vss
single pole_zero_switch_n nfet_01v8_lvt 6 0.15 1 rng_b amp amp_range vss
single pole_zero_tie_n nfet_01v8_lvt 2 0.15 1 rng va amp_range vss
single feedback_switch_p pfet_01v8_lvt 3 0.35 1 rng fb fb_range vdd
single feedback_tie_p pfet_01v8_lvt 3 0.35 1 rng_b va fb_range vdd
single pole_zero_switch_p pfet_01v8_lvt 4.5 0.35 4 rng amp amp_range vdd
single pole_zero_tie_p pfet_01v8_lvt 3 0.35 2 rng_b va amp_range vdd

# trunks, with the ports labelled at their upper ends
set ports {in amp fb pz va vgf vbn vcn vbp vcp rng rng_b vdd vss}
foreach net $trunks {
    set ys [dict get $reach $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    set xt [trunk_x $net]
    rect m3 [expr {$xt - $trunk_width / 2}] $y1 [expr {$xt + $trunk_width / 2}] $y2
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        box values [snapped [expr {$xt - 0.2}]]um [snapped [expr {$y2 - 0.6}]]um \
            [snapped [expr {$xt + 0.2}]]um [snapped [expr {$y2 - 0.2}]]um
        label $net c metal3
        port make [expr {$index + 1}]
    }
}

select top cell
file mkdir build/layout
gds write build/layout/csa.gds
quit -noprompt
