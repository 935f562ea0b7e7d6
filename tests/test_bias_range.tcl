# Trim-8 bias current against its range

set bias_script [file join $::root benches bias_range.tcl]
set cases [file join $::root tests cases]
set bias_ranges [file join $cases bias_range_ranges.txt]

# Run the post script on one case log, copied to run.log of its own folder as sign-off leaves it
proc post {corner log {range ""} args} {
    set folder [file join $::scratch bias_range $log]
    file mkdir $folder
    if {$log ne "no_log"} {
        file copy -force [file join $::cases bias_range_$log.out] [file join $folder run.log]
    }
    set command [list env {*}$args SIGNOFF_CORNER=$corner SIGNOFF_DIR=$folder tclsh $::bias_script]
    if {$range ne ""} {
        lappend command -range $range
    }
    return [run {*}$command]
}

# Both margins as printed, or the status and the first line of the message
proc margins {result} {
    lassign $result status output
    if {$status != 0} {
        return [list $status [lindex [split $output \n] 0]]
    }
    set low [regexp -inline -line {^trim8_low_margin = (\S+)$} $output]
    set high [regexp -inline -line {^trim8_high_margin = (\S+)$} $output]
    return [list $status [lindex $low 1] [lindex $high 1]]
}

# Ends of the range, tt from 0.8 to 1.6 of 9.5 uA
test "a current 0.001 above the least scale leaves a low margin of 0.001" {margins [post tt low_inside $bias_ranges]} -result {0 0.001 0.799}
test "a current 0.001 below the least scale leaves a low margin of -0.001" {margins [post tt low_outside $bias_ranges]} -result {0 -0.001 0.801}
test "a current 0.001 under the greatest scale leaves a high margin of 0.001" {margins [post tt high_inside $bias_ranges]} -result {0 0.799 0.001}
test "a current 0.001 over the greatest scale leaves a high margin of -0.001" {margins [post tt high_outside $bias_ranges]} -result {0 0.801 -0.001}
test "the same current at ss is held to the range of ss" {margins [post ss high_inside $bias_ranges]} -result {0 0.999 -0.199}
test "a value printed twice alike is read once" {margins [post tt nominal $bias_ranges]} -result {0 0.2 0.6}

# The generated range of tt, read without options as sign-off runs the script
test "the nominal current at tt sits inside the generated range" {
    set handle [open [file join $::root analysis bias_range.txt]]
    set text [read $handle]
    close $handle
    regexp -line {^tt (\S+) (\S+)$} $text -> least greatest
    lassign [margins [post tt nominal]] status low high
    list $status [expr {abs($low - (1 - $least)) < 1e-9}] [expr {abs($high - ($greatest - 1)) < 1e-9}] [expr {$low > 0 && $high > 0}]
} -result {0 1 1 1}

# Exit status, and whether the first line of the message names the fault
proc fails_with {result pattern} {
    lassign $result status output
    list $status [string match $pattern [lindex [split $output \n] 0]]
}

# Failures of the run log
test "a missing run log fails" {fails_with [post tt no_log $bias_ranges] "bias_range: cannot read the run log */no_log/run.log"} -result {1 1}
test "a log with no itrim8_ua line fails" {fails_with [post tt no_line $bias_ranges] "bias_range: * has no line 'itrim8_ua = number'"} -result {1 1}
test "a log with two different itrim8_ua values fails" {
    fails_with [post tt two_values $bias_ranges] "bias_range: * gives itrim8_ua twice with different values, 9.5 and 9.6"
} -result {1 1}
test "a garbled number fails with its line" {fails_with [post tt garbled $bias_ranges] "bias_range: * line 3 has no plain number for itrim8_ua: itrim8_ua = 9.5u"} -result {1 1}
test "a number followed by a unit fails" {fails_with [post tt unit $bias_ranges] "bias_range: * line 3 has no plain number *"} -result {1 1}
test "a current of the wrong sign fails" {fails_with [post tt negative $bias_ranges] "bias_range: * gives itrim8_ua = -9.5, which is not a positive current"} -result {1 1}
test "a failed measure fails" {fails_with [post tt failed $bias_ranges] "bias_range: * line 3 has no plain number for itrim8_ua: itrim8_ua = failed"} -result {1 1}

# Failures of the corner and the range file
test "a corner that the range file lacks fails" {fails_with [post ss_cold nominal $bias_ranges] "bias_range: * has no corner ss_cold (it has tt, ss, ss_low_rc)"} -result {1 1}
test "a corner without a range fails" {fails_with [post ss_low_rc nominal $bias_ranges] "bias_range: * gives corner ss_low_rc no range, *"} -result {1 1}
test "a missing range file fails" {fails_with [post tt nominal [file join $cases no_such_range.txt]] "bias_range: cannot read the range file *no_such_range.txt"} -result {1 1}
test "a range line cut short fails" {fails_with [post tt nominal [file join $cases bias_range_cut.txt]] "bias_range: * line 3 is not 'corner least greatest': ss 0.600"} -result {1 1}
test "a corner given twice in the range file fails" {fails_with [post tt nominal [file join $cases bias_range_corner_twice.txt]] "bias_range: * line 4 gives corner tt twice"} -result {1 1}
test "a range with its ends swapped fails" {fails_with [post tt nominal [file join $cases bias_range_reversed.txt]] "bias_range: * line 2 has no range of two positive numbers in order: tt 1.600 0.800"} -result {1 1}
test "a run without SIGNOFF_CORNER fails" {
    lassign [run env -u SIGNOFF_CORNER SIGNOFF_DIR=[file join $::scratch bias_range nominal] tclsh $bias_script -range $bias_ranges] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {bias_range: SIGNOFF_CORNER is not set}}
test "a run without SIGNOFF_DIR fails" {
    lassign [run env -u SIGNOFF_DIR SIGNOFF_CORNER=tt tclsh $bias_script -range $bias_ranges] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {bias_range: SIGNOFF_DIR is not set}}
