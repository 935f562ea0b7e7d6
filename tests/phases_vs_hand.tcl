# Phase generator gaps against a sum of gate delays

source [file join $::root pga netlist.tcl]

# Figures of a phase bench run, each printed exactly once as "name = number"
proc phase_figures {path} {
    if {![file readable $path]} {
        error "phases: cannot read the run output $path"
    }
    set lines [split [read_text $path] \n]
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        foreach name {gap_rise_ns gap_fall_ns lead_1e_ns} {
            if {![string match "$name *" $line]} continue
            if {![regexp "^$name = (\\S+)\$" $line -> value] || ![string is double -strict $value]} {
                error "phases: $path line $number is not '$name = number': $line"
            }
            if {[dict exists $figures $name]} {
                error "phases: $path gives $name twice"
            }
            dict set figures $name $value
        }
    }
    foreach name {gap_rise_ns gap_fall_ns lead_1e_ns} {
        if {![dict exists $figures $name]} {
            error "phases: $path has no line '$name = number'"
        }
    }
    return $figures
}

# Within 0.1 ns, so that the two gaps, 0.26 ns apart at tt, cannot pass for each other
proc phase_close {bench hand} {
    foreach value [list $bench $hand] {
        if {![string is double -strict $value]} {
            error "phases: '$value' is not a time in ns"
        }
    }
    expr {abs($bench - $hand) <= 0.1 + 1e-9}
}

# Instances of the phase generator: cell and nets by port
proc phase_instances {} {
    set instances [dict create]
    foreach line [split [pga::phases] \n] {
        if {![string match X* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        set nets [dict create]
        foreach port [dict get $pga::ports $cell] net [lrange $words 1 end-1] {
            dict set nets $port $net
        }
        dict set instances [string range [lindex $words 0] 1 end] [dict create cell $cell nets $nets]
    }
    return $instances
}

# A copy of one gate in a fixture: one input on a given node, every other input at the level that lets it switch
proc fixture_gate {name instance driven node output} {
    set cell [dict get $instance cell]
    set quiet [expr {[string match pga_nor2* $cell] ? "0" : "vdd"}]
    set line "X$name"
    foreach port [dict get $pga::ports $cell] {
        set net [dict get $instance nets $port]
        if {$port eq "Y"} {
            append line " $output"
        } elseif {$port eq "VDD"} {
            append line " vdd"
        } elseif {$port eq "VSS"} {
            append line " 0"
        } elseif {$port eq $driven} {
            append line " $node"
        } else {
            append line " $quiet"
        }
    }
    return "$line $cell"
}

# Gates with an input on a net, as {instance port}
proc fanout {instances net} {
    set loads {}
    dict for {name instance} $instances {
        dict for {port other} [dict get $instance nets] {
            if {$other eq $net && $port ni {Y VDD VSS}} {
                lappend loads $name $port
            }
        }
    }
    return $loads
}

# Gate that drives a net, or "" for a port of the cell
proc driver {instances net} {
    dict for {name instance} $instances {
        if {[dict get $instance nets Y] eq $net} {
            return $name
        }
    }
    return ""
}

# Copies of every gate on a net, the one named keeping its output node and the rest given their own
proc net_loads {index instances net node keep kept} {
    set lines {}
    set count 0
    foreach {name port} [fanout $instances $net] {
        set output [expr {$name eq $keep ? $kept : "f${index}${node}x[incr count]"}]
        lappend lines [fixture_gate f${index}${node}[incr count] [dict get $instances $name] $port f$index$node $output]
    }
    if {[dict exists $pga::phase_loads $net]} {
        lappend lines "Cf$index$node f$index$node 0 [dict get $pga::phase_loads $net]"
    }
    return $lines
}

# Fixture lines of one gate: an ideal ramp into a copy of its driver's driver, so that its input has the edge
# it sees in the cell, with the whole fanout of its input net, of its driver's input net and of its output net
proc fixture {index instances gate input edge driver_input} {
    set net [dict get $instances $gate nets $input]
    set first [driver $instances $net]
    if {$first eq ""} {
        error "phases: no gate drives $net"
    }
    if {$driver_input eq ""} {
        set driver_input [lindex [dict get $pga::ports [dict get $instances $first cell]] 0]
    }
    set before [dict get $instances $first nets $driver_input]
    set second [driver $instances $before]
    set output [dict get $instances $gate nets Y]
    set lines {}
    if {$second eq ""} {
        set ramp [expr {$edge eq "fall" ? "up" : "down"}]
        lappend lines [fixture_gate f${index}d [dict get $instances $first] $driver_input $ramp f${index}in]
    } else {
        set ramp [expr {$edge eq "fall" ? "down" : "up"}]
        set port [lindex [dict get $pga::ports [dict get $instances $second cell]] 0]
        lappend lines [fixture_gate f${index}e [dict get $instances $second] $port $ramp f${index}pre]
        lappend lines {*}[net_loads $index $instances $before pre $first f${index}in]
    }
    lappend lines {*}[net_loads $index $instances $net in $gate f${index}out]
    lappend lines {*}[net_loads $index $instances $output out "" ""]
    return $lines
}

# Stages of a path from a net and its edge, through gates named in order, as {gate input edge driver's_input}
proc path_stages {instances net edge gates} {
    set stages {}
    set previous ""
    foreach gate $gates {
        set input ""
        dict for {port other} [dict get $instances $gate nets] {
            if {$other eq $net && $port ni {Y VDD VSS}} {
                set input $port
            }
        }
        if {$input eq ""} {
            error "phases: $gate has no input on $net"
        }
        lappend stages [list $gate $input $edge $previous]
        set previous $input
        set net [dict get $instances $gate nets Y]
        set edge [expr {$edge eq "fall" ? "rise" : "fall"}]
    }
    return $stages
}

# Deck of every stage's fixture at tt, each stage's delay printed as stage_N
proc stage_deck {instances stages} {
    set folder [file join $::root pga spice]
    set lines [list "* Gate delays of the phase generator's paths" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" ".temp 27"]
    foreach cell [concat {pga_inv pga_nand2 pga_nor2} [dict keys [pga::phase_gates]]] {
        lappend lines ".include [file join $folder $cell.spice]"
    }
    lappend lines "Vdd vdd 0 1.5" "Vup up 0 pwl(0 0 1n 0 1.2n 1.5)" "Vdown down 0 pwl(0 1.5 1n 1.5 1.2n 0)"
    set measures {}
    set index 0
    foreach stage $stages {
        lassign $stage gate input edge previous
        incr index
        lappend lines {*}[fixture $index $instances $gate $input $edge $previous]
        set out [expr {$edge eq "fall" ? "rise" : "fall"}]
        lappend measures "meas tran stage_$index trig v(f${index}in) val=0.75 $edge=1 targ v(f${index}out) val=0.75 $out=1"
    }
    return [join [concat $lines [list ".control" "tran 5p 5n"] $measures [list ".endc" ".end"]] \n]
}

# Run a deck in the scratch folder and return its output
proc phase_run {name text} {
    lassign [run_ngspice phases $name $text] status output
    if {$status != 0} {
        error "phases: ngspice failed on $name: [string range $output end-600 end]"
    }
    return [scratch_file phases/$name.out $output]
}

# Sum of the stage delays in ns, from stage_N lines
proc stage_sum {path first last} {
    set text [read_text $path]
    set sum 0.0
    for {set index $first} {$index <= $last} {incr index} {
        if {![regexp -line "^stage_$index\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value] || $value <= 0} {
            error "phases: no positive delay for stage $index in $path"
        }
        set sum [expr {$sum + $value * 1e9}]
    }
    return $sum
}

# Hand-traced paths: each gap from the falling phase through its feedback chain to the other phase, and the lead
# of phase 1e as the lead pairs, L1 and OO against E3 and EO, all from the fall of EARLY
proc pairs {prefix count} {
    set gates {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend gates ${prefix}S$i ${prefix}L$i
    }
    return $gates
}

set instances [phase_instances]
set paths [dict create \
    gap_rise [path_stages $instances PH1 fall [concat [pairs FA [dict get $pga::phase_pairs back1]] S2 A1 A2 A3 TO]] \
    gap_fall [path_stages $instances PH2 fall [concat [pairs FB [dict get $pga::phase_pairs back2]] S1 E1 E2 \
        [pairs LD [dict get $pga::phase_pairs lead]] L1 OO]] \
    lead_long [path_stages $instances EARLY fall [concat [pairs LD [dict get $pga::phase_pairs lead]] L1 OO]] \
    lead_short [path_stages $instances EARLY fall {E3 EO}]]
set stages {}
set ranges [dict create]
dict for {name path} $paths {
    dict set ranges $name [list [expr {[llength $stages] + 1}] [expr {[llength $stages] + [llength $path]}]]
    lappend stages {*}$path
}

# Figures of a run output
set cases [file join $::root tests cases]
test "a run output gives its two gaps and the lead" {phase_figures [file join $cases phases_run.out]} \
    -result {gap_rise_ns 2.51963 gap_fall_ns 2.78148 lead_1e_ns 0.992415}
test "a missing run output fails" {phase_figures [file join $cases no_phases.out]} -error "phases: cannot read the run output *"
test "a garbled gap fails" {phase_figures [file join $cases phases_garbled.out]} \
    -error "phases: * line 8 is not 'gap_fall_ns = number': gap_fall_ns = 2.78.148"
test "a run output without the lead fails" {phase_figures [file join $cases phases_no_lead.out]} \
    -error "phases: * has no line 'lead_1e_ns = number'"
test "a run output with a gap twice fails" {phase_figures [file join $cases phases_twice.out]} -error "phases: * gives gap_rise_ns twice"

# Agreement
test "times 0.1 ns apart agree, in either order" {list [phase_close 2.6 2.5] [phase_close 2.5 2.6]} -result {1 1}
test "times just over 0.1 ns apart disagree, in either order" {list [phase_close 2.6002 2.5] [phase_close 2.5 2.6002]} -result {0 0}
test "a garbled time fails" {phase_close 2.5.1 2.5} -error "phases: '2.5.1' is not a time in ns"
test "a missing time fails" {phase_close 2.5 ""} -error "phases: '' is not a time in ns"

# Stage delays and paths
test "stage delays sum in ns" {format %.4f [stage_sum [file join $cases phases_stages_cut.out] 1 2]} -result 0.3454
test "a stage without a delay fails" {stage_sum [file join $cases phases_stages_cut.out] 1 3} -error "phases: no positive delay for stage 3 *"
test "a negative stage delay fails" {stage_sum [file join $cases phases_stages_negative.out] 1 3} -error "phases: no positive delay for stage 2 *"
test "a path through a gate off its net fails" {path_stages $instances PH1 fall {FAL1}} -error "phases: FAL1 has no input on PH1"
test "the rising gap's path enters phase 2's NOR on the falling feedback and ends on PH2, each input edge given" {
    list {*}[lmap stage [lrange [dict get $paths gap_rise] end-5 end] {lrange $stage 0 2}] [dict get $instances TO nets Y]
} -result [list [list FAL[dict get $pga::phase_pairs back1] A rise] {S2 B fall} {A1 A rise} {A2 A fall} {A3 A rise} {TO A fall} PH2]

# Every gate alone at tt, with copies of its two drivers and of every gate on its nets, in one ngspice deck
set stage_output [phase_run stages [stage_deck $instances $stages]]
set hand [dict create]
dict for {name range} $ranges {
    dict set hand $name [stage_sum $stage_output {*}$range]
}
dict set hand gap_rise_ns [dict get $hand gap_rise]
dict set hand gap_fall_ns [dict get $hand gap_fall]
dict set hand lead_1e_ns [expr {[dict get $hand lead_long] - [dict get $hand lead_short]}]
puts "test: sums of [llength $stages] gate delays at tt: rising gap [format %.3f [dict get $hand gap_rise_ns]] ns,\
    falling gap [format %.3f [dict get $hand gap_fall_ns]] ns, lead [format %.3f [dict get $hand lead_1e_ns]] ns"

# The phase bench at tt, and again with its gap lines given the phases the other way round
set bench [phase_figures [phase_run bench [pga::phase_deck tt 1.5 27]]]
puts "test: bench at tt: rising gap [format %.3f [dict get $bench gap_rise_ns]] ns,\
    falling gap [format %.3f [dict get $bench gap_fall_ns]] ns, lead [format %.3f [dict get $bench lead_1e_ns]] ns"
foreach name {gap_rise_ns gap_fall_ns lead_1e_ns} {
    test "the bench's $name at tt is within 0.1 ns of the sum of gate delays" {
        phase_close [dict get $bench $name] [dict get $hand $name]
    } -result 1
}
test "the two hand gaps lie more than 0.2 ns apart, so that a swap shows" {
    expr {abs([dict get $hand gap_rise_ns] - [dict get $hand gap_fall_ns]) > 0.2}
} -result 1
test "the bench's gaps swapped disagree with the hand gaps" {
    list [phase_close [dict get $bench gap_fall_ns] [dict get $hand gap_rise_ns]] [phase_close [dict get $bench gap_rise_ns] [dict get $hand gap_fall_ns]]
} -result {0 0}
test "a rising gap of the wrong sign disagrees" {phase_close [expr {-[dict get $bench gap_rise_ns]}] [dict get $hand gap_rise_ns]} -result 0
test "gap lines with the phases swapped measure other edges, which disagree with the hand gaps" {
    set deck [pga::phase_deck tt 1.5 27]
    set right [join [pga::phase_lines] \n]
    if {[string first $right $deck] < 0} {
        error "phases: the bench has no gap lines"
    }
    set swapped [phase_figures [phase_run swapped [string map [list $right [join [pga::phase_lines 410n ph2 ph1] \n]] $deck]]]
    puts "test: swapped lines: rising gap [format %.3f [dict get $swapped gap_rise_ns]] ns, falling gap [format %.3f [dict get $swapped gap_fall_ns]] ns,\
        lead [format %.3f [dict get $swapped lead_1e_ns]] ns"
    lmap name {gap_rise_ns gap_fall_ns lead_1e_ns} {phase_close [dict get $swapped $name] [dict get $hand $name]}
} -result {0 0 0}
