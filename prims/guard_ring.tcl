# Guard ring generator

namespace eval guard_ring {}

# Place contact squares along one side at a fixed pitch, centred on its length
proc guard_ring::contacts {layer x1 y1 x2 y2 pitch} {
    set size [tech::r cont]
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    set length [expr {$horizontal ? $x2 - $x1 : $y2 - $y1}]
    set count [expr {int(floor(($length - $size - 2 * [tech::r ring_cont_end]) / $pitch)) + 1}]
    set start [expr {($length - ($count - 1) * $pitch - $size) / 2}]
    set cx [expr {($x1 + $x2 - $size) / 2}]
    set cy [expr {($y1 + $y2 - $size) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {$start + $i * $pitch}]
        if {$horizontal} {
            draw::rect $layer [expr {$x1 + $offset}] $cy [expr {$x1 + $offset + $size}] [expr {$cy + $size}]
        } else {
            draw::rect $layer $cx [expr {$y1 + $offset}] [expr {$cx + $size}] [expr {$y1 + $offset + $size}]
        }
    }
}

# Draw a closed tap ring around the inner box x0 y0 x1 y1
proc guard_ring::draw {type box width pitch} {
    lassign $box x0 y0 x1 y1
    set X0 [expr {$x0 - $width}]; set Y0 [expr {$y0 - $width}]
    set X1 [expr {$x1 + $width}]; set Y1 [expr {$y1 + $width}]
    if {$type eq "p"} {
        set tap ptap; set tapc ptapc
    } else {
        set tap ntap; set tapc ntapc
    }

    # Four sides of tap, li and metal1
    set sides [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]]
    foreach side $sides {
        draw::rect $tap {*}$side
        draw::rect li {*}$side
        draw::rect m1 {*}$side
    }

    # Contacts on a fixed pitch, corners on the long sides only
    lassign $sides bottom top left right
    foreach side [list $bottom $top] {
        contacts $tapc {*}$side $pitch
        contacts mcon {*}$side $pitch
    }
    foreach side [list $left $right] {
        lassign $side sx0 sy0 sx1 sy1
        set end [tech::r ring_cont_end]
        set inner [list $sx0 [expr {$sy0 + $end}] $sx1 [expr {$sy1 - $end}]]
        if {[lindex $inner 3] - [lindex $inner 1] >= [tech::r cont] + 2 * $end} {
            contacts $tapc {*}$inner $pitch
            contacts mcon {*}$inner $pitch
        }
    }

    set outer [list $X0 $Y0 $X1 $Y1]
    if {$type eq "n"} {
        set outer [draw::grow $outer [tech::r nwell_ntap_enc]]
        draw::rect nwell {*}$outer
    }
    return [dict create bbox $outer pins [dict create B [list m1 $bottom]]]
}

# Draw a ring cell, with its device centred in the box
proc guard_ring::cell {params} {
    lassign [dict get $params box] width height
    set type [dict get $params type]
    set device [mos::draw [dict merge [dict get $params device] {tap 0}] 0 0]
    set inner [guard_ring::around [dict get $device bbox] $width $height]
    set pins [dict get $device pins]
    set ring [guard_ring::draw $type $inner [dict get $params width] [dict get $params pitch]]
    return [dict create bbox [dict get $ring bbox] pins [dict merge $pins [dict get $ring pins]]]
}

# Inner box of the given size centred on a device, or an error if it does not fit
proc guard_ring::around {bbox width height} {
    lassign $bbox x0 y0 x1 y1
    set space [tech::r ring_space]
    set need_w [expr {$x1 - $x0 + 2 * $space}]
    set need_h [expr {$y1 - $y0 + 2 * $space}]
    if {$width < $need_w - 1e-9 || $height < $need_h - 1e-9} {
        error "box: the device needs an inner box of at least [format %.3f $need_w] by [format %.3f $need_h] um"
    }
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    return [list [draw::snap [expr {$cx - $width / 2}]] [draw::snap [expr {$cy - $height / 2}]] \
        [draw::snap [expr {$cx + $width / 2}]] [draw::snap [expr {$cy + $height / 2}]]]
}

# What the structure check may hold this cell to
proc guard_ring::promise {params} {
    return {matched 0}
}
