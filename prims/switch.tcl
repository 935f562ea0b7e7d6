# CMOS transmission gate generator

namespace eval switch {}

# Draw a device inside its own ring and return both
proc switch::ringed {params x0 width} {
    set device [mos::draw $params $x0 0]
    set inner [draw::grow [dict get $device bbox] [tech::r ring_space]]
    set type [expr {[dict get $params type] eq "nfet" ? "p" : "n"}]
    set ring [guard_ring::draw $type $inner $width [tech::r ring_pitch_default]]
    return [list $device $ring]
}

# Drop a via1 onto a metal1 bus at its inner end
proc switch::via_on {bus side} {
    lassign $bus x0 y0 x1 y1
    set size [tech::r via1]
    set cy [expr {($y0 + $y1) / 2}]
    set inset [tech::r via1_inset]
    if {$side eq "right"} {
        set vx [expr {$x1 - $inset - $size}]
    } else {
        set vx [expr {$x0 + $inset}]
    }
    draw::rect via1 $vx [expr {$cy - $size / 2}] [expr {$vx + $size}] [expr {$cy + $size / 2}]
    set half_long [expr {[tech::r via1_long] / 2}]
    return [list $vx [expr {$cy - $half_long}] [expr {$vx + $size}] [expr {$cy + $half_long}]]
}

proc switch::cell {params} {
    set width [tech::r ring_width]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set common [dict create l $l nf $nf dummies 0 tap 0]

    # NMOS in a p+ ring, PMOS in an n-well ring to its right
    lassign [ringed [dict merge $common [dict create type nfet w [dict get $params wn]]] 0 $width] nfet pring
    set px [expr {[lindex [dict get $pring bbox] 2] + [tech::r ring_gap] + [tech::r nwell_ntap_enc] \
        + $width + [tech::r ring_space] + [tech::r nwell_pdiff_enc]}]
    lassign [ringed [dict merge $common [dict create type pfet w [dict get $params wp]]] $px $width] pfet nring

    # Join the drains on metal2 through the gap between the rings
    set nd [lindex [dict get $nfet pins D] 1]
    set pd [lindex [dict get $pfet pins D] 1]
    set mid [expr {([lindex [dict get $pring bbox] 2] + [lindex [dict get $nring bbox] 0]) / 2}]
    set half [expr {[tech::r m2_route] / 2}]
    set ny [expr {([lindex $nd 1] + [lindex $nd 3]) / 2}]
    set py [expr {([lindex $pd 1] + [lindex $pd 3]) / 2}]
    draw::rect m2 [lindex $nd 2] [lindex $nd 1] [expr {$mid + $half}] [lindex $nd 3]
    draw::rect m2 [expr {$mid - $half}] [expr {min($ny, $py) - $half}] [expr {$mid + $half}] [expr {max($ny, $py) + $half}]
    draw::rect m2 [expr {$mid - $half}] [lindex $pd 1] [lindex $pd 0] [lindex $pd 3]
    set a_pin [list [expr {$mid - $half}] [expr {min($ny, $py) - $half}] [expr {$mid + $half}] [expr {max($ny, $py) + $half}]]

    # Join the sources on metal2 along the source buses
    set nvia [via_on [lindex [dict get $nfet pins S] 1] right]
    set pvia [via_on [lindex [dict get $pfet pins S] 1] left]
    set b_pin [list [lindex $nvia 0] [lindex $nvia 1] [lindex $pvia 2] [lindex $pvia 3]]
    draw::rect m2 {*}$b_pin

    set pins [dict create A [list m2 $a_pin] B [list m2 $b_pin] \
        EN [dict get $nfet pins G] ENB [dict get $pfet pins G] \
        VSS [dict get $pring pins B] VDD [dict get $nring pins B]]
    return [dict create bbox [draw::union [dict get $pring bbox] [dict get $nring bbox]] pins $pins]
}

# What the structure check may hold this cell to
proc switch::promise {params} {
    return {matched 0}
}
