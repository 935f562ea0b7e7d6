# Parameter file reader and checks

namespace eval check {
    variable keys [dict create \
        mos {type w l nf dummies} \
        guard_ring {type box width pitch device} \
        switch {wn wp l nf} \
        mim_array {unit groups rows cols} \
        pair {type w l nf rows} \
        mirror {type w l ratios}]
}

# Load the technology file of a kit
proc check::kit {root kit} {
    set path [file join $root tech $kit.tcl]
    if {![file exists $path]} {
        error "kit: no technology file for kit '$kit' ($path)"
    }
    uplevel #0 [list source $path]
    if {$::tech::name ne $kit} {
        error "kit: $path describes kit '$::tech::name', not '$kit'"
    }
}

# Read the parameter file into a dictionary of cell name and parameters
proc check::read_sets {path} {
    if {![file readable $path]} {
        error "sets: cannot read $path"
    }
    set handle [open $path]
    set text ""
    foreach line [split [read $handle] \n] {
        if {[string match "#*" [string trim $line]]} continue
        append text $line \n
    }
    close $handle

    if {![string is list $text] || [llength $text] % 2 != 0} {
        error "sets: $path is not a list of cell names and parameter lists"
    }
    if {[llength $text] == 0} {
        error "sets: $path holds no parameter set"
    }
    set sets [dict create]
    foreach {cell params} $text {
        if {[dict exists $sets $cell]} {
            error "sets: cell $cell is given twice"
        }
        if {![string is list $params] || [llength $params] % 2 != 0} {
            error "$cell: parameters are not a list of names and values"
        }
        dict set sets $cell $params
    }
    return $sets
}

# Write a whole file through a partial copy, so that a failure leaves none behind
proc check::write_file {path text} {
    set handle [open $path.partial w]
    puts $handle $text
    close $handle
    file rename -force $path.partial $path
    return $path
}

# Fail with a message that names the cell and the parameter
proc check::fail {cell key message} {
    error "$cell: $key: $message"
}

proc check::number {cell params key {least ""}} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        fail $cell $key "'$value' is not a number"
    }
    if {$least ne "" && $value < $least - 1e-9} {
        fail $cell $key "$value is under the least allowed value $least"
    }
    set steps [expr {$value / $::tech::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail $cell $key "$value is off the $::tech::grid um grid"
    }
    return $value
}

proc check::count {cell params key least {most ""}} {
    set value [dict get $params $key]
    if {![string is integer -strict $value]} {
        fail $cell $key "'$value' is not a whole number"
    }
    if {$value < $least || ($most ne "" && $value > $most)} {
        set range [expr {$most eq "" ? "at least $least" : "$least to $most"}]
        fail $cell $key "$value is outside $range"
    }
    return $value
}

proc check::keys {cell params generator} {
    variable keys
    set known [dict get $keys $generator]
    foreach key $known {
        if {![dict exists $params $key]} {
            fail $cell $key "missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $known && $key ne "generator"} {
            fail $cell $key "unknown parameter of $generator"
        }
    }
}

# Check one transistor's parameters
proc check::mos {cell params} {
    check::keys $cell $params mos
    check::device $cell $params
    count $cell $params nf 1 64
    count $cell $params dummies 0 2
}

# Check a device type and its finger size, shared by the matched generators
proc check::device {cell params} {
    set type [dict get $params type]
    if {$type ni {nfet pfet}} {
        fail $cell type "unknown type '$type' (nfet or pfet)"
    }
    number $cell $params w [dict get $::tech::limit w_min]
    number $cell $params l [dict get $::tech::limit l_min]
}

proc check::pair {cell params} {
    check::keys $cell $params pair
    check::device $cell $params
    set nf [count $cell $params nf 4 64]
    if {$nf % 4 != 0} {
        fail $cell nf "$nf is not a multiple of 4, so the pair cannot be placed in common centroid"
    }
    set rows [count $cell $params rows 1 2]

    # One row needs 8 slots to give each device one row end about the centre
    if {$rows == 1 && $nf < 8} {
        fail $cell nf "$nf slots in one row cannot give each device one row end about the centre (use rows 2, or nf 8 or more)"
    }
}

proc check::mirror {cell params} {
    check::keys $cell $params mirror
    check::device $cell $params
    set ratios [dict get $params ratios]
    if {![string is list $ratios] || [llength $ratios] < 2 || [llength $ratios] > 6} {
        fail $cell ratios "'$ratios' is not a reference and one to five outputs"
    }
    set total 0
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1 || $ratio > 16} {
            fail $cell ratios "'$ratio' is not a whole number from 1 to 16"
        }
        incr total $ratio
    }
    if {$total > 64} {
        fail $cell ratios "the ratios add up to $total slots, more than 64"
    }
    set slots [check::mirror_slots $cell $ratios]
    if {$slots ne $ratios} {
        puts "check: $cell: ratios: {$ratios} cannot sit about the centre with more than one odd ratio, so it is drawn as {$slots}"
    }
}

# Give the slots of each mirror device. Only one device can hold the centre slot,
# so a list with two or more odd ratios is drawn at twice its slots, or refused
# when that takes more than 64.
proc check::mirror_slots {cell ratios} {
    set odd [llength [lmap ratio $ratios {if {$ratio % 2 == 0} continue; set ratio}]]
    if {$odd < 2} {
        return $ratios
    }
    set doubled [lmap ratio $ratios {expr {2 * $ratio}}]
    set total [tcl::mathop::+ {*}$doubled]
    if {$total > 64} {
        fail $cell ratios "{$ratios} has $odd odd ratios, which cannot all sit about the centre, and doubled to {$doubled} it takes $total slots, more than 64"
    }
    return $doubled
}

proc check::guard_ring {cell params} {
    check::keys $cell $params guard_ring
    set type [dict get $params type]
    if {$type ni {p n}} {
        fail $cell type "unknown ring type '$type' (p or n)"
    }
    set box [dict get $params box]
    if {[llength $box] != 2} {
        fail $cell box "'$box' is not a width and a height"
    }
    foreach value $box {
        if {![string is double -strict $value] || $value <= 0} {
            fail $cell box "'$box' is not a positive width and height"
        }
        set steps [expr {$value / $::tech::grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail $cell box "$value is off the $::tech::grid um grid"
        }
    }
    number $cell $params width [tech::r ring_width]
    number $cell $params pitch [tech::r ring_pitch]
    set device [dict get $params device]
    if {![string is list $device] || [llength $device] % 2 != 0} {
        fail $cell device "'$device' is not a list of mos parameters"
    }
    check::mos $cell $device
    set wanted [expr {$type eq "p" ? "nfet" : "pfet"}]
    if {[dict get $device type] ne $wanted} {
        fail $cell device "a $type ring takes an $wanted"
    }
}

proc check::switch {cell params} {
    check::keys $cell $params switch
    number $cell $params wn [dict get $::tech::limit w_min]
    number $cell $params wp [dict get $::tech::limit w_min]
    number $cell $params l [dict get $::tech::limit l_min]
    count $cell $params nf 1 64
}

proc check::mim_array {cell params} {
    check::keys $cell $params mim_array
    number $cell $params unit [dict get $::tech::limit mim_min]
    if {[dict get $params unit] > [dict get $::tech::limit mim_max]} {
        fail $cell unit "[dict get $params unit] is over the largest unit [dict get $::tech::limit mim_max]"
    }
    set rows [count $cell $params rows 1 32]
    set cols [count $cell $params cols 1 32]
    set groups [dict get $params groups]
    if {![string is list $groups] || [llength $groups] == 0} {
        fail $cell groups "'$groups' is not a list of group sizes"
    }
    set total 0
    foreach size $groups {
        if {![string is integer -strict $size] || $size < 1} {
            fail $cell groups "'$size' is not a positive whole number"
        }
        incr total $size
    }
    if {$total != $rows * $cols} {
        fail $cell groups "the groups hold $total units but the array has [expr {$rows * $cols}]"
    }
}

# Check a whole set, whatever its generator
proc check::params {cell params} {
    variable keys
    if {![dict exists $params generator]} {
        fail $cell generator "missing"
    }
    set generator [dict get $params generator]
    if {![dict exists $keys $generator]} {
        fail $cell generator "unknown generator '$generator'"
    }
    if {![string match "${generator}_*" $cell]} {
        fail $cell generator "a $generator cell is named ${generator}_SET"
    }
    check::$generator $cell $params
    return
}
