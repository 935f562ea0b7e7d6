# Operating-point guard of the loop bench, run in ngspice on chosen values

source [file join $::root pga netlist.tcl]

# Run the bench's guard lines on one set of values; whether a margin is given, and the printed error
proc guard_run {name sum_p sum_n out_cm diff bits} {
    set lines [list "* loop guard case $name" "V1 a 0 1" "R1 a 0 1k" ".control" "op" \
        "let kcode = 3" "let sum_p_mv = $sum_p" "let sum_n_mv = $sum_n" "let ocm_mv = $out_cm" \
        "let diff_out_v = $diff" "let bits = $bits" "let wanted = 7"]
    lappend lines {*}[pga::guard_lines] "echo \"pm_deg = 60\"" ".endc" ".end"
    lassign [run_ngspice guard/$name deck [join $lines \n]] status output
    if {![regexp -line {^output_cm_error_mv = (\S+)} $output -> printed]} {
        error "guard: no output_cm_error_mv in the run of $name: [string range $output end-300 end]"
    }
    set voided [regexp -line {^Error:} $output]
    puts "test: guard case $name prints output_cm_error_mv = $printed, [expr {$voided ? "no margin" : "margin given"}]"
    return [list [expr {!$voided}] $printed]
}

# Points inside the guard
test "a point inside every bound gives a margin" {guard_run inside 4.9 -4.9 49.9 0.19 7} -result {1 49.9}
test "an output common mode of exactly 50 mV either way gives a margin" {
    list [lindex [guard_run cm_high_edge 0 0 50 0 7] 0] [lindex [guard_run cm_low_edge 0 0 -50 0 7] 0]
} -result {1 1}

# Points just past a bound
test "an output common mode of 50.1 mV gives no margin" {guard_run cm_high 0 0 50.1 0 7} -result {0 50.1}
test "an output common mode of -50.1 mV gives no margin" {guard_run cm_low 0 0 -50.1 0 7} -result {0 -50.1}
test "a summing node 5.1 mV off gives no margin, on either side" {
    list [lindex [guard_run sum_p 5.1 0 0 0 7] 0] [lindex [guard_run sum_n 0 -5.1 0 0 7] 0]
} -result {0 0}
test "a differential output of 0.21 V either way gives no margin" {
    list [lindex [guard_run diff_high 0 0 0 0.21 7] 0] [lindex [guard_run diff_low 0 0 0 -0.21 7] 0]
} -result {0 0}
test "decoded bits other than the code's give no margin" {lindex [guard_run bits 0 0 0 0 3] 0} -result 0

# A railed loop: both outputs at a rail, summing nodes pulled away
test "a railed loop gives no margin" {lindex [guard_run railed 40 -40 -700 1.4 7] 0} -result 0

# A value that ngspice cannot read
test "a summing-node value that is not a number gives no margin" {lindex [guard_run garbled not_a_value 0 0 0 7] 0} -result 0
