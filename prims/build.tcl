# Build primitive layouts in Magic batch mode

set root [file normalize [file join [file dirname [info script]] ..]]

# Take the arguments from the environment, because Magic keeps its own command line
foreach {name variable} {PIPLA_KIT kit PIPLA_SETS sets_path PIPLA_OUT outdir PIPLA_CELLS cells} {
    set $variable [expr {[info exists ::env($name)] ? $::env($name) : ""}]
}

foreach part {check draw mos guard_ring switch mim_array rows pair mirror} {
    source [file join $root prims $part.tcl]
}

# Draw one cell and stream it out, leaving no partial file
proc build_cell {cell params outdir} {
    set target [file join $outdir $cell.gds]
    set partial [file join $outdir partial_$cell.gds]
    file delete -force $target $partial [file join $outdir $cell.json]
    check::params $cell $params

    load $cell -silent
    set generator [dict get $params generator]
    set drawn [${generator}::cell $params]
    dict for {pin spec} [dict get $drawn pins] {
        draw::pin $pin [lindex $spec 0] {*}[lindex $spec 1]
    }

    gds write $partial
    file rename -force $partial $target
    check::write_file [file join $outdir $cell.json] [promise_json $cell $generator [${generator}::promise $params]]
    puts "build: wrote $target"
}

# Describe what the generator promises about rings and dummies, for the structure check
proc promise_json {cell generator promise} {
    set fields [list "\"cell\": \"$cell\"" "\"generator\": \"$generator\""]
    dict for {key value} $promise {
        if {[string is integer -strict $value]} {
            lappend fields "\"$key\": $value"
        } else {
            lappend fields "\"$key\": \"$value\""
        }
    }
    return "{[join $fields {, }]}"
}

# Report a failure and remove what it left
proc build_failed {cell outdir message} {
    file delete -force [file join $outdir $cell.gds] [file join $outdir partial_$cell.gds] [file join $outdir $cell.json]
    puts stderr "build: $message"
    exit 1
}

units microns
snap internal
if {[catch {
    check::kit $root $kit
    set sets [check::read_sets $sets_path]
    if {[llength $cells] == 0} {
        set cells [dict keys $sets]
    }
    file mkdir $outdir
} message]} {
    build_failed "" $outdir $message
}
foreach cell $cells {
    if {![dict exists $sets $cell]} {
        build_failed $cell $outdir "$cell: no such set in $sets_path"
    }
    if {[catch {build_cell $cell [dict get $sets $cell] $outdir} message]} {
        if {![string match "$cell: *" $message]} {
            set message "$cell: $message"
        }
        build_failed $cell $outdir $message
    }
}
quit -noprompt
