#!/usr/bin/env tclsh
# Spread of the bias reference's master current

source [file join [file dirname [info script]] hand.tcl]

namespace eval bias_spread {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Finger groups of the reference and buffer
    variable groups {RPA RPB RPC RNA RNB RNR RND RNC RPH}
}

# Read the finger groups and the trim fingers on at trim 8
proc bias_spread::read_groups {bias_path trim_path} {
    variable groups
    set found [dict create]
    foreach {path kind} [list $bias_path bias $trim_path trim] {
        if {![file readable $path]} {
            error "bias_spread: cannot read $path"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set count 0
        foreach line $lines {
            incr count
            if {![regexp -nocase {^X(\S+)\s+(?:\S+\s+){4}sky130_fd_pr__([np])fet_01v8_lvt\s+(.*)$} $line -> name type rest]} {
                continue
            }
            set name [string toupper $name]
            if {$kind eq "bias"} {
                set group [lindex [split $name _] 0]
                if {$group ni $groups} continue
            } else {
                # Fixed slot D0 and the slot of 8, which trim 8 switches on
                if {![regexp {^M(0|4)_\d+$} $name]} continue
                set group TRIM
            }
            if {![regexp -nocase {(?:^|\s)W\s*=\s*(\S+)} $rest -> w] || ![regexp -nocase {(?:^|\s)L\s*=\s*(\S+)} $rest -> l]
                    || ![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
                error "bias_spread: $path line $count has no plain W and L: [string trim $line]"
            }
            set size [list [dict get {n nfet p pfet} [string tolower $type]] $w $l]
            if {[dict exists $found $group] && [lrange [dict get $found $group] 1 end] ne $size} {
                error "bias_spread: $path line $count: group $group mixes finger sizes"
            }
            set fingers [expr {[dict exists $found $group] ? [lindex [dict get $found $group] 0] + 1 : 1}]
            dict set found $group [list $fingers {*}$size]
        }
    }
    foreach group [list {*}$groups TRIM] {
        if {![dict exists $found $group]} {
            error "bias_spread: no device of group $group in $bias_path or $trim_path"
        }
    }
    return $found
}

# Look up gm/Id and overdrive at a current per square
proc bias_spread::operating_point {data device corner per_square} {
    set points {}
    dict for {group records} [dict get $data point] {
        lassign $group d l c vds
        if {$d eq $device && abs($l - 1.0) < 1e-6 && $c eq $corner && abs($vds - 0.75) < 1e-6} {
            set points $records
        }
    }
    if {![llength $points]} {
        error "bias_spread: no sweep of $device at L 1 um, corner $corner, Vds 0.75 V"
    }
    set top [lindex [lsort -real -index 1 [lmap point $points {list $point [dict get $point id_um]}]] end 0]
    # Carry the square law past the sweep's top, which the reference's pfets exceed
    if {$per_square > [dict get $top id_um]} {
        set root [expr {sqrt($per_square / [dict get $top id_um])}]
        return [dict create gm_id [expr {[dict get $top gm_id] / $root}] vov [expr {[dict get $top vov] * $root}]]
    }
    set point [hand::interpolate $data $device 1.0 $corner 0.75 id_um $per_square]
    return [dict create gm_id [dict get $point gm_id] vov [dict get $point vov]]
}

# Sensitivity and threshold sigma of each group
proc bias_spread::terms {data groups master corner} {
    foreach name [dict keys $groups] {
        lassign [dict get $groups $name] count($name) type($name) w($name) l($name)
        set squares($name) [expr {$count($name) * double($w($name)) / $l($name)}]
    }

    # Branch currents down the copy chain, each pair of groups sharing its finger
    set buffer [expr {$master * $count(RPH) / double($count(TRIM))}]
    set diode [expr {$buffer * $count(RND) / double($count(RNC))}]
    set wide [expr {$diode * $count(RPB) / double($count(RPC))}]

    # PTAT voltage of the pair
    set ratio [expr {$squares(RNB) / $squares(RNA) * $count(RPA) / double($count(RPB))}]
    set celsius [dict get $data corner $corner temp]
    set ut [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set vx [expr {$ut * log($ratio)}]

    set pfet [dict get [operating_point $data pfet $corner [expr {$wide / $squares(RPB)}]] gm_id]
    set trim [dict get [operating_point $data pfet $corner [expr {$master / $squares(TRIM)}]] gm_id]
    set vov [dict get [operating_point $data nfet $corner [expr {$diode / $squares(RND)}]] vov]
    if {$vov <= $vx} {
        error "bias_spread: the diode's overdrive [format %.3f $vov] V does not exceed VX [format %.3f $vx] V"
    }

    # Triode gate follows the diode current: reference as c^x, master as c^(1+x)
    set share [expr {$vov / (2.0 * ($vov - $vx / 2.0))}]
    set copy [expr {1.0 + $share / (1.0 - $share)}]
    set triode [expr {2.0 / ($vov - $vx)}]
    set sensitivity [dict create \
        RNA [expr {2.0 / $vx}] RNB [expr {2.0 / $vx}] \
        RPA [expr {2.0 * $pfet / log($ratio)}] RPC [expr {$copy * $pfet}] \
        RPB [expr {2.0 * $pfet / log($ratio) + $copy * $pfet}] \
        RNR $triode RND [expr {$triode + 2.0 / $vov}] RNC [expr {2.0 / $vov}] \
        RPH $trim TRIM $trim]

    set terms {}
    dict for {name value} $sensitivity {
        set area [expr {$count($name) * $w($name) * $l($name)}]
        set sigma [expr {[hand::pair_sigma $data $type($name) $l($name) $area] / sqrt(2.0)}]
        lappend terms [list $name $value $sigma]
    }
    return $terms
}

# Sigma over mean from independent terms of {name sensitivity sigma}
proc bias_spread::combine {terms} {
    if {![llength $terms]} {
        error "bias_spread: no term"
    }
    set sum 0.0
    foreach term $terms {
        if {[llength $term] != 3} {
            error "bias_spread: term '$term' is not a name, a sensitivity and a sigma"
        }
        lassign $term name sensitivity sigma
        if {![string is double -strict $sensitivity] || ![string is double -strict $sigma] || $sigma < 0} {
            error "bias_spread: term $name has no sensitivity and sigma of two numbers: $term"
        }
        set sum [expr {$sum + ($sensitivity * $sigma) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Within a factor of 1.5 either way, so that a spread off by 2 disagrees
proc bias_spread::agree {bench hand} {
    foreach value [list $bench $hand] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "bias_spread: spreads must be positive numbers, got $bench and $hand"
        }
    }
    expr {max($bench / $hand, $hand / $bench) <= 1.5}
}

# Hand spread of the built cell at one corner, term by term
proc bias_spread::main {arguments} {
    variable root
    set corner [expr {[llength $arguments] ? [lindex $arguments 0] : "tt"}]
    set data [hand::read_devices [file join $root analysis devices.txt]]
    set groups [read_groups [file join $root pga spice pga_bias.spice] [file join $root prims spice mirror_p042x4r161248.spice]]
    set terms [terms $data $groups 9.5e-6 $corner]
    foreach term $terms {
        lassign $term name sensitivity sigma
        puts [format "bias_spread: %-5s %6.2f %%/mV  sigma %5.3f mV  %5.2f %%" $name [expr {$sensitivity / 10.0}] [expr {$sigma * 1e3}] [expr {$sensitivity * $sigma * 100}]]
    }
    puts [format "bias_spread: sigma/mean %.4f at %s" [combine $terms] $corner]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bias_spread::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
