# Cc switch resistance of the hand analysis against ngspice

source [file join $::root analysis hand.tcl]
set cases [file join $::root tests cases]
set params [hand::read_params [file join $::root analysis pga.params]]
set data [hand::read_devices [file join $::root analysis devices.txt]]

# Deck of the three-unit group's switches at one corner: the first-stage plate's pfet at a level, a source in place of
# the charged Cc units, and the output plate's switch at the output common mode. The level steps 1 mV either way.
proc pair_deck {data params corner level} {
    set settings [dict get $data corner $corner]
    set middle [dict get $params output_common_mode]
    set cells [file join $::root prims spice]
    set lines [list "* Cc group switches at corner $corner" \
        [devices::section [dict get $settings process] [dict get $settings cap]] \
        ".include [file join $cells mos_p4x035f3.spice]" ".include [file join $cells switch_n07p56x3.spice]" \
        ".temp [dict get $settings temp]" "Vdd vdd 0 [dict get $settings vdd]" \
        "Vfirst first 0 dc $level" "Xfirst first 0 ca vdd mos_p4x035f3" \
        "Vcc ca cb dc [expr {$level - $middle}]" "Xoutput cb out vdd 0 vdd 0 switch_n07p56x3" "Vout out 0 dc $middle" \
        .control "dc vfirst [expr {$level - 1e-3}] [expr {$level + 1e-3}] 1e-3" \
        "let pair_ohm = 2e-3 / (i(vout)\[2\] - i(vout)\[0\])" "print pair_ohm" .endc .end]
    return [join $lines \n]\n
}

# Resistance that a run printed, which must be one positive number
proc pair_resistance {text} {
    set values [regexp -all -inline -line {^pair_ohm = (.*)$} $text]
    if {![llength $values]} {
        error "switch pair: the run printed no pair_ohm"
    }
    if {[llength $values] != 2} {
        error "switch pair: the run printed pair_ohm [expr {[llength $values] / 2}] times"
    }
    set value [string trim [lindex $values 1]]
    if {![string is double -strict $value]} {
        error "switch pair: pair_ohm '$value' is not a number"
    }
    if {$value <= 0} {
        error "switch pair: pair_ohm $value is not positive, so the current ran against the step"
    }
    return $value
}

# Run the deck and return the group's resistance
proc simulated_pair {data params corner level} {
    lassign [run_ngspice cc_switch pair_$corner [pair_deck $data $params $corner $level]] status output
    if {$status != 0} {
        error "switch pair: ngspice ended with status $status at $corner: $output"
    }
    devices::check_run pair_$corner.sp $output
    return [pair_resistance $output]
}

# Within a factor of 1.5 either way, so that a factor of 2 on either side disagrees
proc resistances_close {hand simulated} {
    set ratio [expr {double($hand) / $simulated}]
    expr {$ratio <= 1.5 && $ratio >= 1 / 1.5}
}

test "a run's resistance is read" {pair_resistance [read_text [file join $cases cc_switch_run.out]]} -result 5.250038e+03
test "a run that printed no resistance fails" {pair_resistance "No. of Data Rows : 3\n"} -error "switch pair: the run printed no pair_ohm"
test "a garbled resistance fails" {pair_resistance [read_text [file join $cases cc_switch_garbled.out]]} -error "switch pair: pair_ohm '5.25o038e+03' is not a number"
test "a resistance printed twice fails" {pair_resistance "pair_ohm = 1e3\npair_ohm = 1e3\n"} -error "switch pair: the run printed pair_ohm 2 times"
test "a negative resistance fails" {pair_resistance "pair_ohm = -5.25e+03\n"} -error "switch pair: pair_ohm -5.25e+03 is not positive, *"
test "resistances 1.5 times apart agree, in either order" {list [resistances_close 1500 1000] [resistances_close 1000 1500]} -result {1 1}
test "resistances just over 1.5 times apart disagree, in either order" {list [resistances_close 1501 1000] [resistances_close 1000 1501]} -result {0 0}

# Hand figure of the group at the first-stage level of code 0 against the run, at tt and at ss, 1.425 V and -40 C
foreach corner {tt ss_cold} {
    set level [dict get [hand::evaluate $data $params $corner 0 "" 1] first_level]
    set hand_group [expr {[hand::switch_resistance $data $params $corner $level] / 3}]
    set simulated [simulated_pair $data $params $corner $level]
    test "the hand resistance of the three-unit group at $corner is within a factor of 1.5 of ngspice" {
        puts "test: $corner, first-stage plate at [format %.3f $level] V: hand [format %.0f $hand_group] ohm, ngspice [format %.0f $simulated] ohm"
        resistances_close $hand_group $simulated
    } -result 1
    test "the hand resistance at $corner off by a factor of 2 either way disagrees" {
        list [resistances_close [expr {2 * $hand_group}] $simulated] [resistances_close [expr {$hand_group / 2}] $simulated]
    } -result {0 0}
}
