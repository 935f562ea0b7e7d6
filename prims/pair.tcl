# Common-centroid differential pair generator

namespace eval pair {}

proc pair::cell {params} {
    set type [dict get $params type]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set rows [dict get $params rows]
    set cols [expr {$nf / $rows}]
    set map [pair::plan $rows $cols]
    set nets {S DA DB}
    set gate_nets {GA GB}
    set width [rows::width $l $cols]
    set buses [rows::bus_y $w 3 2]
    set gap [tech::r row_gap]

    # Rows from the bottom: dummy row, active rows, dummy row
    set dummy_low [expr {-[tech::r polycont_diff_space] - [tech::r cont] - [tech::r cont_poly_enc]}]
    set active_y {}
    set y [expr {$w + [tech::r poly_endcap] + $gap - [dict get $buses bottom]}]
    for {set r 0} {$r < $rows} {incr r} {
        lappend active_y $y
        set y [expr {$y + [dict get $buses top] + $gap - [dict get $buses bottom]}]
    }
    set top_y [expr {[lindex $active_y end] + [dict get $buses top] + $gap - $dummy_low}]

    # Straps that join the rows, right of the diffusion
    set strap_x0 [expr {$width + [tech::r strap_gap]}]
    set right [expr {$rows > 1 ? $strap_x0 + 5 * [tech::r strap_pitch] : $width}]
    set space [tech::r ring_space]
    set inner [list [expr {-$space}] [expr {$dummy_low - $space}] [expr {$right + $space}] [expr {$top_y + $w + [tech::r poly_endcap] + $space}]]
    lassign $inner left - ring_right

    rows::dummy $type $w $l $cols 0 0 $left $ring_right
    set placed {}
    for {set r 0} {$r < $rows} {incr r} {
        set drains {}
        set gates {}
        for {set c 0} {$c < $cols} {incr c} {
            set group [lindex $map $r $c]
            lappend drains [expr {$group + 1}]
            lappend gates $group
        }
        lappend placed [rows::active $type $w $l $drains $gates 0 [lindex $active_y $r] 3 2 $left $ring_right]
    }
    rows::dummy $type $w $l $cols 0 $top_y $left $ring_right

    # Join each net across the rows on metal3
    set pins [dict create]
    set index 0
    foreach {key name} {down0 S down1 DA down2 DB up0 GA up1 GB} {
        set boxes [lmap row $placed {dict get $row $key}]
        if {$rows > 1} {
            set boxes [pair::strap $boxes [expr {$strap_x0 + $index * [tech::r strap_pitch]}]]
        }
        dict set pins $name [list m2 [lindex $boxes 0]]
        incr index
    }

    set ring [rows::ring $type $inner]
    dict set pins B [dict get $ring pins B]
    return [dict create bbox [dict get $ring bbox] pins $pins]
}

# Give the device of every slot, row by row. The second row is the first with
# its devices swapped, so each column holds both and the rows cross.
proc pair::plan {rows cols} {
    set order [rows::order $cols]
    if {$rows == 1} {
        if {![rows::centred $order]} {
            error "pair: $cols slots in one row cannot give each device one row end about the centre"
        }
        return [list $order]
    }
    return [list $order [lmap device $order {expr {1 - $device}}]]
}

# Run a metal3 strap at x through the metal2 buses of one net, and return the buses as extended
proc pair::strap {boxes x} {
    set width [tech::r strap_width]
    set via [tech::r via2]
    set enc [tech::r m3_via2_enc]
    set extended {}
    set low ""
    set high ""
    foreach box $boxes {
        lassign $box bx0 by0 bx1 by1
        set bx1 [expr {$x + $enc + $via + [tech::r m2_via2_enc]}]
        draw::rect m2 $bx0 $by0 $bx1 $by1
        set vy [expr {($by0 + $by1 - $via) / 2}]
        draw::rect via2 [expr {$x + $enc}] $vy [expr {$x + $enc + $via}] [expr {$vy + $via}]
        set low [expr {$low eq "" ? $vy : min($low, $vy)}]
        set high [expr {$high eq "" ? $vy + $via : max($high, $vy + $via)}]
        lappend extended [list $bx0 $by0 $bx1 $by1]
    }
    draw::rect m3 $x [expr {$low - $enc}] [expr {$x + $width}] [expr {$high + $enc}]
    return $extended
}

# What the structure check may hold this cell to
proc pair::promise {params} {
    return [rows::promise [dict get $params type] 2]
}
