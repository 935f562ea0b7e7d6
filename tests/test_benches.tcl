# Bench decks on stand-in cells of known value

set writer [file join $::root benches write.tcl]
set cases [file join $::root tests cases]
set out [file join $::scratch benches]
file mkdir $out

# Run a generated deck on the stand-in cells and collect the printed figures
proc run_deck {name} {
    set handle [open [file join $::out $name.sp]]
    set deck [read $handle]
    close $handle
    set handle [open [file join $::cases standin_cells.spice]]
    set cells [read $handle]
    close $handle
    set lines [split $deck \n]
    set path [scratch_file benches/run_$name.sp \
        [join [list [lindex $lines 0] ".param vdd=1.5" $cells {*}[lrange $lines 1 end]] \n]]
    lassign [run ngspice -b $path] status output
    if {$status != 0} {
        error "ngspice failed on $name: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            lappend figures $key $value
        }
    }
    return $figures
}

# Round each printed value
proc rounded {figures digits} {
    return [lmap {key value} $figures {format %.${digits}f $value}]
}

test "the bench writer writes both decks" {lindex [run tclsh $writer -sets [file join $cases standin_sets.txt] -out $out] 0} -result 0
test "the mim bench gives +2, 0 and -1 percent for known groups" {rounded [run_deck mim] 3} -result {2.000 0.000 -1.000}
test "the mim bench prints one ratio_error_pct a group" {lsort -unique [lmap {key value} [run_deck mim] {set key}]} -result ratio_error_pct
test "the switch bench takes the largest resistance at either end of the sweep" {rounded [run_deck switch] 0} -result {2000 2000 1500}
test "the bench writer refuses a missing parameter file" {
    lassign [run tclsh $writer -sets [file join $cases no_such_sets.txt] -out $out] status output
    list $status [string match "*sets: cannot read*" $output]
} -result {1 1}
test "the bench writer refuses a garbled parameter file" {
    lassign [run tclsh $writer -sets [file join $cases garbled_sets.txt] -out $out] status output
    list $status [string match "*is not a list of cell names*" $output]
} -result {1 1}
test "the pair bench finds +1.2 mV and -0.7 mV of offset" {rounded [run_deck pair] 3} -result {1.200 -0.700}
test "the mirror bench finds +0.4% and -0.3% on two outputs" {rounded [run_deck mirror] 3} -result {0.400 -0.300}
