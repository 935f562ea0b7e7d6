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
