# Common-centroid MIM array generator

namespace eval mim_array {}

proc mim_array::cell {params} {
    set unit [dict get $params unit]
    set rows [dict get $params rows]
    set cols [dict get $params cols]
    set groups [dict get $params groups]
    set count [llength $groups]
    set map [draw::centroid $rows $cols $groups]

    set enc [tech::r mim_m3_enc]
    set plate [expr {$unit + 2 * $enc}]
    set pitch_t [tech::r mim_track_pitch]
    set track_w [tech::r m2_route]
    set over [tech::r mim_shield_over]
    set shield_x1 [expr {$enc - [tech::r mim_m3_space]}]
    set track_x1 [expr {$shield_x1 - $over}]
    set shield_x0 [expr {$track_x1 - ($count - 1) * $pitch_t - $track_w - $over}]
    set via2_enc [tech::r m3_via2_enc]
    set via2_size [tech::r via2]
    set m2_enc [tech::r m2_via2_enc]
    set via1_long [tech::r via1_long]
    set via1_side [expr {($track_w - [tech::r via1]) / 2}]
    set channel [expr {[tech::r mim_plate_space] - $shield_x0}]
    set px [expr {$plate + $channel}]
    set py [expr {$plate + [tech::r mim_plate_space]}]
    set total_r [expr {$rows + 2}]
    set total_c [expr {$cols + 2}]
    set top [expr {$total_r * $py - [tech::r mim_plate_space]}]
    set strip [tech::r mim_strip]
    set extension [tech::r mim_dummy_ext]

    set tracks [dict create]
    set strips [dict create]
    for {set i 0} {$i < $total_r} {incr i} {
        for {set j 0} {$j < $total_c} {incr j} {
            set x0 [expr {$j * $px}]
            set y0 [expr {$i * $py}]
            set dummy [expr {$i == 0 || $j == 0 || $i == $total_r - 1 || $j == $total_c - 1}]

            # Plate, cap and top contact
            draw::rect m3 $x0 $y0 [expr {$x0 + $plate}] [expr {$y0 + $plate}]
            set cap [list [expr {$x0 + $enc}] [expr {$y0 + $enc}] [expr {$x0 + $plate - $enc}] [expr {$y0 + $plate - $enc}]]
            draw::rect mim {*}$cap
            set contact [draw::grow $cap -[tech::r mim_cont_inset]]
            draw::rect mimc {*}$contact
            set top_plate [draw::grow $contact [tech::r mim_m4_enc]]
            draw::rect m4 {*}$top_plate

            if {$dummy} {
                mim_array::tie_dummy $i $j $total_r $total_c $x0 $y0 $plate $top_plate $extension
                continue
            }

            # Bottom plate tab down to metal1, then over to the group track
            set group [dict get $map [list [expr {$i - 1}] [expr {$j - 1}]]]
            set ty [expr {$y0 + [tech::r mim_tab_y]}]
            set tab [list [expr {$x0 - [tech::r mim_tab_w]}] $ty $x0 [expr {$ty + [tech::r mim_tab_h]}]]
            draw::rect m3 {*}$tab
            set via2 [list [expr {[lindex $tab 0] + $via2_enc}] [expr {$ty + $via2_enc}] \
                [expr {[lindex $tab 0] + $via2_enc + $via2_size}] [expr {$ty + $via2_enc + $via2_size}]]
            draw::rect via2 {*}$via2
            set via1_x1 [expr {[lindex $via2 0] - [tech::r mim_via_step]}]
            set via1_x0 [expr {$via1_x1 - [tech::r via1]}]
            set vy0 [expr {($ty + [lindex $tab 3] - $via1_long) / 2}]
            set vy1 [expr {$vy0 + $via1_long}]
            draw::rect m2 [expr {$via1_x0 - [tech::r mim_pad_end]}] [expr {[lindex $via2 1] - $m2_enc}] \
                [expr {[lindex $via2 2] + $m2_enc}] [expr {[lindex $via2 3] + $m2_enc}]
            draw::rect via1 $via1_x0 $vy0 $via1_x1 $vy1
            set tx1 [expr {$x0 + $track_x1 - $group * $pitch_t}]
            set tx0 [expr {$tx1 - $track_w}]
            draw::rect m1 $tx0 $vy0 $via1_x1 $vy1
            draw::rect via1 [expr {$tx0 + $via1_side}] $vy0 [expr {$tx1 - $via1_side}] $vy1
            set key [list $j $group]
            set reach $vy1
            if {![dict exists $tracks $key] || [dict get $tracks $key] < $reach} {
                dict set tracks $key $reach
            }
            dict lappend strips $i $top_plate
        }
    }

    # Shields over every channel, joined to the dummy plates
    for {set j 1} {$j < $total_c} {incr j} {
        set sx0 [expr {$j * $px + $shield_x0}]
        set sx1 [expr {$j * $px + $shield_x1}]
        draw::rect m3 $sx0 0 $sx1 $top
        foreach i [list 0 [expr {$total_r - 1}]] {
            set by [expr {$i * $py + $plate / 2}]
            draw::rect m3 [expr {($j - 1) * $px + $plate}] [expr {$by - $strip / 2}] $sx0 [expr {$by + $strip / 2}]
            draw::rect m3 $sx1 [expr {$by - $strip / 2}] [expr {$j * $px}] [expr {$by + $strip / 2}]
        }
    }
    for {set i 1} {$i < $total_r - 1} {incr i} {
        set by [expr {$i * $py + $plate / 2}]
        draw::rect m3 $plate [expr {$by - $strip / 2}] [expr {$px + $shield_x0}] [expr {$by + $strip / 2}]
        set last [expr {($total_c - 1) * $px}]
        draw::rect m3 [expr {$last + $shield_x1}] [expr {$by - $strip / 2}] $last [expr {$by + $strip / 2}]
    }

    # Common top plate: a metal4 strip along each row into a spine over the last channel
    set spine_x [expr {($total_c - 1) * $px + ($shield_x0 + $shield_x1) / 2}]
    dict for {i plates} $strips {
        set by [expr {$i * $py + $plate / 2}]
        set first [lindex [lsort -real -index 0 $plates] 0]
        draw::rect m4 [lindex $first 2] [expr {$by - $strip / 2}] [expr {$spine_x + $strip / 2}] [expr {$by + $strip / 2}]
    }
    set spine_top [expr {$top + $extension + [tech::r mim_spine_ext]}]
    draw::rect m4 [expr {$spine_x - $strip / 2}] [expr {$py + $plate / 2 - $strip / 2}] [expr {$spine_x + $strip / 2}] $spine_top
    set pin_length [tech::r mim_pin_length]
    set pins [dict create TOP [list m4 [list [expr {$spine_x - $strip / 2}] [expr {$spine_top - $pin_length}] [expr {$spine_x + $strip / 2}] $spine_top]]]

    # Group tracks down to one metal1 bus a group under the array
    set left_edge [expr {-$extension - $pin_length}]
    set bus_pitch [tech::r mim_bus_pitch]
    set bus_right [dict create]
    dict for {key reach} $tracks {
        lassign $key j group
        set tx1 [expr {$j * $px + $track_x1 - $group * $pitch_t}]
        set tx0 [expr {$tx1 - $track_w}]
        set bus_y1 [expr {-$extension - ($group + 1) * $bus_pitch}]
        set bus_y0 [expr {$bus_y1 - $track_w}]
        draw::rect m2 $tx0 $bus_y0 $tx1 $reach
        draw::rect via1 [expr {$tx0 + $via1_side}] $bus_y0 [expr {$tx1 - $via1_side}] $bus_y1
        if {![dict exists $bus_right $group] || [dict get $bus_right $group] < $tx1} {
            dict set bus_right $group $tx1
        }
    }
    for {set group 0} {$group < $count} {incr group} {
        set bus_y1 [expr {-$extension - ($group + 1) * $bus_pitch}]
        set bus [list $left_edge [expr {$bus_y1 - $track_w}] [dict get $bus_right $group] $bus_y1]
        draw::rect m1 {*}$bus
        dict set pins C$group [list m1 [list $left_edge [lindex $bus 1] [expr {$left_edge + $pin_length}] $bus_y1]]
    }
    dict set pins VSS [list m3 [list 0 0 $plate $plate]]
    set bottom [expr {-$extension - ($count + 1) * $bus_pitch}]
    return [dict create bbox [list $left_edge $bottom [expr {$total_c * $px + $extension}] $spine_top] \
        pins $pins map $map]
}

# Tie a dummy unit's top plate to its own bottom plate, outside the array
proc mim_array::tie_dummy {i j total_r total_c x0 y0 plate top_plate extension} {
    lassign $top_plate tx0 ty0 tx1 ty1
    if {$i == 0} {
        set pad [list $tx0 [expr {$y0 - $extension}] $tx1 $y0]
    } elseif {$i == $total_r - 1} {
        set pad [list $tx0 [expr {$y0 + $plate}] $tx1 [expr {$y0 + $plate + $extension}]]
    } elseif {$j == 0} {
        set pad [list [expr {$x0 - $extension}] $ty0 $x0 $ty1]
    } else {
        set pad [list [expr {$x0 + $plate}] $ty0 [expr {$x0 + $plate + $extension}] $ty1]
    }
    draw::rect m3 {*}$pad
    draw::rect m4 {*}[draw::union $top_plate $pad]
    draw::rect via3 {*}[draw::grow $pad -[tech::r mim_dummy_via_inset]]
}

# What the structure check may hold this cell to
proc mim_array::promise {params} {
    return {matched 1 ring none end_dummies 0 dummy_rows 0 dummy_ring 1}
}
