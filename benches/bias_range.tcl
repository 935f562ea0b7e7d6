#!/usr/bin/env tclsh
# Trim-8 bias current against its range

namespace eval bias_range {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Keep this equal to the IBIAS source of the PGA benches (9.5 uA). analysis/pga.params has no key for
    # the master current, and analysis/hand.tcl refuses a key that it does not know.
    variable nominal_ua 9.5

    # Same number and name syntax as the values that sign-off reads from a log
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable name {^\s*(?:(?:const|[a-z]+\d+)\.)?itrim8_ua\s*=\s*(\S*)(.*)$}
}

# Trim-8 master current (uA) from a deck's log, printed once or repeated with one value
proc bias_range::read_current {path} {
    variable number
    variable name
    if {![file readable $path]} {
        error "bias_range: cannot read the run log $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set values {}
    set count 0
    foreach line $lines {
        incr count
        if {![regexp -nocase $name $line -> value rest]} continue
        if {![regexp "^$number\$" $value] || ![regexp {^(\s+\w+\s*=\s*\S+)*\s*$} $rest]} {
            error "bias_range: $path line $count has no plain number for itrim8_ua: [string trim $line]"
        }
        lappend values [scan $value %g]
    }
    if {![llength $values]} {
        error "bias_range: $path has no line 'itrim8_ua = number'"
    }
    foreach value $values {
        if {$value != [lindex $values 0]} {
            error "bias_range: $path gives itrim8_ua twice with different values, [lindex $values 0] and $value"
        }
    }
    if {[lindex $values 0] <= 0} {
        error "bias_range: $path gives itrim8_ua = [lindex $values 0], which is not a positive current"
    }
    return [lindex $values 0]
}

# Ranges of every corner from the generated range file, {} for a corner that has none
proc bias_range::read_ranges {path} {
    variable number
    if {![file readable $path]} {
        error "bias_range: cannot read the range file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set ranges [dict create]
    set count 0
    foreach line $lines {
        incr count
        set text [string trim $line]
        if {$text eq "" || [string match "#*" $text]} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $text -> corner least greatest]} {
            error "bias_range: $path line $count is not 'corner least greatest': $text"
        }
        if {[dict exists $ranges $corner]} {
            error "bias_range: $path line $count gives corner $corner twice"
        }
        if {$least eq "none" && $greatest eq "none"} {
            dict set ranges $corner {}
            continue
        }
        if {![regexp "^$number\$" $least] || ![regexp "^$number\$" $greatest]} {
            error "bias_range: $path line $count has no range of two numbers: $text"
        }

        # Read with scan, because expr takes a leading zero for an octal number
        set least [scan $least %g]
        set greatest [scan $greatest %g]
        if {$least <= 0 || $least > $greatest} {
            error "bias_range: $path line $count has no range of two positive numbers in order: $text"
        }
        dict set ranges $corner [list $least $greatest]
    }
    if {![dict size $ranges]} {
        error "bias_range: $path holds no corner"
    }
    return $ranges
}

# Print both margins of one run
proc bias_range::main {arguments} {
    variable root
    variable nominal_ua
    set options [dict create -range [file join $root analysis bias_range.txt]]
    foreach {option value} $arguments {
        if {![dict exists $options $option] || $value eq ""} {
            error "bias_range: unknown option or missing value: $option"
        }
        dict set options $option $value
    }
    foreach variable {SIGNOFF_CORNER SIGNOFF_DIR} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "bias_range: $variable is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)

    # Look up the corner before the log, so that a corner without a range fails even on a good run
    set path [dict get $options -range]
    set ranges [bias_range::read_ranges $path]
    if {![dict exists $ranges $corner]} {
        error "bias_range: $path has no corner $corner (it has [join [dict keys $ranges] {, }])"
    }
    if {![llength [dict get $ranges $corner]]} {
        error "bias_range: $path gives corner $corner no range, because the hand analysis misses the specification there at the nominal current"
    }
    lassign [dict get $ranges $corner] least greatest

    # Scale of the trim-8 current against the nominal master current
    set current [bias_range::read_current [file join $::env(SIGNOFF_DIR) run.log]]
    set scale [expr {$current / $nominal_ua}]
    puts "bias_range: corner $corner, trim-8 current [format %.6g $current] uA, scale [format %.4f $scale], range [format %.3f $least] to [format %.3f $greatest]"
    puts "trim8_low_margin = [format %.6g [expr {$scale - $least}]]"
    puts "trim8_high_margin = [format %.6g [expr {$greatest - $scale}]]"
}

if {[catch {bias_range::main $::argv} message]} {
    puts stderr $message
    exit 1
}
