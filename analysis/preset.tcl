#!/usr/bin/env tclsh
# CMFB preset: the output common mode in the first amplify phase after a wake, against its settled value

namespace eval preset {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limit_mv 5.0
    variable settle_mv 0.5
    variable stop_ns 2500
}

proc preset::fail {message} {
    error "preset: $message"
}

# Primitive netlists from the sign-off configuration
proc preset::primitives {} {
    variable root
    set path [file join $root signoff pga.toml]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set paths [regexp -all -inline {schematic = "(prims/spice/[^"]+\.spice)"} $text]
    set found {}
    foreach {match relative} $paths {
        lappend found [file join $root $relative]
    }
    if {![llength $found]} {
        fail "$path names no primitive netlist"
    }
    return $found
}

# Deck of the top cell at tt, PD released at 20 ns
proc preset::deck {spice code} {
    variable root
    variable stop_ns
    set cells [glob -nocomplain -directory $spice pga*.spice]
    if {[file join $spice pga.spice] ni $cells} {
        fail "no top-cell netlist pga.spice in $spice"
    }
    set lines [list "* PGA CMFB preset run, code $code: written by analysis/preset.tcl" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"]
    foreach path [concat [primitives] [lsort $cells]] {
        lappend lines ".include $path"
    }
    lappend lines ".param vdd=1.5" \
        "Vdd vdd 0 {vdd}" "Vcms vcms 0 0.75" "Rcm vcms vcm 500" "Vinp inp 0 0.75" "Vinn inn 0 0.75" \
        "Vclk clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)" "Vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)" "Vsel sel 0 {vdd}" \
        "CLP outp 0 1p" "CLN outn 0 1p"
    foreach index {0 1 2} {
        lappend lines "Vg$index g$index 0 [expr {(($code >> $index) & 1) * 1.5}]"
    }
    lappend lines "Xdut vdd 0 inp inn outp outn vcm clk pd 0 0 0 0 sel g0 g1 g2 pga" \
        ".control" "tran 0.5n ${stop_ns}n" \
        "* End of the preset, and the first and last amplify phases" \
        "meas tran preset_end when v(xdut.cmfb_preset)=0.75 fall=1" \
        "meas tran first_start when v(xdut.ph2)=0.75 rise=1" \
        "meas tran first_end when v(xdut.ph2)=0.75 fall=1" \
        "meas tran last_end when v(xdut.ph2)=0.75 fall=last" \
        "let first_at = first_end - 1n" "let last_at = last_end - 1n" "let before_at = last_end - 101n" \
        "* Output common mode 1 ns before each of those phases ends" \
        "meas tran first_p find v(outp) at=\$&first_at" "meas tran first_n find v(outn) at=\$&first_at" \
        "meas tran last_p find v(outp) at=\$&last_at" "meas tran last_n find v(outn) at=\$&last_at" \
        "meas tran before_p find v(outp) at=\$&before_at" "meas tran before_n find v(outn) at=\$&before_at" \
        "meas tran ref_cm find v(vcm) at=\$&last_at" \
        "let preset_end_ns = preset_end * 1e9" "let first_start_ns = first_start * 1e9" "let first_end_ns = first_end * 1e9" \
        "let ocm_first_mv = ((first_p + first_n) / 2 - ref_cm) * 1000" \
        "let ocm_settled_mv = ((last_p + last_n) / 2 - ref_cm) * 1000" \
        "let ocm_before_mv = ((before_p + before_n) / 2 - ref_cm) * 1000" \
        "echo \"preset_end_ns = \$&preset_end_ns\"" "echo \"first_start_ns = \$&first_start_ns\"" "echo \"first_end_ns = \$&first_end_ns\"" \
        "echo \"ocm_first_mv = \$&ocm_first_mv\"" "echo \"ocm_settled_mv = \$&ocm_settled_mv\"" "echo \"ocm_before_mv = \$&ocm_before_mv\"" \
        ".endc" ".end"
    return [join $lines \n]
}

# Figures of a run's output, each once
proc preset::figures {output} {
    set names {preset_end_ns first_start_ns first_end_ns ocm_first_mv ocm_settled_mv ocm_before_mv}
    set found [dict create]
    foreach line [split $output \n] {
        foreach name $names {
            if {[string match "$name =*" $line]} {
                if {![regexp "^$name = (\\S+)\$" $line -> value] || ![string is double -strict $value]} {
                    fail "'$line' is not '$name = number'"
                }
                if {[dict exists $found $name]} {
                    fail "the run gives $name twice"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "the run gives no $name"
        }
    }
    return $found
}

# First amplify phase less the settled output common mode, in mV
proc preset::error_mv {figures} {
    variable settle_mv
    if {[dict get $figures first_start_ns] < [dict get $figures preset_end_ns]} {
        fail "the first amplify phase starts at [dict get $figures first_start_ns] ns, before the preset ends at [dict get $figures preset_end_ns] ns"
    }
    if {abs([dict get $figures ocm_settled_mv] - [dict get $figures ocm_before_mv]) > $settle_mv} {
        fail "the output common mode still moves by more than $settle_mv mV a cycle at the end of the run"
    }
    return [expr {[dict get $figures ocm_first_mv] - [dict get $figures ocm_settled_mv]}]
}

# 1 when within the limit
proc preset::within {error_mv} {
    variable limit_mv
    if {![string is double -strict $error_mv]} {
        fail "'$error_mv' is not a number"
    }
    expr {abs($error_mv) <= $limit_mv}
}

# Netlists of a patched copy of the PGA's sources
proc preset::patched {patch folder} {
    variable root
    if {![file readable $patch]} {
        fail "cannot read $patch"
    }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root pga] [file join $folder pga]
    file mkdir [file join $folder prims]
    file copy [file join $root prims spice] [file join $folder prims spice]
    if {[catch {exec patch -p1 -d $folder -i [file normalize $patch] 2>@1} message]} {
        fail "the patch does not apply: $message"
    }
    if {[catch {exec tclsh [file join $folder pga netlist.tcl] -out [file join $folder out] 2>@1} message]} {
        fail "the patched copy does not netlist: $message"
    }
    return [file join $folder out spice]
}

# Run the deck on one thread
proc preset::run {spice code folder} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set deck [file join $folder preset.sp]
    set handle [open $deck w]
    puts $handle [deck $spice $code]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    set handle [open [file join $folder preset.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        fail "ngspice failed in $folder: [string range $output end-400 end]"
    }
    return [figures $output]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set options [dict create -code 0 -patch "" -out [file join $preset::root build preset]]
    foreach {name value} $::argv {
        if {![dict exists $options $name] || $value eq ""} {
            puts stderr "usage: tclsh analysis/preset.tcl ?-code N? ?-patch FILE? ?-out FOLDER?"
            exit 1
        }
        dict set options $name $value
    }
    if {[catch {
        set out [file normalize [dict get $options -out]]
        set spice [file join $preset::root pga spice]
        if {[dict get $options -patch] ne ""} {
            set spice [preset::patched [dict get $options -patch] [file join $out copy]]
        }
        set figures [preset::run $spice [dict get $options -code] [file join $out run]]
        dict for {name value} $figures {
            puts "preset: $name = $value"
        }
        set error [preset::error_mv $figures]
        puts "preset: first amplify phase [format %.2f $error] mV from the settled output common mode,\
            [expr {[preset::within $error] ? "within" : "outside"}] $preset::limit_mv mV"
    } message]} {
        puts stderr $message
        exit 1
    }
}
