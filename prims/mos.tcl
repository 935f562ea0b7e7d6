# Multi-finger MOS generator

namespace eval mos {}

# Layer names of one device type
proc mos::layers {type} {
    if {$type eq "nfet"} {
        return {diff ndiff gate nfet dc ndc tap ptap tapc ptapc}
    }
    return {diff pdiff gate pfet dc pdc tap ntap tapc ntapc}
}

# Draw one diffusion row of gates with its contacts, dummies contacted below and
# active gates above, lower left diffusion corner at x0 y0
proc mos::fingers {type w l dummy x0 y0} {
    set sd [tech::r sd_length]
    set gap [tech::r polycont_diff_space]
    set cont [tech::r cont]
    set enc [tech::r cont_diff_enc]
    set pitch [expr {$l + $sd}]
    set gates [llength $dummy]
    set x1 [expr {$x0 + $gates * $l + ($gates + 1) * $sd}]
    set y1 [expr {$y0 + $w}]
    set names [mos::layers $type]

    # Diffusion and gates
    draw::rect [dict get $names diff] $x0 $y0 $x1 $y1
    set gate_top [expr {$y1 + $gap + $cont + [tech::r cont_poly_enc]}]
    set dummy_bottom [expr {$y0 - $gap - $cont - [tech::r cont_poly_enc]}]
    set gate_x {}
    for {set i 0} {$i < $gates} {incr i} {
        set gx [expr {$x0 + $sd + $i * $pitch}]
        lappend gate_x $gx
        if {[lindex $dummy $i]} {
            draw::rect poly $gx $dummy_bottom [expr {$gx + $l}] [expr {$y1 + [tech::r poly_endcap]}]
            draw::rect pc [expr {$gx + ($l - $cont) / 2}] [expr {$y0 - $gap - $cont}] \
                [expr {$gx + ($l + $cont) / 2}] [expr {$y0 - $gap}]
        } else {
            draw::rect poly $gx [expr {$y0 - [tech::r poly_endcap]}] [expr {$gx + $l}] $gate_top
            draw::rect pc [expr {$gx + ($l - $cont) / 2}] [expr {$y1 + $gap}] \
                [expr {$gx + ($l + $cont) / 2}] [expr {$y1 + $gap + $cont}]
        }
        draw::rect [dict get $names gate] $gx $y0 [expr {$gx + $l}] $y1
    }

    # Contacts down every source and drain region
    set region_x {}
    for {set j 0} {$j <= $gates} {incr j} {
        set cx [expr {$x0 + $j * $pitch + $sd / 2}]
        lappend region_x $cx
        draw::rect [dict get $names dc] [expr {$cx - $cont / 2}] [expr {$y0 + $enc}] [expr {$cx + $cont / 2}] [expr {$y1 - $enc}]
        draw::rect mcon [expr {$cx - $cont / 2}] [expr {$y0 + $enc}] [expr {$cx + $cont / 2}] [expr {$y1 - $enc}]
    }
    return [dict create x1 $x1 y1 $y1 gate_x $gate_x region_x $region_x \
        gate_top $gate_top dummy_bottom $dummy_bottom]
}

# Draw a multi-finger device with its lower left diffusion corner at x0 y0
proc mos::draw {params x0 y0} {
    set type [dict get $params type]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set dummies [dict get $params dummies]
    set tap [dict get $params tap]

    set sd [tech::r sd_length]
    set gap [tech::r polycont_diff_space]
    set cont [tech::r cont]
    set enc [tech::r cont_diff_enc]
    set pitch [expr {$l + $sd}]
    set gates [expr {$nf + 2 * $dummies}]
    set dummy {}
    for {set i 0} {$i < $gates} {incr i} {
        lappend dummy [expr {$i < $dummies || $i >= $dummies + $nf}]
    }
    set row [mos::fingers $type $w $l $dummy $x0 $y0]
    set x1 [dict get $row x1]
    set y1 [dict get $row y1]
    set gate_top [dict get $row gate_top]
    set dummy_bottom [dict get $row dummy_bottom]
    set names [mos::layers $type]

    # Gate bus on li and metal1
    set first [expr {$x0 + $sd + $dummies * $pitch}]
    set last [expr {$first + ($nf - 1) * $pitch + $l}]
    set gy0 [expr {$y1 + $gap}]
    set gy1 [expr {$gy0 + $cont}]
    draw::rect li [expr {$first + ($l - $cont) / 2 - [tech::r li_cont_enc]}] $gy0 \
        [expr {$last - ($l - $cont) / 2 + [tech::r li_cont_enc]}] $gy1
    for {set i 0} {$i < $nf} {incr i} {
        set cx [expr {$first + $i * $pitch + $l / 2}]
        draw::rect mcon [expr {$cx - $cont / 2}] $gy0 [expr {$cx + $cont / 2}] $gy1
    }
    set gate_pin [list [expr {$first + $l / 2 - $cont / 2 - [tech::r m1_mcon_enc]}] [expr {$gy0 - [tech::r m1_mcon_side]}] \
        [expr {$last - $l / 2 + $cont / 2 + [tech::r m1_mcon_enc]}] [expr {$gy1 + [tech::r m1_mcon_side]}]]
    set gate_pin [draw::min_area $gate_pin [tech::r m1_area]]
    draw::rect m1 {*}$gate_pin

    # Dummy gate bus, tied to the source through the li stripes
    set bus_bottom [expr {$y0 - $gap - $cont}]
    if {$dummies > 0} {
        draw::rect li $x0 $bus_bottom $x1 [expr {$y0 - $gap}]
    }

    # Source and drain stripes
    set bus_top [expr {$y0 - [tech::r source_bus_gap]}]
    set source_bus [list $x0 [expr {$bus_top - [tech::r source_bus_width]}] $x1 $bus_top]
    set half_via [expr {[tech::r via1] / 2}]
    set half_long [expr {[tech::r via1_long] / 2}]
    set drain_bus [list $x0 [expr {($y0 + $y1) / 2 - $half_long}] $x1 [expr {($y0 + $y1) / 2 + $half_long}]]
    set li_end [expr {[tech::r li_cont_enc] - $enc}]
    for {set j 0} {$j <= $gates} {incr j} {
        set cx [lindex [dict get $row region_x] $j]
        set k [expr {$j - $dummies}]
        set is_drain [expr {$k >= 0 && $k <= $nf && $k % 2 == 1}]
        if {$is_drain} {
            draw::rect li [expr {$cx - $cont / 2}] [expr {$y0 - $li_end}] [expr {$cx + $cont / 2}] [expr {$y1 + $li_end}]
            draw::rect m1 [expr {$cx - $half_via}] $y0 [expr {$cx + $half_via}] $y1
            draw::rect via1 [expr {$cx - $half_via}] [lindex $drain_bus 1] [expr {$cx + $half_via}] [lindex $drain_bus 3]
        } else {
            draw::rect li [expr {$cx - $cont / 2}] $bus_bottom [expr {$cx + $cont / 2}] [expr {$y1 + $li_end}]
            draw::rect m1 [expr {$cx - $half_via}] [lindex $source_bus 1] [expr {$cx + $half_via}] $y1
        }
    }
    draw::rect m1 {*}$source_bus
    set drain_end [expr {$half_via + [tech::r m1_via1_end]}]
    set drain_pin [list [expr {$x0 + $dummies * $pitch + $pitch + $sd / 2 - $drain_end}] [lindex $drain_bus 1] \
        [expr {$x0 + ($dummies + $nf - 1 + $nf % 2) * $pitch + $sd / 2 + $drain_end}] [lindex $drain_bus 3]]
    draw::rect m2 {*}$drain_pin

    set pins [dict create D [list m2 $drain_pin] G [list m1 $gate_pin] S [list m1 $source_bus]]
    set bbox [list $x0 [expr {min($dummy_bottom, [lindex $source_bus 1])}] $x1 $gate_top]

    # Body tap strip under the source bus
    if {$tap} {
        set ty1 [expr {[lindex $source_bus 1] - [tech::r tap_gap]}]
        set ty0 [expr {$ty1 - $cont - 2 * $enc}]
        draw::rect [dict get $names tap] $x0 $ty0 $x1 $ty1
        set tenc [tech::r tap_cont_enc]
        set tc [list [expr {$x0 + $tenc}] [expr {$ty0 + $enc}] [expr {$x1 - $tenc}] [expr {$ty1 - $enc}]]
        draw::rect [dict get $names tapc] {*}$tc
        draw::rect li {*}[draw::grow $tc [tech::r li_cont_enc]]
        draw::rect mcon {*}$tc
        set body [draw::grow $tc [tech::r m1_mcon_enc]]
        draw::rect m1 {*}$body
        dict set pins B [list m1 $body]
        set bbox [draw::union $bbox [list $x0 $ty0 $x1 $ty1]]
    }

    # N-well around a pfet
    if {$type eq "pfet"} {
        set well [draw::grow $bbox [tech::r nwell_pdiff_enc]]
        draw::rect nwell {*}$well
        set bbox $well
    }

    return [dict create bbox $bbox pins $pins diff [list $x0 $y0 $x1 $y1]]
}

# Draw a standalone transistor cell
proc mos::cell {params} {
    return [mos::draw [dict merge $params {tap 1}] 0 0]
}

# What the structure check may hold this cell to
proc mos::promise {params} {
    return {matched 0}
}
