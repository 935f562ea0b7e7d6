# Ratioed interdigitated mirror generator

namespace eval mirror {}

proc mirror::cell {params} {
    set type [dict get $params type]
    set w [dict get $params w]
    set l [dict get $params l]
    set counts [check::mirror_slots mirror [dict get $params ratios]]
    set order [mirror::plan $counts]
    set count [llength $counts]
    set buses [rows::bus_y $w [expr {$count + 1}] 1]

    # Slots side by side, each on its own diffusion between its own end dummies, as far apart as pair rows
    set width [rows::width $l 1]
    set pitch [expr {$width + [tech::r row_gap]}]
    set space [tech::r ring_space]
    set dummy_low [expr {-[tech::r polycont_diff_space] - [tech::r cont] - [tech::r cont_poly_enc]}]
    set inner [list [expr {-$space}] [expr {min([dict get $buses bottom], $dummy_low) - $space}] \
        [expr {([llength $order] - 1) * $pitch + $width + $space}] [expr {[dict get $buses top] + $space}]]
    set slots {}
    set x 0
    foreach device [join $order] {
        lappend slots [rows::active $type $w $l [list [expr {$device + 1}]] {0} $x 0 [expr {$count + 1}] 1 \
            [lindex $inner 0] [lindex $inner 2]]
        set x [expr {$x + $pitch}]
    }
    set row [rows::join $slots]

    # Widen the source bus up to the diffusion, because it carries every slot's current
    # along the whole row. It stays under 3 um tall, clear of the wide-metal spacing rule.
    lassign [dict get $row down0] bx0 by0 bx1
    dict set row down0 [list $bx0 $by0 $bx1 0]
    draw::rect m2 {*}[dict get $row down0]

    set pins [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set pins D$k [list m2 [dict get $row down[expr {$k + 1}]]]
    }
    dict set pins G [list m2 [dict get $row up0]]
    dict set pins S [list m2 [dict get $row down0]]
    set ring [rows::ring $type $inner]
    dict set pins B [dict get $ring pins B]
    return [dict create bbox [dict get $ring bbox] pins $pins]
}

# Give the device of every slot, one slot a diffusion, so that every slot sees
# its diffusion ends and end sources alike and only the centroids need placing
proc mirror::plan {counts} {
    set slots [tcl::mathop::+ {*}$counts]
    set map [draw::centroid 1 $slots $counts]
    set order {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend order [dict get $map [list 0 $slot]]
    }
    if {![rows::centred $order]} {
        error "mirror: ratios {$counts} cannot be placed about the centre of the row"
    }
    return [lmap device $order {list $device}]
}

# What the structure check may hold this cell to
proc mirror::promise {params} {
    return [rows::promise [dict get $params type] 0]
}
