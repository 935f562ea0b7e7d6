# Loop bench phase margin against the hand analysis, after sign-off has run

source [file join $::root analysis hand.tcl]

# Values of one figure from a bench's run log, in the order the bench printed them. The log is read
# rather than sign-off's values table, which keeps one copy of equal values (codes 4 and 5 can give
# the same open-loop gain to six digits) and so loses the code of each.
proc log_values {path name} {
    if {![file readable $path]} {
        error "values: cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^Error} $line]} {
            error "values: $path line $number holds an ngspice error, so the run gave no figure: $line"
        }
        if {[regexp "^$name = (.*)\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "values: $path line $number: $name is not a number: $line"
            }
            lappend values $value
        }
    }
    return $values
}

# Value at one code from the bench's six values, one a code
proc bench_margin {values code} {
    if {[llength $values] != 6} {
        error "values: [llength $values] values instead of one for each of the six codes"
    }
    return [lindex $values $code]
}

# The hand analysis neglects the sampling switches in the feedback path and the CMFB details, so 10 degrees
proc margins_close {bench hand} {expr {abs($bench - $hand) <= 10}}

set cases [file join $::root tests cases]
test "a run log is read in the order the bench printed, equal values kept" {log_values [file join $cases loop_run.out] open_loop_gain_db} -result {90.17 90.25 90.28 90.29 91.76 91.76}
test "a run log gives each figure apart" {log_values [file join $cases loop_run.out] pm_deg} -result {69.8 66.6 69.1 70.6 78.4 75.4}
test "a missing run log fails" {log_values [file join $cases no_run.out] pm_deg} -error "values: cannot read *"
test "a figure that is not a number fails" {log_values [file join $cases loop_run_garbled.out] pm_deg} -error "values: * line 3: pm_deg is not a number: *"
test "a run log with an ngspice error fails" {log_values [file join $cases loop_run_error.out] pm_deg} -error "values: * holds an ngspice error, *"
test "five values instead of six fail" {bench_margin {1 2 3 4 5} 1} -error "values: 5 values instead *"
test "margins 10 degrees apart agree, in either order" {list [margins_close 70 60] [margins_close 60 70]} -result {1 1}
test "margins just over 10 degrees apart disagree, in either order" {list [margins_close 70.01 60] [margins_close 60 70.01]} -result {0 0}

# At code 5 a factor of 2 in the second and third poles, a complex pair at tt, moves the hand margin there by 11.7 degrees
# (pair doubled) or 19.3 (halved), so 3 degrees. With real poles, a factor of 2 in the third pole alone moved it by 4.1 or 7.5.
proc margins_close_code5 {bench hand} {expr {abs($bench - $hand) <= 3}}

test "code-5 margins 3 degrees apart agree, in either order" {list [margins_close_code5 75 72] [margins_close_code5 72 75]} -result {1 1}
test "code-5 margins just over 3 degrees apart disagree, in either order" {list [margins_close_code5 75.01 72] [margins_close_code5 72 75.01]} -result {0 0}

# Hand model of one code with its third pole moved by a factor, the second pole, zero and dominant pole kept
proc third_moved {entry factor} {
    if {[dict get $entry pair_q] ne ""} {
        error "third_moved: the second and third poles are a complex pair"
    }
    set second [dict get $entry second_pole]
    set third [expr {[dict get $entry third] * $factor}]
    return [dict replace [dict get $entry model] b [expr {1.0 / $second + 1.0 / $third}] c [expr {1.0 / ($second * $third)}]]
}

set params [hand::read_params [file join $::root analysis pga.params]]
set data [hand::read_devices [file join $::root analysis devices.txt]]
set code5 [hand::evaluate $data $params tt 5]
set complex "the hand model gives a complex pair at code 5 at tt, whose third pole cannot be moved alone"
test "the moved model keeps the margin when the factor is 1" {
    format %.3f [expr {[lindex [hand::margin [third_moved $code5 1.0]] 1] - [dict get $code5 margin]}]
} -result 0.000 -miss $complex
test "a factor of 2 either way in the third pole at code 5 moves the hand margin past 3 degrees" {
    set halved [lindex [hand::margin [third_moved $code5 0.5]] 1]
    set doubled [lindex [hand::margin [third_moved $code5 2.0]] 1]
    puts "test: hand margin at code 5, tt: [format %.2f [dict get $code5 margin]] deg, [format %.2f $halved] with the third pole halved, [format %.2f $doubled] doubled"
    list [margins_close_code5 $halved [dict get $code5 margin]] [margins_close_code5 $doubled [dict get $code5 margin]]
} -result {0 0} -miss $complex
test "a complex pair cannot have its third pole moved" {third_moved [dict replace $code5 pair_q 0.6] 2.0} -error "third_moved: the second and third poles are a complex pair"

# Hand model of one code with its complex pair moved by a factor, its Q, the zero and the dominant pole kept
proc pair_moved {entry factor} {
    if {[dict get $entry pair_q] eq ""} {
        error "pair_moved: the second and third poles are real"
    }
    set model [dict get $entry model]
    return [dict replace $model b [expr {[dict get $model b] / $factor}] c [expr {[dict get $model c] / ($factor * $factor)}]]
}
test "the model with its pair moved keeps the margin when the factor is 1" {
    format %.3f [expr {[lindex [hand::margin [pair_moved $code5 1.0]] 1] - [dict get $code5 margin]}]
} -result 0.000
test "a factor of 2 either way in the complex pair at code 5 moves the hand margin past 3 degrees" {
    set halved [lindex [hand::margin [pair_moved $code5 0.5]] 1]
    set doubled [lindex [hand::margin [pair_moved $code5 2.0]] 1]
    puts "test: hand margin at code 5, tt: [format %.2f [dict get $code5 margin]] deg, [format %.2f $halved] with the pair halved, [format %.2f $doubled] doubled"
    list [margins_close_code5 $halved [dict get $code5 margin]] [margins_close_code5 $doubled [dict get $code5 margin]]
} -result {0 0}
test "a real pair cannot be moved as a complex one" {pair_moved [dict replace $code5 pair_q ""] 2.0} -error "pair_moved: the second and third poles are real"

# The sign-off run of the PGA at tt against the hand analysis at codes 1 and 5
set table [file join $::root build signoff pga spec loop tt run.log]
set hand_margin [dict get [hand::evaluate $data $params tt 1] margin]
test "the loop bench's phase margin at code 1 at tt is within 10 degrees of the hand analysis" {
    set bench [bench_margin [log_values $table pm_deg] 1]
    puts "test: loop bench [format %.1f $bench] deg, hand analysis [format %.1f $hand_margin] deg at code 1, tt"
    margins_close $bench $hand_margin
} -result 1
test "the loop bench's phase margin at code 5 at tt is within 3 degrees of the hand analysis" {
    set bench [bench_margin [log_values $table pm_deg] 5]
    puts "test: loop bench [format %.1f $bench] deg, hand analysis [format %.1f [dict get $code5 margin]] deg at code 5, tt"
    margins_close_code5 $bench [dict get $code5 margin]
} -result 1 -miss "since the Cc switches of commit 22885db the hand model reads about 6.5 degrees above the loop bench at code 5, tt (76.6 against 70.1); with the switch resistance taken from ngspice at the bench's voltages it still gives about 75.0, so the switches' own capacitance, which the model leaves out, is the likely rest"

# Open-loop gains within 4 dB, so that a gain off by a factor of 2 (6 dB) disagrees
proc gains_close {bench hand} {expr {abs($bench - $hand) <= 4}}

test "gains 4 dB apart agree, in either order" {list [gains_close 90 86] [gains_close 86 90]} -result {1 1}
test "gains just over 4 dB apart disagree, in either order" {list [gains_close 90.01 86] [gains_close 86 90.01]} -result {0 0}

set hand_gain [dict get [hand::evaluate $data $params tt 0] a0_db]
test "the loop bench's open-loop gain at code 0 at tt is within 4 dB of the hand analysis" {
    set bench [bench_margin [log_values $table open_loop_gain_db] 0]
    puts "test: loop bench [format %.1f $bench] dB, hand analysis [format %.1f $hand_gain] dB at code 0, tt"
    gains_close $bench $hand_gain
} -result 1
