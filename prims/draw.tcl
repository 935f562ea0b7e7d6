# Drawing helpers shared by the generators

namespace eval draw {}

# Snap a coordinate to the manufacturing grid
proc draw::snap {value} {
    set grid $::tech::grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one rectangle, corners in um
proc draw::rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint [tech::l $layer]
}

# Label a port on metal and make it a port
proc draw::pin {name layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c [tech::l $layer]
    port make
}

# Grow a box by a margin on every side
proc draw::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Union of two boxes
proc draw::union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Widen a box about its centre until it holds the least area of its layer
proc draw::min_area {box area} {
    lassign $box x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set need [expr {$area / ($y1 - $y0)}]
    if {$width >= $need} {
        return $box
    }
    set grow [expr {($need - $width) / 2 + $::tech::grid}]
    return [list [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $y1]
}

# Assign every active site to a group, pairing sites that mirror through the centre
proc draw::centroid {rows cols groups} {
    set sites {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set partner [list [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]]
            if {$r * $cols + $c > [lindex $partner 0] * $cols + [lindex $partner 1]} continue
            set distance [expr {hypot($r - ($rows - 1) / 2.0, $c - ($cols - 1) / 2.0)}]
            lappend sites [list $distance $r $c {*}$partner]
        }
    }
    set sites [lsort -real -index 0 $sites]

    set left [dict create]
    set index 0
    foreach size $groups {
        dict set left $index $size
        incr index
    }
    set map [dict create]

    # Centre site and split pairs for groups of odd size
    set odd {}
    dict for {group size} $left {
        if {$size % 2} {lappend odd $group}
    }
    set first [lindex $sites 0]
    if {[lindex $first 1] == [lindex $first 3] && [lindex $first 2] == [lindex $first 4]} {
        set group [lindex $odd 0]
        set odd [lrange $odd 1 end]
        dict set map [lrange $first 1 2] $group
        dict incr left $group -1
        set sites [lrange $sites 1 end]
    }
    foreach {one two} $odd {
        set site [lindex $sites 0]
        set sites [lrange $sites 1 end]
        dict set map [lrange $site 1 2] $one
        dict set map [lrange $site 3 4] $two
        dict incr left $one -1
        dict incr left $two -1
    }

    # Remaining pairs go to the group that is furthest behind its share
    set sizes [dict create]
    dict for {group size} $left {dict set sizes $group [expr {max($size, 1)}]}
    foreach site $sites {
        set best ""
        dict for {group size} $left {
            if {$size == 0} continue
            set share [expr {double($size) / [dict get $sizes $group]}]
            if {$best eq "" || $share > $best_share} {
                set best $group
                set best_share $share
            }
        }
        dict set map [lrange $site 1 2] $best
        dict set map [lrange $site 3 4] $best
        dict incr left $best -2
    }
    return $map
}
