# Output common-mode spread study

source [file join $::root analysis cm_spread.tcl]

set cases [file join $::root tests cases cm_spread]

# Read one run's printed figures
test "a run's figures are read by code" {spread::read_run [file join $cases good]} -result {0 {2.5 -1.0} 5 {-6.0 0.5}}
test "a garbled figure fails" {spread::read_run [file join $cases garbled]} -error "cm_spread: unreadable line *"
test "a run without one code fails" {spread::read_run [file join $cases missing_code]} -error "cm_spread: no operating point for code 5 *"
test "a run whose ngspice failed fails" {spread::read_run [file join $cases failed]} -error "cm_spread: ngspice ended with status 1 *"
test "a run folder without a status fails" {spread::read_run [file join $cases none]} -error "cm_spread: cannot read *"

# Summary: mean, sigma, worst magnitude and count outside 5 mV
test "the worst magnitude is found in either order" {
    list [lindex [spread::summary {1.0 -7.0 3.0}] 2] [lindex [spread::summary {3.0 -7.0 1.0}] 2] [lindex [spread::summary {-7.0 3.0 1.0}] 2]
} -result {7.0 7.0 7.0}
test "a value of 5 mV is outside the guard, as in the loop bench, and 4.99 mV is not" {
    list [lindex [spread::summary {4.99 -4.99 0.0}] 3] [lindex [spread::summary {5.0 -5.0 0.0}] 3]
} -result {0 2}
test "the sigma of two values matches a hand calculation" {format %.4f [lindex [spread::summary {1.0 3.0}] 1]} -result 1.4142
test "one value is too few" {spread::summary {1.0}} -error "cm_spread: too few values (1)"

# Mismatch left out of the chosen instances alone
set cells [spread::slurp [file join $cases cells.spice]]
test "only the chosen instances of the chosen cell lose their mismatch" {
    regexp -all -line {mult=1e8$} [spread::quiet $cells {pga_bias {XNR2}}]
} -result 1
test "a pattern names every instance of a cell" {
    regexp -all -line {mult=1e8$} [spread::quiet $cells {pga_bias {X*}}]
} -result 2
