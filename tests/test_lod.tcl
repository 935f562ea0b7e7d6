# Length-of-diffusion bench

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set lod_script [file join $::root benches lod.py]
set lod_inputs [file join $::root tests cases]
set lod_layouts [file join $::scratch lod]
set lod_pattern [file join $lod_layouts "{cell}.gds"]

# Draw the case layouts
lassign [run $python [file join $lod_inputs lod_cases.py] $lod_layouts] status output
puts $output
if {$status != 0} {
    error "the lod cases were not drawn"
}

# Measure a layout, returning its status and a dict from each gate's net and place to {sa sb},
# or the error line
proc lod_measure {path} {
    lassign [run $::python $::lod_script measure $path] status output
    set gates [dict create]
    foreach line [split $output \n] {
        if {[regexp {^lod: \S+: gate (\([^)]*\)) \w+ w \S+ l \S+ gate (\S+) nets \S+ \S+ sa (\S+) sb (\S+)$} $line -> place gate sa sb]} {
            dict set gates "$gate $place" [list $sa $sb]
        } elseif {[string match "lod: error: *" $line]} {
            return [list $status [string range $line 12 end]]
        } elseif {$line ne ""} {
            return [list $status "unparsed: $line"]
        }
    }
    return [list $status $gates]
}

# Compare measured gates with hand values {gate sa sb ...} within 1 nm, returning each difference
proc lod_compare {measured expected} {
    set differences {}
    foreach {gate sa sb} $expected {
        if {![dict exists $measured $gate]} {
            lappend differences "$gate is missing"
            continue
        }
        lassign [dict get $measured $gate] found_sa found_sb
        if {abs($found_sa - $sa) > 0.001 || abs($found_sb - $sb) > 0.001} {
            lappend differences "$gate has sa $found_sa sb $found_sb, not sa $sa sb $sb"
        }
    }
    return $differences
}

# Annotate a case netlist, returning the status and the sa and sb of each device, or the error line
proc lod_annotate {name} {
    set out [file join $::lod_layouts $name.annotated.spice]
    file delete $out
    lassign [run $::python $::lod_script annotate [file join $::lod_inputs $name.spice] $out --layout $::lod_pattern] status output
    set error [lsearch -inline -glob [split $output \n] "lod: error: *"]
    if {$error ne ""} {
        return [list $status [string map [list $::lod_inputs/ ""] [string range $error 12 end]] [file exists $out]]
    }
    set devices {}
    set handle [open $out]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(X\S+) .* sa=(\S+) sb=(\S+)$} $line -> device sa sb]} {
            lappend devices $device $sa $sb
        }
    }
    close $handle
    return [list $status $devices]
}

# Run the bench on a case netlist and deck at tt, returning its status and output lines
proc lod_bench {netlist deck} {
    set header [scratch_file lod/header.spice [join [list "* lod test header" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" ".param vdd=1.0"] \n]\n]
    set folder [file join $::lod_layouts bench_[file rootname [file tail $deck]]]
    array set ::env [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header SIGNOFF_DIR $folder SIGNOFF_CORNER tt]
    lassign [run $::python $::lod_script bench --layout $::lod_pattern --decks $deck] status output
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {unset ::env($name)}
    return [list $status [split $output \n]]
}

# Measure gates against hand values. The row case is an nfet strip from x 0 to 4.2 um with
# gates 0.5 um long from x 0.5, 1.8 and 3.0: GA sa 0.5 - 0 = 0.5, sb 4.2 - 1.0 = 3.2;
# GB sa 1.8 - 0 = 1.8, sb 4.2 - 2.3 = 1.9; GC sa 3.0 - 0 = 3.0, sb 4.2 - 3.5 = 0.7
set lod_row_hand {{GA (0.75, 0.5)} 0.5 3.2 {GB (2.05, 0.5)} 1.8 1.9 {GC (3.25, 0.5)} 3.0 0.7}
lassign [lod_measure [file join $lod_layouts lod_row.gds]] lod_status lod_row_measured
test "the gates of a row measure as worked out by hand" {
    list $lod_status [lod_compare $lod_row_measured $lod_row_hand]
} -result {0 {}}
test "hand values twice as large do not match the row" {
    llength [lod_compare $lod_row_measured {{GA (0.75, 0.5)} 1.0 6.4 {GB (2.05, 0.5)} 3.6 3.8 {GC (3.25, 0.5)} 6.0 1.4}]
} -result 3
test "hand values with sa and sb swapped do not match the row" {
    llength [lod_compare $lod_row_measured {{GA (0.75, 0.5)} 3.2 0.5 {GB (2.05, 0.5)} 1.9 1.8 {GC (3.25, 0.5)} 0.7 3.0}]
} -result 3
test "a row of three gates gives three gates, no more" {
    dict size $lod_row_measured
} -result 3

# Measure a pfet strip along y: from y 0 to 3.0 um, gates 0.4 um long from y 0.6 and 1.9,
# so GD sa 0.6 - 0 = 0.6, sb 3.0 - 1.0 = 2.0 and GE sa 1.9 - 0 = 1.9, sb 3.0 - 2.3 = 0.7
test "the gates of a column measure along y, sa below" {
    lassign [lod_measure [file join $lod_layouts lod_column.gds]] status measured
    list $status [lod_compare $measured {{GD (0.5, 0.8)} 0.6 2.0 {GE (0.5, 2.1)} 1.9 0.7}]
} -result {0 {}}

# Refuse layouts that cannot be measured
test "a gate at the end of its diffusion fails" {
    lod_measure [file join $lod_layouts lod_end.gds]
} -result {1 {lod_end: gate at (1.75, 0.5) is at the end of its diffusion, with no source or drain on its right side}}
test "a diffusion that narrows beside a gate fails" {
    lod_measure [file join $lod_layouts lod_notch.gds]
} -result {1 {lod_notch: the diffusion of the gate at (0.75, 0.5) is not straight along its width}}
test "a missing layout fails" {
    lassign [lod_measure [file join $lod_layouts no_such_cell.gds]] status message
    list $status [string match "no layout *no_such_cell.gds" $message]
} -result {1 1}
test "an unreadable layout fails" {
    set path [scratch_file lod/unreadable.gds "not a layout\n"]
    lassign [lod_measure $path] status message
    list $status [string match "cannot read *unreadable.gds: *" $message]
} -result {1 1}
test "measuring no layout at all fails" {
    lindex [run $python $lod_script measure] 0
} -result 1

# Write the values onto the devices of a netlist
test "each device of the row gets the sa and sb of its own gate" {
    lod_annotate lod_row
} -result {0 {X1 0.500 3.200 X2 1.800 1.900 X3 3.000 0.700}}
test "each device of the column gets the sa and sb of its own gate" {
    lod_annotate lod_column
} -result {0 {X1 0.600 2.000 X2 1.900 0.700}}
test "two fingers on wire pieces of the same nets share their group's values" {
    lassign [lod_annotate lod_group] status devices
    list $status [lsort [lmap {device sa sb} $devices {list $sa $sb}]]
} -result {0 {{0.500 1.600} {1.600 0.500}}}

# Refuse devices that cannot be matched, and garbled netlists
test "a device that the layout lacks fails" {
    lod_annotate lod_row_extra
} -result {1 {lod_row_extra.spice: lod_row: cannot match: device X4 has no gate in the layout (nfet w 1 l 0.5 gate GA nets N0 N3)} 0}
test "a gate that the netlist lacks fails" {
    lod_annotate lod_row_short
} -result {1 {lod_row_short.spice: lod_row: cannot match: gate (3.25, 0.5) has no device in the netlist (nfet w 1 l 0.5 gate GC nets N2 N3)} 0}
test "a device twice as wide as its gate fails" {
    lassign [lod_annotate lod_row_wide] status message
    list $status [string match "*gate (2.05, 0.5) has no device in the netlist*device X2 has no gate in the layout (nfet w 2 l 0.5 *" $message]
} -result {1 1}
test "a pfet on an nfet gate fails" {
    lassign [lod_annotate lod_row_pfet] status message
    list $status [string match "*device X1 has no gate in the layout (pfet w 1 l 0.5 *" $message]
} -result {1 1}
test "a device on a node that no wire joins to a port fails" {
    lassign [lod_annotate lod_row_internal] status message
    list $status [string match "*device X3 has a terminal on no port*" $message]
} -result {1 1}
test "a gate on an unlabelled region fails" {
    lassign [lod_annotate lod_unlabelled] status message
    list $status [string match "*gate (3.25, 0.5) nfet w 1 l 0.5 gate GC nets N2 (unlabelled) sa 3 sb 0.7 has a net with no label*" $message]
} -result {1 1}
test "two ports joined by a wire resistor fail" {
    lod_annotate lod_row_joined
} -result {1 {lod_row_joined.spice: lod_row: ports N0 and N3 are joined by wire resistors} 0}
test "a netlist line that is no device, wire or capacitor fails" {
    lod_annotate lod_row_garbled
} -result {1 {lod_row_garbled.spice:5: cannot read 'Q3 N3 GC N2 npn'} 0}
test "a device that already has sa fails" {
    lod_annotate lod_row_annotated
} -result {1 {lod_row_annotated.spice:3: X1 already has sa} 0}
test "a cell with no layout fails" {
    lassign [lod_annotate lod_missing] status message
    list $status [string match "no layout *lod_missing.gds" $message]
} -result {1 1}
test "a missing netlist fails" {
    lassign [lod_annotate lod_no_such_netlist] status message
    list $status [string match "cannot read netlist *lod_no_such_netlist.spice: *" $message]
} -result {1 1}

# Run the bench on the row and compare with a second simulation of hand-typed sa and sb
lassign [lod_bench [file join $lod_inputs lod_row.spice] [file join $lod_inputs lod_bench.sp]] lod_status lod_lines
set lod_currents [lmap line [lsearch -all -inline -glob $lod_lines "current_ua = *"] {lindex $line 2}]
set lod_header [file join $lod_layouts header.spice]
set lod_hand_deck [file join $lod_inputs lod_bench_hand.sp]
set handle [open $lod_hand_deck]
set lod_hand_lines [split [string trimright [read $handle] \n] \n]
close $handle
set lod_hand_folder [file join $lod_layouts hand]
file mkdir $lod_hand_folder
scratch_file lod/hand/.spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
scratch_file lod/hand/hand.sp [join [list [lindex $lod_hand_lines 0] ".include $lod_header" \
    ".include [file join $lod_inputs lod_row_hand.spice]" {*}[lrange $lod_hand_lines 1 end]] \n]\n
set lod_hand [dict create]
set lod_pwd [pwd]
cd $lod_hand_folder
lassign [run ngspice -b hand.sp] lod_hand_status lod_hand_output
cd $lod_pwd
foreach line [split $lod_hand_output \n] {
    if {[regexp {^(\w+) first_ua (\S+) last_ua (\S+)$} $line -> variant first last]} {
        dict set lod_hand $variant [list $first $last]
    }
}
puts "test: lod bench currents $lod_currents uA, second simulation [dict get $lod_hand hand] uA"

test "the bench prints a label and a current for each outer gate of the row" {
    list $lod_status [lsearch -all -inline -regexp $lod_lines {^(lod_row X\d|current_ua = )}]
} -result [list 0 [list "lod_row X1" "current_ua = [lindex $lod_currents 0]" "lod_row X3" "current_ua = [lindex $lod_currents 1]"]]
test "the bench's currents agree with hand-typed sa and sb within 0.01%" {
    lassign [dict get $lod_hand hand] first last
    list $lod_hand_status [expr {abs([lindex $lod_currents 0] / $first - 1) < 1e-4 && abs([lindex $lod_currents 1] / $last - 1) < 1e-4}]
} -result {0 1}
test "the kit's model gives the same currents with sa and sb swapped" {
    expr {[dict get $lod_hand swapped] eq [dict get $lod_hand hand]}
} -result 1
test "doubled sa and sb move both currents by more than 1%" {
    lassign [dict get $lod_hand hand] first last
    lassign [dict get $lod_hand doubled] other_first other_last
    expr {abs($other_first / $first - 1) > 0.01 && abs($other_last / $last - 1) > 0.01}
} -result 1
test "leaving sa and sb out moves both currents by more than 1%" {
    lassign [dict get $lod_hand hand] first last
    lassign [dict get $lod_hand off] other_first other_last
    expr {abs($other_first / $first - 1) > 0.01 && abs($other_last / $last - 1) > 0.01}
} -result 1

# Fail the bench when a simulation fails or cannot start
test "a bench deck that ngspice cannot run fails" {
    lassign [lod_bench [file join $lod_inputs lod_row.spice] [file join $lod_inputs lod_bench_broken.sp]] status lines
    list $status [string match "lod: error: ngspice failed on *lod_lod_bench_broken.sp (status *" [lsearch -inline -glob $lines "lod: error: *"]]
} -result {1 1}
test "a bench deck of a cell that the netlist lacks fails" {
    lassign [lod_bench [file join $lod_inputs lod_row.spice] [file join $lod_inputs lod_bench_stranger.sp]] status lines
    list $status [lsearch -inline -glob $lines "lod: error: *"]
} -result [list 1 "lod: error: [file join $lod_inputs lod_bench_stranger.sp] uses lod_column, which the extracted netlist lacks (add them to the bench's cells)"]
test "the bench without the sign-off variables fails" {
    lassign [run $python $lod_script bench] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {lod: error: SIGNOFF_NETLIST is not set}}

# Hold one built cell to the drawing rules. mos::fingers draws a row of N gates of length l
# at a pitch of l + sd_length, with sd_length of diffusion beyond each end gate, so gate i
# from the left has sa = sd + i (l + sd) and sb = sd + (N - 1 - i) (l + sd). For
# pair_p2x05f4 (l 0.5) and tech/sky130.tcl's sd_length 0.29 the pitch is 0.79 um: the end
# dummy has sa 0.29, the first active gate 1.08, the second 1.87, and the strip is
# N 0.5 + (N + 1) 0.29 long.
source [file join $::root tech sky130.tcl]
source [file join $::root prims check.tcl]
test "every gate of the built pair_p2x05f4 measures as the drawing rules give" {
    set path [file join $::root build gds pair_p2x05f4.gds]
    if {![file exists $path]} {
        error "no layout $path, run make first"
    }
    set sd [tech::r sd_length]
    set l [dict get [check::read_sets [file join $::root prims sets.txt]] pair_p2x05f4 l]
    lassign [lod_measure $path] status measured
    if {$status != 0} {
        error $measured
    }

    # Put the gates into strips by their y and left strip end, in order along x
    set strips [dict create]
    dict for {name values} $measured {
        regexp {\(([-\d.]+), ([-\d.]+)\)$} $name -> x y
        lassign $values sa
        set start [format %.3f [expr {$x - $l / 2 - $sa}]]
        dict lappend strips "$y $start" [list $x $name]
    }
    set expected {}
    dict for {strip gates} $strips {
        set gates [lsort -real -index 0 $gates]
        set count [llength $gates]
        set index 0
        foreach gate $gates {
            lappend expected [lindex $gate 1] [expr {$sd + $index * ($l + $sd)}] [expr {$sd + ($count - 1 - $index) * ($l + $sd)}]
            incr index
        }
    }
    set first [lindex [lsort -real -index 0 [lindex [dict values $strips] 0]] 1 1]
    list [expr {[dict size $measured] > 0}] [lod_compare $measured $expected] \
        [format %.2f [lindex [dict get $measured $first] 0]] [format %.2f [expr {$sd + ($l + $sd)}]]
} -result {1 {} 1.08 1.08}
