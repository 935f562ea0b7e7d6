#!/usr/bin/env tclsh
# PIPLA test runner

set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::passed 0
set ::failed 0
set ::misses {}
set ::scratch [file join $::root build tests]
file delete -force $::scratch
file mkdir $::scratch

# Run one case: the body must return the expected value or raise an error matching the pattern
proc test {name body args} {
    set options [dict merge {-result "" -error "" -miss ""} $args]
    set code [catch {uplevel #0 $body} value]
    set wanted_error [dict get $options -error]
    if {$wanted_error ne ""} {
        set ok [expr {$code == 1 && [string match $wanted_error $value]}]
        set why "wanted an error like '$wanted_error', got [expr {$code ? "error" : "result"} ] '$value'"
    } else {
        set ok [expr {$code == 0 && $value eq [dict get $options -result]}]
        set why "wanted '[dict get $options -result]', got [expr {$code ? "error" : "result"}] '$value'"
    }
    if {$ok} {
        incr ::passed
        puts "test: $name ... ok"
    } elseif {[dict get $options -miss] ne ""} {
        lappend ::misses "$name: [dict get $options -miss]"
        puts "test: $name ... listed miss ($why)"
    } else {
        incr ::failed
        puts "test: $name ... FAILED: $why"
    }
}

# Run a command, returning its exit status and output
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 1 $output]
}

# Write a file under the scratch folder and return its path
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Read a whole file
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run ngspice on a deck in a scratch folder, beside a one-thread start-up file for the kit; its status and output
proc run_ngspice {folder name text} {
    scratch_file $folder/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set deck [scratch_file $folder/$name.sp $text]
    set here [pwd]
    cd [file dirname $deck]
    set result [run ngspice -b $deck]
    cd $here
    return $result
}

set files $argv
if {![llength $files]} {
    set files [lsort [glob -directory [file join $::root tests] test_*.tcl]]
}
foreach file $files {
    puts "test: file [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        incr ::failed
        puts "test: [file tail $file] ... FAILED to run: $message"
    }
}

if {[llength $::misses]} {
    puts "Listed misses ([llength $::misses]), which do not fail the run:"
    foreach miss $::misses {puts "  $miss"}
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
