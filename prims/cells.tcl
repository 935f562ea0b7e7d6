#!/usr/bin/env tclsh
# List the cell names of a parameter file

source [file join [file dirname [info script]] check.tcl]
if {[catch {puts [join [dict keys [check::read_sets [lindex $argv 0]]]]} message]} {
    puts stderr "cells: $message"
    exit 1
}
