# Operating-point guard of the loop bench, run in ngspice on chosen values

source [file join $::root pga netlist.tcl]

# Run the bench's guard lines on one set of values; whether a margin is given, and the printed error
proc guard_run {name sum_p sum_n out_cm diff bits {trim 8}} {
    set lines [list "* loop guard case $name" "V1 a 0 1" "R1 a 0 1k" ".control" "op" \
        "let kcode = 3" "let sum_p_mv = $sum_p" "let sum_n_mv = $sum_n" "let ocm_mv = $out_cm" \
        "let diff_out_v = $diff" "let bits = $bits" "let wanted = 7" "let trim = $trim" "let trim_set = 8"]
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
test "a trim one below or one above the word's gives no margin" {
    list [lindex [guard_run trim_low 0 0 0 0 7 7] 0] [lindex [guard_run trim_high 0 0 0 0 7 9] 0]
} -result {0 0}

# A railed loop: both outputs at a rail, summing nodes pulled away
test "a railed loop gives no margin" {lindex [guard_run railed 40 -40 -700 1.4 7] 0} -result 0

# A value that ngspice cannot read
test "a summing-node value that is not a number gives no margin" {lindex [guard_run garbled not_a_value 0 0 0 7] 0} -result 0

# Trim that the loop bench applies: the word it names, and the bench's trim sources
test "the loop bench names the stand-in's word at PROFILE 0 and its trim 8" {pga::loop_trim} -result {profile 0 word 0x0045 trim 8}
test "the loop bench's trim sources carry trim 8, bit 3 alone high" {
    regexp -all -inline {Btr\d trim\d 0 V = v\(vdd\) \* [01]} [pga::loop_bench]
} -result {{Btr0 trim0 0 V = v(vdd) * 0} {Btr1 trim1 0 V = v(vdd) * 0} {Btr2 trim2 0 V = v(vdd) * 0} {Btr3 trim3 0 V = v(vdd) * 1}}
test "a stand-in without a word at PROFILE 0 fails" {
    set kept $pga::stub_words
    set pga::stub_words {1 0x0040}
    set code [catch {pga::loop_trim} message]
    set pga::stub_words $kept
    list $code $message
} -result {1 {loop: the ROM stand-in has no word at PROFILE 0}}
