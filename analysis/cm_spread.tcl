#!/usr/bin/env tclsh
# Output common-mode spread in mismatch

namespace eval spread {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sample [file join $root build signoff pga spec loop tt_sample_1]
    variable folder [file join $root build cm_spread]
    variable samples 30
    variable parallel 3
    variable codes {0 5}
    variable guard_mv 5.0

    # Devices whose mismatch each study leaves out, as {cell instance-pattern ...}
    variable studies {
        as_built {}
        no_second_replica {pga_bias {XNR2 XPB2}}
        no_bias {pga_bias {X*}}
        no_bias_no_second {pga_bias {X*} pga_core {XM2* XL2*}}
        no_bias_no_unit1 {pga_bias {X*} pga_core {XT1_* XPLA1_* XPLB1_* XPCA1 XPCB1 XCA1 XCB1}}
    }
}

proc spread::fail {message} {
    error "cm_spread: $message"
}

proc spread::slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Give the chosen instances so large a mult that the kit's mismatch term of each vanishes
proc spread::quiet {cells rules} {
    set out {}
    set cell ""
    foreach line [split $cells \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[string match .ends* $line]} {
            set cell ""
        } elseif {$cell ne "" && [dict exists $rules $cell] && [regexp {^(X\S+)\s.*sky130_fd_pr__[np]fet_01v8_lvt} $line -> instance]} {
            foreach pattern [dict get $rules $cell] {
                if {[string match $pattern $instance]} {
                    append line " mult=1e8"
                    break
                }
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# Control lines: the operating point at each code, with the loop bench's servo beta
proc spread::control {} {
    variable codes
    set lines [list .control "foreach kcode $codes" \
        {  let b0 = $kcode % 2} {  let b1 = floor($kcode / 2) % 2} {  let b2 = floor($kcode / 4)} \
        {  alter vs0 dc = $&b0} {  alter vs1 dc = $&b1} {  alter vs2 dc = $&b2} \
        {  let betak = 32 / 2^$kcode * 0.1 / 3.42} {  alter vbeta dc = $&betak} {  op} \
        {  let ocm = ((v(corep) + v(coren)) / 2 - v(vcm)) * 1000} \
        {  let fcm = ((v(v1p) + v(v1n)) / 2 - v(vrep)) * 1000} \
        {  echo "spread: code $kcode out_cm_mv $&ocm first_cm_mv $&fcm"} {  destroy all} end .endc .end]
    return [join $lines \n]
}

# Write one deck a sample for one study
proc spread::decks {study rules head cells} {
    variable folder
    variable samples
    set base [file join $folder $study]
    file delete -force $base
    file mkdir $base
    set handle [open [file join $base cells.spice] w]
    puts $handle [quiet $cells $rules]
    close $handle
    set decks {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set run [file join $base s$seed]
        file mkdir $run
        set handle [open [file join $run .spiceinit] w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $handle
        set text [regsub -line {^\.option seed=\d+.*$} $head ".option seed=$seed"]
        set text [regsub -line {^\.include cells\.spice$} $text ".include [file join $base cells.spice]"]
        set handle [open [file join $run run.sp] w]
        puts $handle "$text\n[control]"
        close $handle
        lappend decks $run
    }
    return $decks
}

# Run every deck, a few at once, and read the printed figures
proc spread::run {decks} {
    variable parallel
    set pending $decks
    set running {}
    set results {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $parallel && [llength $pending]} {
            set pending [lassign $pending run]
            set pid [exec sh -c "cd '$run' && ngspice -b run.sp > run.out 2>&1; echo \$? > status" &]
            lappend running $run
        }
        after 200
        set still {}
        foreach run $running {
            if {[file exists [file join $run status]]} {
                dict set results $run [read_run $run]
            } else {
                lappend still $run
            }
        }
        set running $still
    }
    return $results
}

proc spread::read_run {run} {
    variable codes
    after 50
    set status [string trim [slurp [file join $run status]]]
    if {$status ne "0"} {
        fail "ngspice ended with status $status in $run"
    }
    set figures {}
    foreach line [split [slurp [file join $run run.out]] \n] {
        if {[regexp {^spread: code (\d+) out_cm_mv (\S+) first_cm_mv (\S+)$} $line -> code out first]} {
            if {![string is double -strict $out] || ![string is double -strict $first]} {
                fail "unreadable line in $run: $line"
            }
            dict set figures $code [list $out $first]
        }
    }
    foreach code $codes {
        if {![dict exists $figures $code]} {
            fail "no operating point for code $code in $run"
        }
    }
    return $figures
}

# Mean, standard deviation, worst magnitude and count outside the guard
proc spread::summary {values} {
    variable guard_mv
    set count [llength $values]
    if {$count < 2} {
        fail "too few values ($count)"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    set worst 0.0
    set outside 0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
        set worst [expr {max($worst, abs($value))}]
        if {abs($value) >= $guard_mv} {
            incr outside
        }
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}] $worst $outside]
}

proc spread::main {} {
    variable sample
    variable studies
    variable codes
    variable samples
    if {![file readable [file join $sample run.sp]]} {
        fail "no mismatch sample of the loop bench in $sample; run 'signoff run signoff/pga.toml' first"
    }
    set head [slurp [file join $sample run.sp]]
    set head [string range $head 0 [expr {[string first .control $head] - 1}]]
    set cells [slurp [file join $sample cells.spice]]
    puts "| Study | Code | Mean (mV) | Sigma (mV) | Worst (mV) | Outside 5 mV | First-stage sigma (mV) |"
    puts "|---|---|---|---|---|---|---|"
    dict for {study rules} $studies {
        puts stderr "cm_spread: $study, $samples samples"
        set results [run [decks $study $rules $head $cells]]
        foreach code $codes {
            set outs {}
            set firsts {}
            dict for {run figures} $results {
                lassign [dict get $figures $code] out first
                lappend outs $out
                lappend firsts $first
            }
            lassign [summary $outs] mean sigma worst outside
            set first_sigma [lindex [summary $firsts] 1]
            puts [format "| %s | %d | %.2f | %.2f | %.2f | %d of %d | %.2f |" \
                $study $code $mean $sigma $worst $outside [llength $outs] $first_sigma]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spread::main} message]} {
        puts stderr $message
        exit 1
    }
}
