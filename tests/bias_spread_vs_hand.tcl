# Bias bench spread against the hand spread, after sign-off has run

source [file join $::root analysis bias_spread.tcl]

# Trim-8 currents of the mismatch samples of one corner, one from each run log (the cases name theirs run.out, since git ignores logs)
proc sample_currents {folder corner count {log run.log}} {
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $folder ${corner}_sample_$sample $log]
        if {![file readable $path]} {
            error "spread: cannot read $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set found [regexp -all -inline -line {^itrim8_ua = (.*)$} $text]
        if {[llength $found] != 2} {
            error "spread: $path gives itrim8_ua [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {
            error "spread: $path gives itrim8_ua = $value, which is not a positive current"
        }
        lappend values $value
    }
    return $values
}

# Sample standard deviation over the mean
proc spread_of {values} {
    set count [llength $values]
    if {$count < 2} {
        error "spread: too few values ($count)"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1)) / $mean}]
}

set cases [file join $::root tests cases bias_spread]
test "the currents of every sample are read in order" {sample_currents $cases tt 3 run.out} -result {9.5 10.0 9.0}
test "a missing sample log fails" {sample_currents $cases tt 4 run.out} -error "spread: cannot read *"
test "a sample that prints the current twice fails" {sample_currents $cases twice 1 run.out} -error "spread: * 2 times, not once"
test "a garbled current fails" {sample_currents $cases garbled 1 run.out} -error "spread: * not a positive current"
test "the spread of 9, 9.5 and 10 is 5.26 percent" {format %.4f [spread_of {9.0 9.5 10.0}]} -result 0.0526
test "one value is too few" {spread_of {9.5}} -error "spread: too few values (1)"

# The sign-off run at tt against the hand terms of the built cell
set data [hand::read_devices [file join $::root analysis devices.txt]]
set groups [bias_spread::read_groups [file join $::root pga spice pga_bias.spice] [file join $::root prims spice mirror_p042x4r161248.spice]]
set hand_tt [bias_spread::combine [bias_spread::terms $data $groups 9.5e-6 tt]]
test "the bias bench's spread at tt is within a factor of 1.5 of the hand spread" {
    set bench [spread_of [sample_currents [file join $::root build signoff pga spec bias] tt 30]]
    puts "test: bias bench sigma/mean [format %.4f $bench], hand [format %.4f $hand_tt] at tt"
    bias_spread::agree $bench $hand_tt
} -result 1
