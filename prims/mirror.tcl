# Ratioed interdigitated mirror generator

namespace eval mirror {}

proc mirror::cell {params} {
    set type [dict get $params type]
    set w [dict get $params w]
    set l [dict get $params l]
    set ratios [dict get $params ratios]
    set slots [tcl::mathop::+ {*}$ratios]
    set map [draw::centroid 1 $slots $ratios]
    set count [llength $ratios]
    set buses [rows::bus_y $w [expr {$count + 1}] 1]

    # One row of slots, each output spread about the centre
    set drains {}
    set gates {}
    for {set c 0} {$c < $slots} {incr c} {
        lappend drains [expr {[dict get $map [list 0 $c]] + 1}]
        lappend gates 0
    }
    set space [tech::r ring_space]
    set dummy_low [expr {-[tech::r polycont_diff_space] - [tech::r cont] - [tech::r cont_poly_enc]}]
    set inner [list [expr {-$space}] [expr {min([dict get $buses bottom], $dummy_low) - $space}] \
        [expr {[rows::width $l $slots] + $space}] [expr {[dict get $buses top] + $space}]]
    set row [rows::active $type $w $l $drains $gates 0 0 [expr {$count + 1}] 1 [lindex $inner 0] [lindex $inner 2]]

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

# What the structure check may hold this cell to
proc mirror::promise {params} {
    return [rows::promise [dict get $params type] 0]
}
