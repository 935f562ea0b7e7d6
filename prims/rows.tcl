# Matched rows: slots of two fingers round a shared drain, end dummies tied to the ring

namespace eval rows {}

# Width of a row of slots with one dummy gate at each end
proc rows::width {l slots} {
    set gates [expr {2 * $slots + 2}]
    set sd [tech::r sd_length]
    return [expr {$gates * $l + ($gates + 1) * $sd}]
}

# Height from the lowest source and drain bus to the top of the highest gate bus
proc rows::bus_y {w sd_nets gate_nets} {
    set gap [tech::r polycont_diff_space]
    set cont [tech::r cont]
    set long [tech::r via1_long]
    set pitch [tech::r row_bus_pitch]
    set first_up [expr {$w + $gap + $cont + [tech::r row_bus_clear]}]
    set first_down [expr {-$gap - $cont - [tech::r row_bus_clear]}]
    set up {}
    for {set k 0} {$k < $gate_nets} {incr k} {
        lappend up [expr {$first_up + $k * $pitch}]
    }
    set down {}
    for {set k 0} {$k < $sd_nets} {incr k} {
        lappend down [expr {$first_down - $k * $pitch}]
    }
    return [dict create up $up down $down \
        top [expr {$first_up + ($gate_nets - 1) * $pitch + $long}] \
        bottom [expr {$first_down - ($sd_nets - 1) * $pitch - $long}]]
}

# Draw one active row at x0 y0 (lower left diffusion corner). Slot k has its
# drain on net index [lindex $drains k] and its gates on [lindex $gates k]; every
# source is net index 0 of the buses below. The end dummies and the outer regions
# are tied on li to x = left and x = right, where the ring's li lies.
proc rows::active {type w l drains gates x0 y0 sd_nets gate_nets left right} {
    set slots [llength $drains]
    set dummy [list 1]
    for {set k 0} {$k < 2 * $slots} {incr k} {lappend dummy 0}
    lappend dummy 1
    set row [mos::fingers $type $w $l $dummy $x0 $y0]
    set y1 [dict get $row y1]
    set cont [tech::r cont]
    set gap [tech::r polycont_diff_space]
    set enc [tech::r cont_diff_enc]
    set half_via [expr {[tech::r via1] / 2}]
    set long [tech::r via1_long]
    set li_end [expr {[tech::r li_cont_enc] - $enc}]
    set buses [rows::bus_y $w $sd_nets $gate_nets]

    # Net of every source and drain region, and of every gate
    set region_net [list tie]
    set gate_net [list tie]
    foreach drain $drains gate $gates {
        lappend region_net 0 $drain
        lappend gate_net $gate $gate
    }
    lappend region_net 0 tie
    lappend gate_net tie

    # Source and drain stripes down to their buses
    set down [dict create]
    set up [dict create]
    foreach cx [dict get $row region_x] net $region_net {
        if {$net eq "tie"} {
            draw::rect li [expr {$cx - $cont / 2}] [expr {$y0 - $gap - $cont}] [expr {$cx + $cont / 2}] [expr {$y1 + $li_end}]
            draw::rect m1 [expr {$cx - $half_via}] $y0 [expr {$cx + $half_via}] $y1
            continue
        }
        set bus [expr {$y0 + [lindex [dict get $buses down] $net]}]
        draw::rect li [expr {$cx - $cont / 2}] [expr {$y0 - $li_end}] [expr {$cx + $cont / 2}] [expr {$y1 + $li_end}]
        draw::rect m1 [expr {$cx - $half_via}] [expr {$bus - $long}] [expr {$cx + $half_via}] $y1
        draw::rect via1 [expr {$cx - $half_via}] [expr {$bus - $long}] [expr {$cx + $half_via}] $bus
        dict lappend down $net $cx
    }

    # Gate pads and stripes up to their buses
    set li_wide [expr {$cont / 2 + [tech::r li_cont_enc]}]
    foreach gx [dict get $row gate_x] net $gate_net {
        set cx [expr {$gx + $l / 2}]
        if {$net eq "tie"} {
            set outer [expr {$cx < ($x0 + [dict get $row x1]) / 2 ? $left : $right}]
            draw::rect li [expr {min($outer, $cx - $li_wide)}] [expr {$y0 - $gap - $cont}] \
                [expr {max($outer, $cx + $li_wide)}] [expr {$y0 - $gap}]
            continue
        }
        set bus [expr {$y0 + [lindex [dict get $buses up] $net]}]
        draw::rect li [expr {$cx - $li_wide}] [expr {$y1 + $gap}] [expr {$cx + $li_wide}] [expr {$y1 + $gap + $cont}]
        draw::rect mcon [expr {$cx - $cont / 2}] [expr {$y1 + $gap}] [expr {$cx + $cont / 2}] [expr {$y1 + $gap + $cont}]
        draw::rect m1 [expr {$cx - $half_via}] [expr {$y1 + $gap - [tech::r m1_mcon_enc]}] [expr {$cx + $half_via}] [expr {$bus + $long}]
        draw::rect via1 [expr {$cx - $half_via}] $bus [expr {$cx + $half_via}] [expr {$bus + $long}]
        dict lappend up $net $cx
    }

    # Buses on metal2, from the first via to the last
    set end [expr {$half_via + [tech::r m1_via1_end]}]
    set bus_boxes [dict create]
    foreach side {up down} {
        dict for {net places} [set $side] {
            set by0 [expr {$y0 + [lindex [dict get $buses $side] $net] - ($side eq "down" ? $long : 0)}]
            set places [lsort -real $places]
            set box [list [expr {[lindex $places 0] - $end}] $by0 [expr {[lindex $places end] + $end}] [expr {$by0 + $long}]]
            draw::rect m2 {*}$box
            dict set bus_boxes $side$net $box
        }
    }
    return $bus_boxes
}

# Draw a dummy row at x0 y0 whose every gate and region is tied on li to the ring
proc rows::dummy {type w l slots x0 y0 left right} {
    set dummy {}
    for {set k 0} {$k < 2 * $slots + 2} {incr k} {lappend dummy 1}
    set row [mos::fingers $type $w $l $dummy $x0 $y0]
    set y1 [dict get $row y1]
    set cont [tech::r cont]
    set gap [tech::r polycont_diff_space]
    set half_via [expr {[tech::r via1] / 2}]
    set li_end [expr {[tech::r li_cont_enc] - [tech::r cont_diff_enc]}]
    foreach cx [dict get $row region_x] {
        draw::rect li [expr {$cx - $cont / 2}] [expr {$y0 - $gap - $cont}] [expr {$cx + $cont / 2}] [expr {$y1 + $li_end}]
        draw::rect m1 [expr {$cx - $half_via}] $y0 [expr {$cx + $half_via}] $y1
    }
    draw::rect li $left [expr {$y0 - $gap - $cont}] $right [expr {$y0 - $gap}]
}

# Draw the guard ring of a matched cell, p+ round an nfet and n+ in n-well round a pfet
proc rows::ring {type inner} {
    set ring_type [expr {$type eq "nfet" ? "p" : "n"}]
    return [guard_ring::draw $ring_type $inner [tech::r ring_width] [tech::r ring_pitch_default]]
}

# What the structure check may hold a matched cell of rows to
proc rows::promise {type dummy_rows} {
    set ring [expr {$type eq "nfet" ? "p" : "n"}]
    return [dict create matched 1 ring $ring end_dummies 1 dummy_rows $dummy_rows dummy_ring 0]
}

# Order two equal devices along a row of an even count of slots, device 0 first.
# Slots k and slots-1-k always hold different devices, so both devices see the
# row ends and the end sources alike. Device 0 takes the low slot of the outer
# pairs in the pattern 1 0 0 1, whose spans cancel four pairs at a time, and the
# six inner pairs of a row of 8n+4 slots take 1 0 1 0 0 0 (11 + 7 = 9 + 5 + 3 + 1).
# Rows of fewer than 8 slots or of 4n+2 slots cannot be centred this way and are
# left off centre, which the crossed second row of a pair corrects.
proc rows::order {slots} {
    set pairs [expr {$slots / 2}]
    set inner [expr {$pairs % 4 == 2 && $pairs >= 6 ? 6 : $pairs % 4}]
    set lows {}
    for {set i 0} {$i < $pairs - $inner} {incr i} {
        lappend lows [lindex {1 0 0 1} [expr {$i % 4}]]
    }
    lappend lows {*}[dict get {0 {} 1 {1} 2 {1 0} 3 {1 0 0} 6 {1 0 1 0 0 0}} $inner]

    set order [lrepeat $slots 0]
    for {set i 0} {$i < $pairs} {incr i} {
        lset order [expr {[lindex $lows $i] ? $slots - 1 - $i : $i}] 1
    }
    return $order
}

# Tell whether every device of a row has its centroid on the row's centre
proc rows::centred {order} {
    set last [expr {[llength $order] - 1}]
    set sums [dict create]
    set index 0
    foreach device $order {
        dict incr sums $device [expr {2 * $index - $last}]
        incr index
    }
    dict for {device sum} $sums {
        if {$sum != 0} {return 0}
    }
    return 1
}

# Join the metal2 buses of rows drawn side by side, one bus a net
proc rows::join {rows} {
    set joined [dict create]
    foreach row $rows {
        dict for {net box} $row {
            if {[dict exists $joined $net]} {
                set box [draw::union [dict get $joined $net] $box]
            }
            dict set joined $net $box
        }
    }
    dict for {net box} $joined {
        draw::rect m2 {*}$box
    }
    return $joined
}
