#!/usr/bin/env tclsh
# PGA hand analysis

source [file join [file dirname [info script]] devices.tcl]

namespace eval hand {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable codes {0 1 2 3 4 5}

    # Keys of the parameter file and the kind of value each takes
    variable keys [dict create \
        unit_cap number sampling_units integer summing_wiring_cap number \
        cc_unit number cc_groups list \
        load_cap number output_wiring_cap number output_node_cap number first_node_cap number \
        input_type type second_type type units integer unit_tail_current number \
        input_w number input_l number tail_w number tail_l number \
        input_cascode_w number input_cascode_l number load_cascode_w number load_cascode_l number \
        load_w number load_l number \
        second_current number second_low_factor number second_w number second_l number \
        second_load_w number second_load_l number \
        switch_first_p_w number switch_output_n_w number switch_output_p_w number switch_l number \
        bias_current number \
        output_step number first_swing number output_swing number output_common_mode number \
        settle_tolerance number noise_low_hz number noise_high_hz number]

    # Budgets that the proposed sizing must meet
    variable budget [dict create \
        phase_margin_deg 60 linear_settle_ns 30 slew_ns 8 settle_ns 40 \
        crossover_mhz 40 crossover_tt_mhz 50 pole_ratio 2 open_loop_db 76 \
        noise_mvrms 3 supply_ma 1 second_gm_id 10 headroom_v 0.1]

    # Limits of the specification itself
    variable specification [dict create \
        phase_margin_deg 55 settle_ns 40 noise_mvrms 4 supply_ma 1.5 gain_error_db 0.2 open_loop_db 76]

    # Checks of the bias current range: label, key, scale, min or max, limit and codes of each
    variable limit_sets [dict create \
        budget [dict create headroom_v [dict get $budget headroom_v] checks [list \
            [list "phase margin" margin 1 min [dict get $budget phase_margin_deg] $codes] \
            [list "linear settling" linear_time 1e9 max [dict get $budget linear_settle_ns] $codes] \
            [list "slewing" slew_time 1e9 max [dict get $budget slew_ns] $codes] \
            [list "crossover" beta_omega1 [expr {1e-6 / (2 * acos(-1))}] min [dict get $budget crossover_mhz] $codes] \
            [list "pole ratio" pole_ratio 1 min [dict get $budget pole_ratio] $codes] \
            [list "open-loop gain" a0_db 1 min [dict get $budget open_loop_db] $codes] \
            [list "supply current" supply 1e3 max [dict get $budget supply_ma] 5]]] \
        specification [dict create headroom_v "" checks [list \
            [list "phase margin" margin 1 min [dict get $specification phase_margin_deg] $codes] \
            [list "slewing and settling" settle_time 1e9 max [dict get $specification settle_ns] $codes] \
            [list "gain error" gain_error_db 1 min [expr {-[dict get $specification gain_error_db]}] $codes] \
            [list "gain error" gain_error_db 1 max [dict get $specification gain_error_db] $codes] \
            [list "open-loop gain" a0_db 1 min [dict get $specification open_loop_db] $codes] \
            [list "output noise" total_noise 1e3 max [dict get $specification noise_mvrms] 5] \
            [list "supply current" supply 1e3 max [dict get $specification supply_ma] 5]]]]
}

# Read the parameter file into a dictionary, failing on any key that is missing, unknown, repeated or malformed
proc hand::read_params {path} {
    variable keys
    if {![file readable $path]} {
        error "params: cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string match "#*" $text]} continue
        if {![string is list $text] || [llength $text] != 2} {
            error "params: $path line $number is not a name and one value: $text"
        }
        lassign $text key value
        if {![dict exists $keys $key]} {
            error "params: $path line $number has an unknown name '$key'"
        }
        if {[dict exists $params $key]} {
            error "params: $path line $number gives '$key' twice"
        }
        switch [dict get $keys $key] {
            number {
                if {![string is double -strict $value] || $value <= 0} {
                    error "params: $path line $number: '$key' must be a positive number, not '$value'"
                }
            }
            integer {
                if {![string is integer -strict $value] || $value <= 0} {
                    error "params: $path line $number: '$key' must be a positive integer, not '$value'"
                }
            }
            list {
                if {![llength $value] || [llength [lmap item $value {expr {[string is integer -strict $item] && $item > 0 ? {} : $item}}]] != [llength $value]} {
                    error "params: $path line $number: '$key' must be a list of positive integers, not '$value'"
                }
            }
            type {
                if {$value ni {nmos pmos}} {
                    error "params: $path line $number: '$key' must be nmos or pmos, not '$value'"
                }
            }
        }
        dict set params $key $value
    }
    set missing [lmap key [dict keys $keys] {expr {[dict exists $params $key] ? [continue] : $key}}]
    if {[llength $missing]} {
        error "params: $path lacks [join $missing {, }]"
    }
    if {[dict get $params sampling_units] != 32 || [dict get $params units] != 6} {
        error "params: $path: the schedule needs 32 sampling units and 6 first-stage units"
    }
    if {[dict get $params second_low_factor] >= 1} {
        error "params: $path: second_low_factor must be below 1"
    }
    return $params
}

# Gain-code schedule of the PGA, derived from a constant beta*omega1 under a linear gm1 schedule
proc hand::schedule {params} {
    set units [dict get $params units]
    set sampling [dict get $params sampling_units]
    set schedule [dict create]
    foreach code {0 1 2 3 4 5} {
        set feedback [expr {$sampling >> $code}]
        set on [expr {$code + 1}]

        # Hold gm1 * beta / Cc at its code-5 value: Cc/Cc0 = (on/units) * (beta/beta5), in thirds
        set numerator [expr {3 * $on * $feedback}]
        set denominator [expr {$units * ($sampling >> 5)}]
        if {$numerator % $denominator} {
            error "schedule: code $code needs a Cc of $numerator/$denominator thirds of Cc0, not a whole number of units"
        }
        dict set schedule $code [dict create feedback $feedback on $on cc_thirds [expr {$numerator / $denominator}] \
            second [expr {$code < 4 ? "low" : "full"}]]
    }

    # Check that the Cc groups switch in as a thermometer onto exactly these sizes
    set sums {}
    set total 0
    foreach size [dict get $params cc_groups] {
        incr total $size
        lappend sums $total
    }
    set needed [lsort -integer -unique [lmap code {0 1 2 3 4 5} {dict get $schedule $code cc_thirds}]]
    if {$sums ne $needed} {
        error "schedule: Cc groups [dict get $params cc_groups] give the sizes $sums, the schedule needs $needed"
    }
    return $schedule
}

# Cc of a code as a fraction of Cc0, written as the paper writes it
proc hand::thirds {count} {
    if {$count == 3} {
        return 1
    }
    return "$count/3"
}

# Factor by which gm2 falls when the second-stage current is scaled at fixed W (square law)
proc hand::gm2_factor {params} {
    return [expr {sqrt([dict get $params second_low_factor])}]
}

# Pick the least or greatest of {value label} pairs, with its label
proc hand::worst {pairs mode} {
    if {![llength $pairs]} {
        error "worst: no values to pick from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        lassign $pair value
        if {![string is double -strict $value]} {
            error "worst: '$value' is not a number"
        }
        if {($mode eq "min" && $value < [lindex $best 0]) || ($mode eq "max" && $value > [lindex $best 0])} {
            set best $pair
        }
    }
    if {![string is double -strict [lindex $best 0]]} {
        error "worst: '[lindex $best 0]' is not a number"
    }
    return $best
}

# Device data

# Index the records of analysis/devices.txt by kind, read through the device data's own reader
proc hand::read_devices {path} {
    set data [dict create corner {} point {} body {} mismatch {} flicker {} mim {}]
    set points [dict create]
    foreach line [devices::read $path] {
        set record [lassign $line kind]
        switch $kind {
            corner {dict set data corner [dict get $record name] $record}
            point {
                dict lappend points [list [dict get $record device] [dict get $record l] [dict get $record corner] [dict get $record vds]] $record
            }
            default {dict lappend data $kind $record}
        }
    }
    dict set data point $points
    if {![dict exists $data corner tt] || ![dict size $points]} {
        error "devices: $path holds no tt corner or no sweep point"
    }
    return $data
}

# Name of the kit device of a role's type
proc hand::device_of {type} {
    return [dict get {nmos nfet pmos pfet} $type]
}

# Interpolate the sweep of one device, L, corner and Vds at a given value of one key
proc hand::interpolate {data device l corner vds key value} {
    set found {}
    dict for {group points} [dict get $data point] {
        lassign $group d gl gc gv
        if {$d eq $device && abs($gl - $l) < 1e-6 && $gc eq $corner && abs($gv - $vds) < 1e-6} {
            set found $points
            break
        }
    }
    if {![llength $found]} {
        error "devices: no sweep of $device at L $l, corner $corner, Vds $vds"
    }
    set keyed [lmap point $found {list [dict get $point $key] $point}]
    set sorted [lmap pair [lsort -real -index 0 $keyed] {lindex $pair 1}]
    set logarithmic [expr {$key eq "id_um"}]
    for {set index 0} {$index < [llength $sorted] - 1} {incr index} {
        set low [lindex $sorted $index]
        set high [lindex $sorted [expr {$index + 1}]]
        set x0 [dict get $low $key]
        set x1 [dict get $high $key]
        if {$value == $x0} {
            return [dict filter $low script {name y} {string is double -strict $y}]
        }
        if {$value >= $x0 && $value <= $x1 && $x1 > $x0} {
            if {$logarithmic} {
                set fraction [expr {log($value / $x0) / log($x1 / $x0)}]
            } else {
                set fraction [expr {($value - $x0) / ($x1 - $x0)}]
            }
            set result [dict create]
            dict for {name y0} $low {
                if {[string is double -strict $y0]} {
                    set y1 [dict get $high $name]
                    dict set result $name [expr {$y0 + $fraction * ($y1 - $y0)}]
                }
            }
            return $result
        }
    }
    error "devices: $key = $value lies outside the sweep of $device at L $l, corner $corner"
}

# Operating point of a role's device at a current, with its absolute gm, gds and capacitance
proc hand::role {data params corner role current {type ""} {vds 0.3}} {
    set own [hand::role_type $params $role]
    if {$type eq ""} {
        set type $own
    }
    set w [dict get $params ${role}_w]
    set l [dict get $params ${role}_l]

    # Give a device of the other type the width at which it has the same gm/Id at tt
    if {$type ne $own} {
        set tt [hand::interpolate $data [hand::device_of $own] $l tt $vds id_um [expr {$current / $w}]]
        set twin [hand::interpolate $data [hand::device_of $type] $l tt $vds gm_id [dict get $tt gm_id]]
        set w [expr {$current / [dict get $twin id_um]}]
    }
    set point [hand::interpolate $data [hand::device_of $type] $l $corner $vds id_um [expr {$current / $w}]]
    dict set point w $w
    set gm [expr {[dict get $point gm_id] * $current}]
    dict set point gm $gm
    dict set point gds [expr {$gm / [dict get $point gm_gds]}]
    dict set point cgg [expr {[dict get $point cgg_um] * $w}]
    dict set point current $current
    return $point
}

# Device type of each role for the chosen input type
proc hand::role_type {params role} {
    set input [dict get $params input_type]
    set second [dict get $params second_type]
    set flip {nmos pmos pmos nmos}
    return [dict get [dict create input $input tail $input input_cascode $input \
        load [dict get $flip $input] load_cascode [dict get $flip $input] \
        second $second second_load [dict get $flip $second]] $role]
}

# Threshold at a source-body voltage, interpolated
proc hand::threshold {data device l corner vsb} {
    set known [list [list 0.0 [dict get [hand::interpolate $data $device $l $corner 0.3 vov 0.0] vth]]]
    foreach record [dict get $data body] {
        if {[dict get $record device] eq $device && abs([dict get $record l] - $l) < 1e-6 && [dict get $record corner] eq $corner} {
            lappend known [list [dict get $record vsb] [dict get $record vth]]
        }
    }
    set known [lsort -real -index 0 $known]
    foreach low [lrange $known 0 end-1] high [lrange $known 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$vsb >= $x0 && $vsb <= $x1 && $x1 > $x0} {
            return [expr {$y0 + ($vsb - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    error "devices: Vsb = $vsb lies outside the body records of $device at L $l, corner $corner"
}

# On-resistance of one Cc0/3 unit's switch pair
proc hand::switch_resistance {data params corner first_level} {
    set vdd [dict get $data corner $corner vdd]
    set l [dict get $params switch_l]
    set resistance 0
    foreach {level devices} [list $first_level [list pfet [dict get $params switch_first_p_w]] \
                                  [dict get $params output_common_mode] [list nfet [dict get $params switch_output_n_w] \
                                                                              pfet [dict get $params switch_output_p_w]]] {
        set conductance 0
        foreach {device width} $devices {
            set drive [expr {$device eq "nfet" ? $vdd - $level : $level}]
            set vsb [expr {$device eq "nfet" ? $level : $vdd - $level}]
            set overdrive [expr {$drive - [hand::threshold $data $device $l $corner $vsb]}]

            # Take the triode conductance at zero Vds as the saturation gm at the same overdrive (square law); below the sweep it is off
            if {$overdrive > 0.4} {set overdrive 0.4}
            if {$overdrive >= -0.1} {
                set point [hand::interpolate $data $device $l $corner 0.3 vov $overdrive]
                set conductance [expr {$conductance + [dict get $point gm_id] * [dict get $point id_um] * $width}]
            }
        }
        if {$conductance <= 0} {
            error "switch: the Cc switch at [format %.3f $level] V does not conduct at corner $corner"
        }
        set resistance [expr {$resistance + 1.0 / $conductance}]
    }
    return $resistance
}

# Loop and step response

# Loop gain at s = jw, magnitude and phase in degrees
proc hand::loop_at {model omega} {
    dict with model {
        set real [expr {1 - $c * $omega * $omega}]
        set imaginary [expr {$b * $omega}]
        set magnitude [expr {$beta * $a0 * hypot(1, $omega * $tz) / (hypot(1, $omega * $t1) * hypot($real, $imaginary))}]

        # The pair's phase runs from 0 to 180 degrees, so atan2 needs no unwrapping
        set phase [expr {-(atan($omega * $t1) + atan2($imaginary, $real) + atan($omega * $tz)) * 180 / acos(-1)}]
    }
    return [list $magnitude $phase]
}

# Open loop with Cc through a series resistance, solved at both stage nodes and split into (1 + s t1)(1 + b s + c s^2);
# the second and third poles (rad/s) are the roots of the pair, with its Q when they are complex
proc hand::three_node {gm1 gm2 g1 g2 c1 c2 cc resistance} {
    foreach value [list $gm1 $gm2 $g1 $g2 $c1 $c2 $cc $resistance] {
        if {![string is double -strict $value] || $value <= 0} {
            error "three_node: every element must be a positive number, not $value"
        }
    }
    set product [expr {$g1 * $g2}]
    set d1 [expr {($g1 * $c2 + $g2 * $c1 + $resistance * $cc * $product + $cc * ($g1 + $g2 + $gm2)) / $product}]
    set d2 [expr {($c1 * $c2 + $resistance * $cc * ($g1 * $c2 + $g2 * $c1) + $cc * ($c1 + $c2)) / $product}]
    set d3 [expr {$c1 * $c2 * $resistance * $cc / $product}]

    # Find the dominant real root by Newton's method from -1/d1
    set root [expr {-1.0 / $d1}]
    for {set step 0} {$step < 100} {incr step} {
        set value [expr {1 + $root * ($d1 + $root * ($d2 + $root * $d3))}]
        set slope [expr {$d1 + $root * (2 * $d2 + 3 * $root * $d3)}]
        set next [expr {$root - $value / $slope}]
        if {abs($next - $root) <= 1e-15 * abs($root)} break
        set root $next
    }
    set t1 [expr {-1.0 / $next}]
    set c [expr {$d3 / $t1}]
    set b [expr {($d2 - $c) / $t1}]
    if {$b <= 0 || $c <= 0 || abs($t1 + $b - $d1) > 1e-6 * $d1} {
        error "three_node: no dominant pole splits off the open loop (t1 $t1, b $b, c $c)"
    }

    # Roots of 1 + b s + c s^2
    set q ""
    if {$b * $b >= 4 * $c} {
        set spread [expr {sqrt($b * $b - 4 * $c)}]
        set second [expr {($b - $spread) / (2 * $c)}]
        set third [expr {($b + $spread) / (2 * $c)}]
    } else {
        set second [expr {1.0 / sqrt($c)}]
        set third $second
        set q [expr {sqrt($c) / $b}]
    }
    return [dict create t1 $t1 b $b c $c tz [expr {$cc * (1.0 / $gm2 - $resistance)}] second $second third $third q $q]
}

# Unity-gain crossover (rad/s) and phase margin (degrees) by direct evaluation of the loop gain
proc hand::margin {model} {
    set low 1.0
    set high 1e13
    if {[lindex [hand::loop_at $model $low] 0] < 1} {
        error "margin: loop gain is below one at 1 rad/s"
    }
    if {[lindex [hand::loop_at $model $high] 0] > 1} {
        error "margin: loop gain does not cross one below 1e13 rad/s"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [hand::loop_at $model $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossover [expr {sqrt($low * $high)}]
    return [list $crossover [expr {180 + [lindex [hand::loop_at $model $crossover] 1]}]]
}

# Crossover and phase margin from equations (6) and (7) of the Okura paper
proc hand::equation_margin {beta omega1 omega2} {
    set ratio [expr {$beta * $omega1 / $omega2}]
    set root [expr {sqrt(0.25 + $ratio * $ratio) - 0.5}]
    return [list [expr {$omega2 * sqrt($root)}] [expr {atan(1.0 / sqrt($root)) * 180 / acos(-1)}]]
}

# Multiply two square matrices held as lists of rows
proc hand::matmul {a b} {
    set n [llength $a]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $n} {incr k} {
                set sum [expr {$sum + [lindex $a $i $k] * [lindex $b $k $j]}]
            }
            lappend row $sum
        }
        lappend result $row
    }
    return $result
}

# Matrix exponential by scaling, a Taylor series and squaring
proc hand::expm {a} {
    set n [llength $a]
    set norm 0.0
    foreach row $a {
        set sum 0.0
        foreach value $row {set sum [expr {$sum + abs($value)}]}
        if {$sum > $norm} {set norm $sum}
    }
    set squarings [expr {$norm > 0.5 ? int(ceil(log($norm / 0.5) / log(2))) : 0}]
    set scale [expr {pow(2, -$squarings)}]
    set scaled [lmap row $a {lmap value $row {expr {$value * $scale}}}]
    set identity {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {lappend row [expr {$i == $j ? 1.0 : 0.0}]}
        lappend identity $row
    }
    set result $identity
    set term $identity
    for {set order 1} {$order <= 16} {incr order} {
        set term [lmap row [hand::matmul $term $scaled] {lmap value $row {expr {$value / $order}}}]
        set result [lmap r $result t $term {lmap x $r y $t {expr {$x + $y}}}]
    }
    for {set i 0} {$i < $squarings} {incr i} {
        set result [hand::matmul $result $result]
    }
    return $result
}

# Time (s) for the closed-loop step response to stay within a relative band of its final value
proc hand::settle_time {model band {stop 100e-9} {dt 20e-12}} {
    dict with model {}

    # Work in nanoseconds, which keeps the companion matrix well scaled
    foreach name {t1 b tz stop dt} {
        set $name [expr {[set $name] * 1e9}]
    }
    set c [expr {$c * 1e18}]

    # Closed loop A/(1 + beta A) as numerator and denominator in powers of s, lowest first
    set denominator [list [expr {1 + $beta * $a0}] \
        [expr {$t1 + $b - $beta * $a0 * $tz}] \
        [expr {$t1 * $b + $c}] \
        [expr {$t1 * $c}]]
    set numerator [list $a0 [expr {-$a0 * $tz}]]
    while {[lindex $denominator end] == 0} {
        set denominator [lrange $denominator 0 end-1]
    }
    set order [expr {[llength $denominator] - 1}]
    set lead [lindex $denominator end]
    set coefficients [lmap value $denominator {expr {$value / $lead}}]
    set numerator [lmap value $numerator {expr {$value / $lead}}]
    while {[llength $numerator] < $order} {lappend numerator 0.0}

    # Controllable canonical form, stepped exactly with the matrix exponential
    set a {}
    for {set i 0} {$i < $order - 1} {incr i} {
        set row [lrepeat $order 0.0]
        lset row [expr {$i + 1}] 1.0
        lappend a $row
    }
    lappend a [lmap value [lrange $coefficients 0 end-1] {expr {-$value}}]
    set drive [concat [lrepeat [expr {$order - 1}] 0.0] 1.0]
    set reading [lrange $numerator 0 [expr {$order - 1}]]

    # Augment with the input so that one exponential gives both the state and the input response
    set augmented {}
    foreach row $a value $drive {lappend augmented [concat [lmap x $row {expr {$x * $dt}}] [expr {$value * $dt}]]}
    lappend augmented [lrepeat [expr {$order + 1}] 0.0]
    set step [hand::expm $augmented]
    set final [expr {[lindex $reading 0] / [lindex $coefficients 0]}]

    set state [concat [lrepeat $order 0.0] 1.0]
    set last 0.0
    set count [expr {int(round($stop / $dt))}]
    for {set n 1} {$n <= $count} {incr n} {
        set state [lmap row $step {
            set sum 0.0
            foreach x $row y $state {set sum [expr {$sum + $x * $y}]}
            set sum
        }]
        set output 0.0
        foreach x $reading y [lrange $state 0 end-1] {set output [expr {$output + $x * $y}]}
        if {abs($output - $final) > $band * abs($final)} {
            set last [expr {$n * $dt}]
        }
    }
    if {$last >= $stop - $dt} {
        error "settle: the step response has not settled within [format %g $stop] ns"
    }
    return [expr {$last * 1e-9}]
}

# Mean-square output noise of an input-referred density S(f) = white + corner/f through A/(1 + beta A)
proc hand::noise_power {model white flicker low high} {
    dict with model {}
    set points 2000
    set total 0.0
    set ratio [expr {pow($high / $low, 1.0 / $points)}]
    set previous_f $low
    set previous_y [hand::noise_density $model $white $flicker $low]
    for {set n 1} {$n <= $points} {incr n} {
        set f [expr {$low * pow($ratio, $n)}]
        set y [hand::noise_density $model $white $flicker $f]
        set total [expr {$total + 0.5 * ($y + $previous_y) * ($f - $previous_f)}]
        set previous_f $f
        set previous_y $y
    }
    return $total
}

# Output noise density at one frequency
proc hand::noise_density {model white flicker f} {
    set omega [expr {2 * acos(-1) * $f}]
    lassign [hand::loop_at $model $omega] loop phase
    dict with model {}
    set radians [expr {$phase * acos(-1) / 180}]
    set gain [expr {$loop / $beta}]
    set real [expr {1 + $loop * cos($radians)}]
    set imaginary [expr {$loop * sin($radians)}]
    set closed [expr {$gain * $gain / ($real * $real + $imaginary * $imaginary)}]
    return [expr {$closed * ($white + $flicker / $f)}]
}

# Analysis of one code at one corner

proc hand::evaluate {data params corner code {fault ""} {quick 0}} {
    variable boltzmann
    set schedule [hand::schedule $params]
    set entry [dict get $schedule $code]
    set vdd [dict get $data corner $corner vdd]
    set kelvin [expr {[dict get $data corner $corner temp] + 273.15}]

    # Capacitors scaled by the MIM corner
    set scale [hand::mim_scale $data $corner]
    set unit [expr {[dict get $params unit_cap] * $scale}]
    set cc_unit [expr {[dict get $params cc_unit] * $scale}]

    # Bias of each role
    set tail [dict get $params unit_tail_current]
    set input [hand::role $data $params $corner input [expr {$tail / 2}]]
    set input_cascode [hand::role $data $params $corner input_cascode [expr {$tail / 2}]]
    set load [hand::role $data $params $corner load [expr {$tail / 2}]]
    set load_cascode [hand::role $data $params $corner load_cascode [expr {$tail / 2}]]
    set second_current [dict get $params second_current]
    if {[dict get $entry second] eq "low"} {
        set second_current [expr {$second_current * [dict get $params second_low_factor]}]
    }
    if {$fault eq "gm2_mirror_half"} {
        set second_current [expr {$second_current / 2}]
    }
    set second [hand::role $data $params $corner second $second_current "" 0.75]
    set second_load [hand::role $data $params $corner second_load $second_current "" 0.75]

    # Units on, and the Cc units in place
    set on [dict get $entry on]
    set cc_count [dict get $entry cc_thirds]
    switch $fault {
        unit6_stuck_off {if {$on == 6} {incr on -1}}
        unit2_stuck_off {if {$on >= 2} {incr on -1}}
        cc_unit_dropped {if {$code == 0} {incr cc_count -1}}
    }

    # Feedback factor with the summing-node parasitic of every unit's input gate
    set feedback [expr {[dict get $entry feedback] * $unit}]
    set sampled [expr {([dict get $params sampling_units] - [dict get $entry feedback]) * $unit}]
    set parasitic [expr {[dict get $params units] * [dict get $input cgg] + [dict get $params summing_wiring_cap]}]
    set beta [expr {$feedback / ($feedback + $sampled + $parasitic)}]

    # Transconductances, Cc and node capacitances
    set gm1 [expr {$on * [dict get $input gm]}]
    set gm2 [dict get $second gm]
    set cc [expr {$cc_count * $cc_unit}]
    set first_cap [expr {[dict get $second cgg] + [dict get $params first_node_cap]}]
    set feedback_series [expr {$feedback * ($sampled + $parasitic) / ($feedback + $sampled + $parasitic)}]
    set load_cap [expr {[dict get $params load_cap] + [dict get $params output_wiring_cap] + [dict get $params output_node_cap] + $feedback_series}]

    # Open-loop DC gain of the telescopic first stage and the common-source second stage
    set input_side [expr {[dict get $input_cascode gm_gds] * [dict get $input gm_gds] / [dict get $input gm]}]
    set load_side [expr {[dict get $load_cascode gm_gds] * [dict get $load gm_gds] / [dict get $load gm]}]
    set gain1 [expr {[dict get $input gm] * $input_side * $load_side / ($input_side + $load_side)}]
    set gain2 [expr {$gm2 / ([dict get $second gds] + [dict get $second_load gds])}]
    set a0 [expr {$gain1 * $gain2}]

    # Poles from equations (3) and (4) for the budgets and equation (7)
    set omega1 [expr {$gm1 / $cc}]
    set omega2 [expr {$gm2 / ($load_cap + $first_cap + $load_cap * $first_cap / $cc)}]
    set two_pole [dict create beta $beta a0 $a0 t1 [expr {$a0 / $omega1}] b [expr {1.0 / $omega2}] c 0.0 tz 0.0]

    # Full model: both stage nodes and the Cc branch with its series switches as nulling resistance
    set nulling [expr {[hand::switch_resistance $data $params $corner [dict get $second vgs]] / $cc_count}]
    set nodes [hand::three_node $gm1 $gm2 [expr {$gm1 / $gain1}] [expr {$gm2 / $gain2}] $first_cap $load_cap $cc $nulling]
    set model [dict merge [dict create beta $beta a0 $a0] [dict filter $nodes key t1 b c tz]]
    set tz [dict get $nodes tz]
    lassign [hand::equation_margin $beta $omega1 $omega2] crossover_equation margin_equation
    lassign [hand::margin $two_pole] crossover_two_pole margin_two_pole
    lassign [hand::margin $model] crossover margin

    # Slewing, then linear settling from the end of slewing
    set step [dict get $params output_step]
    set slew1 [expr {$on * $tail / $cc}]
    set slew2 [expr {2 * $second_current / ($load_cap + $cc)}]
    set slew [expr {min($slew1, $slew2)}]
    set linear_range [expr {$slew / ($beta * $omega1)}]
    set slew_time [expr {$linear_range < $step ? ($step - $linear_range) / $slew : 0.0}]
    set linear_step [expr {min($step, $linear_range)}]
    set band [expr {[dict get $params settle_tolerance] * $step / $linear_step}]
    set linear_time [hand::settle_time $model $band]

    # Output noise: op-amp thermal and flicker through the closed loop, and sampled kT/C
    set kt [expr {$boltzmann * $kelvin}]
    set excess [expr {1 + [dict get $load gm] / [dict get $input gm]}]
    set white [expr {2 * 8.0 / 3 * $kt * $excess / $gm1}]
    set input_area [expr {[dict get $params input_w] * [dict get $params input_l] * $on}]
    set load_area [expr {[dict get $params load_w] * [dict get $params load_l] * $on}]
    set load_ratio [expr {[dict get $load gm] / [dict get $input gm]}]
    set flicker [expr {2 * ([hand::flicker_kv $data [hand::device_of [hand::role_type $params input]] $corner] / $input_area \
        + $load_ratio * $load_ratio * [hand::flicker_kv $data [hand::device_of [hand::role_type $params load]] $corner] / $load_area)}]
    set low [dict get $params noise_low_hz]
    set high [dict get $params noise_high_hz]
    if {$quick} {
        set thermal_noise 0.0
        set flicker_noise 0.0
    } else {
        set thermal_noise [expr {sqrt([hand::noise_power $model $white 0 $low $high])}]
        set flicker_noise [expr {sqrt([hand::noise_power $model 0 $flicker $low $high])}]
    }
    set simple_noise [expr {sqrt(4.0 / 3 * $excess * $kt / ($beta * $cc))}]
    set summing [expr {[dict get $params sampling_units] * $unit + $parasitic}]
    set ktc_noise [expr {sqrt(2 * $kt * $summing) / $feedback}]
    set total_noise [expr {sqrt($thermal_noise ** 2 + $flicker_noise ** 2 + $ktc_noise ** 2)}]

    # Output offset from the mismatch of the input pair and its loads
    set sigma_input [hand::pair_sigma $data [hand::device_of [hand::role_type $params input]] [dict get $params input_l] $input_area]
    set sigma_load [hand::pair_sigma $data [hand::device_of [hand::role_type $params load]] [dict get $params load_l] $load_area]
    set sigma_in [expr {hypot($sigma_input, $load_ratio * $sigma_load)}]

    # Supply current of both schedules
    set full [dict get $params second_current]
    set supply [expr {$on * $tail + 2 * $second_current + [dict get $params bias_current]}]

    return [dict create corner $corner code $code beta $beta parasitic $parasitic \
        gm1 $gm1 gm2 $gm2 cc $cc cc_thirds $cc_count units_on $on second_current $second_current \
        second_gm_id [dict get $second gm_id] \
        omega1 $omega1 beta_omega1 [expr {$beta * $omega1}] omega2 $omega2 pole_ratio [expr {$omega2 / ($beta * $omega1)}] \
        load_cap $load_cap first_cap $first_cap first_level [dict get $second vgs] nulling $nulling \
        zero [expr {$tz == 0 ? "inf" : 1.0 / $tz}] \
        second_pole [dict get $nodes second] third [dict get $nodes third] pair_q [dict get $nodes q] model $model \
        gain1 $gain1 gain2 $gain2 gain1_db [expr {20 * log10($gain1)}] gain2_db [expr {20 * log10($gain2)}] \
        a0 $a0 a0_db [expr {20 * log10($a0)}] \
        crossover_equation $crossover_equation margin_equation $margin_equation \
        crossover_two_pole $crossover_two_pole margin_two_pole $margin_two_pole \
        crossover $crossover margin $margin \
        slew_rate $slew slew_time $slew_time linear_time $linear_time settle_time [expr {$slew_time + $linear_time}] \
        gain_error_db [expr {-20 * log10(1 + 1.0 / ($beta * $a0))}] \
        offset_input $sigma_in offset_output [expr {$sigma_in / $beta}] \
        excess $excess thermal_noise $thermal_noise simple_noise $simple_noise flicker_noise $flicker_noise \
        ktc_noise $ktc_noise total_noise $total_noise supply $supply]
}

# Ratio of the MIM capacitance at a corner to that at tt
proc hand::mim_scale {data corner} {
    set values [dict create]
    foreach record [dict get $data mim] {
        dict set values [dict get $record corner] [dict get $record cap_area]
    }
    if {![dict exists $values $corner] || ![dict exists $values tt]} {
        error "devices: no MIM capacitance at corner $corner or tt"
    }
    return [expr {[dict get $values $corner] / [dict get $values tt]}]
}

# Flicker coefficient of a device (V^2 um^2), at the corner or else at tt
proc hand::flicker_kv {data device corner} {
    set found ""
    foreach record [dict get $data flicker] {
        if {[dict get $record device] ne $device} continue
        if {[dict get $record corner] eq $corner} {
            return [dict get $record kv]
        }
        if {[dict get $record corner] eq "tt"} {
            set found [dict get $record kv]
        }
    }
    if {$found eq ""} {
        error "devices: no flicker coefficient of $device"
    }
    return $found
}

# Sigma (V) of the Vgs difference of a pair of a given area per device, from the nearest L in the data
proc hand::pair_sigma {data device l area} {
    set best ""
    foreach record [dict get $data mismatch] {
        if {[dict get $record device] ne $device} continue
        set distance [expr {abs([dict get $record l] - $l)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set coefficient [expr {[dict get $record sigma_mv] * 1e-3 * sqrt([dict get $record w] * [dict get $record l])}]
            set best [list $distance $coefficient]
        }
    }
    if {$best eq ""} {
        error "devices: no mismatch data of $device"
    }
    return [expr {[lindex $best 1] / sqrt($area)}]
}

# Headroom of the telescopic first stage and the second stage for one input type
proc hand::headroom {data params corner type} {
    set vdd [dict get $data corner $corner vdd]
    set flip {nmos pmos pmos nmos}
    set other [dict get $flip $type]
    set second_type [dict get $params second_type]
    set tail [dict get $params unit_tail_current]
    set input [hand::role $data $params $corner input [expr {$tail / 2}] $type]
    set tail_point [hand::role $data $params $corner tail $tail $type]
    set input_cascode [hand::role $data $params $corner input_cascode [expr {$tail / 2}] $type]
    set load_cascode [hand::role $data $params $corner load_cascode [expr {$tail / 2}] $other]
    set load [hand::role $data $params $corner load [expr {$tail / 2}] $other]
    set second [hand::role $data $params $corner second [dict get $params second_current] $second_type 0.75]
    set second_load [hand::role $data $params $corner second_load [dict get $params second_current] [dict get $flip $second_type] 0.75]

    # The first-stage output rests at the second-stage gate, one Vgs from that stage's rail
    set gate [dict get $second vgs]
    set level [expr {$second_type eq "nmos" ? $gate : $vdd - $gate}]
    set swing [dict get $params first_swing]
    set input_stack [expr {[dict get $tail_point vdsat] + [dict get $input vdsat] + [dict get $input_cascode vdsat]}]
    set load_stack [expr {[dict get $load_cascode vdsat] + [dict get $load vdsat]}]
    if {$type eq "nmos"} {
        set near [expr {$level - $swing - $input_stack}]
        set far [expr {$vdd - $level - $swing - $load_stack}]
        set input_level [expr {[dict get $tail_point vdsat] + [dict get $input vgs]}]
    } else {
        set near [expr {$vdd - $level - $swing - $input_stack}]
        set far [expr {$level - $swing - $load_stack}]
        set input_level [expr {$vdd - [dict get $tail_point vdsat] - [dict get $input vgs]}]
    }

    # The output swings about its common mode
    set middle [dict get $params output_common_mode]
    set reach [dict get $params output_swing]
    lassign [expr {$second_type eq "nmos" ? {second second_load} : {second_load second}}] bottom_role top_role
    set output_low [expr {$middle - $reach - [dict get [set $bottom_role] vdsat]}]
    set output_high [expr {$vdd - $middle - $reach - [dict get [set $top_role] vdsat]}]
    return [dict create gate $level near $near far $far output_low $output_low output_high $output_high \
        margin [expr {min($near, $far, $output_low, $output_high)}] input_level $input_level]
}

# Comparison with Section 4 of the Okura paper

# Currents at 0 dB in units of the code-5 first-stage current, for a second-to-first stage current ratio
proc hand::paper_compare {ratio low_factor} {
    set proposed [expr {1.0 / 6 + $ratio * $low_factor}]
    set transconductance [expr {1.0 / 32 + $ratio}]
    set compensation [expr {1.0 + $ratio}]
    set cc_proposed [expr {16.0 / 3}]
    return [dict create \
        saving_gm [expr {1 - $proposed / $transconductance}] \
        saving_cc [expr {1 - $proposed / $compensation}] \
        power_cc [expr {$compensation / $proposed}] \
        power_gm [expr {$transconductance / $proposed}] \
        area_cc [expr {32 / $cc_proposed}] \
        area_gm [expr {1 / $cc_proposed}] \
        noise_cc [expr {sqrt($cc_proposed / 32)}] \
        noise_gm [expr {sqrt($cc_proposed / 1)}]]
}

# Whether a recomputed figure rounds to the paper's claim at the claim's printed step
proc hand::agrees {value claim step} {
    expr {abs($value - $claim) <= $step / 2.0 + 1e-12}
}

# Whole analysis

# Evaluate every code at every corner, and the planted faults
proc hand::analyse {data params} {
    set corners [dict keys [dict get $data corner]]
    set results [dict create]
    foreach corner $corners {
        foreach code {0 1 2 3 4 5} {
            puts "hand: code $code at $corner"
            dict set results $corner $code [hand::evaluate $data $params $corner $code]
        }
    }
    set faults [dict create]
    foreach corner [lsearch -all -inline -regexp $corners {^(tt|ss|ff)$}] {
        foreach {fault codes} {cc_unit_dropped 0 gm2_mirror_half {0 1 2 3 4 5} unit6_stuck_off 5 unit2_stuck_off {1 2 3 4 5}} {
            foreach code $codes {
                puts "hand: fault $fault, code $code at $corner"
                dict set faults $fault $corner $code [hand::evaluate $data $params $corner $code $fault]
            }
        }
    }
    set headroom [dict create]
    set ranges [dict create]
    set specification_ranges [dict create]
    foreach corner $corners {
        foreach type {nmos pmos} {
            dict set headroom $corner $type [hand::headroom $data $params $corner $type]
        }
        puts "hand: bias current range at $corner"
        dict set ranges $corner [hand::current_range $data $params $corner]
        puts "hand: bias current range of the specification at $corner"
        dict set specification_ranges $corner [hand::current_range $data $params $corner specification]
    }
    return [dict create results $results faults $faults headroom $headroom ranges $ranges specification_ranges $specification_ranges]
}

# First limit of a set that one corner misses at every code with every bias current scaled, or "" when all hold
proc hand::corner_miss {data params corner scale {set budget}} {
    variable limit_sets
    if {![dict exists $limit_sets $set]} {
        error "range: no limit set '$set'"
    }
    set limits [dict get $limit_sets $set]
    foreach key {unit_tail_current second_current bias_current} {
        dict set params $key [expr {[dict get $params $key] * $scale}]
    }

    # Find the codes whose noise a limit covers
    set noisy {}
    foreach check [dict get $limits checks] {
        lassign $check label key
        if {[string match *noise $key]} {
            lappend noisy {*}[lindex $check 5]
        }
    }
    if {[dict get $limits headroom_v] ne ""} {
        if {[catch {hand::headroom $data $params $corner [dict get $params input_type]} headroom]} {
            return "no analysis ($headroom)"
        }
        if {[dict get $headroom margin] < [dict get $limits headroom_v]} {
            return headroom
        }
    }

    # Stop at the first code that misses
    foreach code {0 1 2 3 4 5} {
        if {[catch {hand::evaluate $data $params $corner $code "" [expr {$code ni $noisy}]} entry]} {
            return "no analysis ($entry)"
        }
        set miss [hand::first_miss [list $entry] [dict get $limits checks]]
        if {$miss ne ""} {
            return $miss
        }
    }
    return ""
}

# First check that a list of evaluated codes misses, as "LABEL at code N", or ""
proc hand::first_miss {entries checks} {
    foreach entry $entries {
        set code [dict get $entry code]
        foreach check $checks {
            lassign $check label key scale mode limit codes
            if {$code ni $codes} continue
            set value [dict get $entry $key]
            if {![string is double -strict $value] || $value != $value} {
                return "$label at code $code (no number: $value)"
            }
            set value [expr {$value * $scale}]
            if {($mode eq "min" && $value < $limit) || ($mode eq "max" && $value > $limit)} {
                return "$label at code $code"
            }
        }
    }
    return ""
}

# Least and greatest common scale of the bias currents, from 0.4 to 2.5, at which a corner meets every limit of a set
proc hand::current_range {data params corner {set budget}} {
    set miss [hand::corner_miss $data $params $corner 1.0 $set]
    if {$miss ne ""} {
        return [list "" "" $miss $miss]
    }
    set bounds {}
    foreach far {0.4 2.5} {
        set inside 1.0
        set outside $far
        set reason [hand::corner_miss $data $params $corner $far $set]
        if {$reason eq ""} {
            lappend bounds [list $far "none [expr {$far < 1 ? "down" : "up"}] to $far"]
            continue
        }
        for {set step 0} {$step < 7} {incr step} {
            set middle [expr {sqrt($inside * $outside)}]
            set miss [hand::corner_miss $data $params $corner $middle $set]
            if {$miss eq ""} {
                set inside $middle
            } else {
                set outside $middle
                set reason $miss
            }
        }
        lappend bounds [list $inside $reason]
    }
    lassign $bounds low high
    return [list [lindex $low 0] [lindex $high 0] [lindex $low 1] [lindex $high 1]]
}

# Range ends rounded inward to 0.001, or "none"
proc hand::range_ends {range} {
    lassign $range low high
    if {$low eq ""} {
        return {none none}
    }
    return [list [format %.3f [expr {ceil($low * 1000) / 1000.0}]] [format %.3f [expr {floor($high * 1000) / 1000.0}]]]
}

# Pairs of {value "code N at CORNER"} for one quantity over chosen codes
proc hand::gather {results key {codes {0 1 2 3 4 5}}} {
    set pairs {}
    dict for {corner byCode} $results {
        foreach code $codes {
            lappend pairs [list [dict get $byCode $code $key] "code $code at $corner"]
        }
    }
    return $pairs
}

# Each budget with its worst value, where it occurs, and whether it is met
proc hand::budgets {analysis params} {
    variable budget
    set results [dict get $analysis results]
    set rows {}
    foreach {label key mode limit scale codes} [list \
        "Phase margin, with the zero and switch (deg)" margin min [dict get $budget phase_margin_deg] 1 {0 1 2 3 4 5} \
        "Linear settling to 0.1% (ns)" linear_time max [dict get $budget linear_settle_ns] 1e9 {0 1 2 3 4 5} \
        "Slewing (ns)" slew_time max [dict get $budget slew_ns] 1e9 {0 1 2 3 4 5} \
        "Slewing and settling (ns)" settle_time max [dict get $budget settle_ns] 1e9 {0 1 2 3 4 5} \
        "beta*omega1/(2 pi) (MHz)" beta_omega1 min [dict get $budget crossover_mhz] [expr {1e-6 / (2 * acos(-1))}] {0 1 2 3 4 5} \
        "omega2/(beta*omega1)" pole_ratio min [dict get $budget pole_ratio] 1 {0 1 2 3 4 5} \
        "Open-loop DC gain (dB)" a0_db min [dict get $budget open_loop_db] 1 {0 1 2 3 4 5} \
        "Output noise at code 5 (mVrms)" total_noise max [dict get $budget noise_mvrms] 1e3 5 \
        "Supply current at code 5 (mA)" supply max [dict get $budget supply_ma] 1e3 5 \
        "Second-stage gm/Id at full current, tt" second_gm_id max [dict get $budget second_gm_id] 1 {4 5}] {
        set chosen [expr {$key eq "second_gm_id" ? [dict filter $results key tt] : $results}]
        set pairs [lmap pair [hand::gather $chosen $key $codes] {list [expr {[lindex $pair 0] * $scale}] [lindex $pair 1]}]
        lassign [hand::worst $pairs $mode] value where
        set met [expr {$mode eq "min" ? $value >= $limit : $value <= $limit}]
        lappend rows [list $label [expr {$mode eq "min" ? "at least $limit" : "at most $limit"}] $value $where $met]
    }

    # Crossover at tt alone
    set pairs {}
    foreach code {0 1 2 3 4 5} {
        lappend pairs [list [expr {[dict get $results tt $code beta_omega1] / (2 * acos(-1)) * 1e-6}] "code $code at tt"]
    }
    lassign [hand::worst $pairs min] value where
    set limit [dict get $budget crossover_tt_mhz]
    lappend rows [list "beta*omega1/(2 pi) at tt (MHz)" "about $limit" $value $where [expr {$value >= 0.9 * $limit}]]

    # Headroom of the chosen input type
    set type [dict get $params input_type]
    set pairs {}
    dict for {corner types} [dict get $analysis headroom] {
        lappend pairs [list [dict get $types $type margin] "$corner"]
    }
    lassign [hand::worst $pairs min] value where
    lappend rows [list "Headroom of the $type-input stages (V)" "at least [dict get $budget headroom_v]" $value $where [expr {$value >= [dict get $budget headroom_v]}]]
    return $rows
}

# Markdown report

proc hand::number {value {digits 3}} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $magnitude)}]
    return [format "%.${decimals}f" $value]
}

proc hand::report {analysis params} {
    set results [dict get $analysis results]
    set corners [dict keys $results]
    set schedule [hand::schedule $params]
    set pi [expr {acos(-1)}]
    set lines {}

    lappend lines "# PGA hand analysis" ""
    lappend lines "Generated by analysis/hand.tcl from analysis/pga.params and analysis/devices.txt. Do not edit it. Change the parameters and run \`make doc/hand_analysis.md\`, which made the figures below from the device data of the run named in doc/devices.md." ""
    lappend lines "The analysis works the op-amp of the PGA through equations (3) to (7) of \"A Low Power Technique for Programmable Gain Amplifier with Controllable Input/Output Transconductance and Compensation Capacitor\" (Sections 2 and 3), with the sizing proposed in analysis/pga.params, at every gain code and at the seven corners of doc/devices.md. Every device figure is interpolated from the sweeps of doc/devices.md at the device's own current density, and the MIM capacitors follow the corner's capacitance." ""

    lappend lines "## Schedule" ""
    lappend lines "Cc is derived by holding gm1 * beta / Cc at its code-5 value while gm1 grows by one unit a code, so Cc/Cc0 = (units on / 6) * (beta / beta at code 5). The gm2 factor below 24 dB is sqrt([dict get $params second_low_factor]) = [format %.4f [hand::gm2_factor $params]], which the paper rounds to 0.7." ""
    lappend lines "| Code | Gain (dB) | Feedback units | beta (ideal) | Units on | Cc (of Cc0) | Second-stage current |" "|---|---|---|---|---|---|---|"
    dict for {code entry} $schedule {
        lappend lines "| $code | [expr {6 * $code}] | [dict get $entry feedback] | 1/[expr {32 / [dict get $entry feedback]}] | [dict get $entry on] | [hand::thirds [dict get $entry cc_thirds]] | [dict get $entry second] |"
    }
    lappend lines ""

    lappend lines "With W fixed, the device does not follow the square law exactly, so the gm2 ratio that the lowered current gives at each corner is:" ""
    lappend lines "| Corner | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"
    lappend lines "| gm2 at code 3 / gm2 at code 4 | [join [lmap corner $corners {format %.3f [expr {[dict get $results $corner 3 gm2] / [dict get $results $corner 4 gm2]}]}] { | }] |" ""

    lappend lines "## Budgets" ""
    lappend lines "Each row gives the worst value over every code and corner that it covers. Settling is split into slewing, at the lesser of the first-stage slew rate (units on times the tail current into Cc) and the second-stage slew rate (twice the second-stage current into the load and Cc), and linear settling of the closed-loop step response of the full model from the end of slewing." ""
    lappend lines "| Budget | Limit | Worst | Where | Met |" "|---|---|---|---|---|"
    foreach row [hand::budgets $analysis $params] {
        lassign $row label limit value where met
        lappend lines "| $label | $limit | [hand::number $value] | $where | [expr {$met ? "yes" : "no"}] |"
    }
    lappend lines ""

    lappend lines "## Second and third poles" ""
    set mhz [expr {1e-6 / (2 * $pi)}]
    lappend lines "Equation (4) splits the poles on the assumption that Cc is much larger than the first-stage node and that the poles lie far apart. The Cc series switches break both at code 5, where Cc is three units against a first-stage node of [hand::number [expr {[dict get $results tt 5 first_cap] * 1e15}]] fF at tt. The full model therefore solves both stage nodes with the Cc branch and its switch resistance R in place:" ""
    lappend lines "A(s) = a0 (1 - s tz) / (1 + d1 s + d2 s^2 + d3 s^3), with tz = Cc (1/gm2 - R)" ""
    lappend lines "d1 = (G1 C2 + G2 C1 + R Cc G1 G2 + Cc (G1 + G2 + gm2)) / (G1 G2)" ""
    lappend lines "d2 = (C1 C2 + R Cc (G1 C2 + G2 C1) + Cc (C1 + C2)) / (G1 G2)" ""
    lappend lines "d3 = C1 C2 R Cc / (G1 G2)" ""
    lappend lines "C1 and C2 are the first-stage node and the output load, and G1 and G2 the output conductances of the two stages. The dominant pole is split off, and the second and third poles are the roots of the remaining quadratic. Without G1 and G2 that quadratic is C1 C2 R Cc s^2 + (C1 C2 + Cc (C1 + C2)) s + Cc gm2, so R raises the second pole as well as adding the third. Where the two roots are complex, the tables give their magnitude and Q. The settling time and the integrated noise use the same model." ""
    # Compare with the first model where both corners were analysed
    set history "As first written, the analysis kept omega2 of equation (4) and put the third pole at 1/(R C1). At code 5 that gave a third pole of 173 MHz at tt and 124 MHz at ss_low_rc and phase margins of 59.6 and 53.8 degrees."
    if {[dict exists $results ss_low_rc]} {
        set history "As first written, the analysis kept omega2 of equation (4) and put the third pole at 1/(R C1). At code 5 that gave a third pole of 173 MHz at tt and 124 MHz at ss_low_rc, where the full model gives [hand::number [expr {[dict get $results tt 5 third] * $mhz}]] and [hand::number [expr {[dict get $results ss_low_rc 5 third] * $mhz}]] MHz, and phase margins of 59.6 and 53.8 degrees, against [hand::number [dict get $results tt 5 margin]] and [hand::number [dict get $results ss_low_rc 5 margin]] degrees now."
    }
    lappend lines "$history The loop bench measures 70.1 and 68.0 degrees at code 5 at tt and ss_low_rc on the schematic (\`signoff sim signoff/pga.toml loop --corner tt,ss,ff --schematic --samples 0\` and \`signoff sim signoff/crossings/pga.toml loop --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --schematic --samples 0\`, at commit 22885db). tests/loop_vs_hand.tcl holds the margin at code 5 at tt within 3 degrees of the loop bench, a band that a factor of 2 in the second and third poles would leave; that case is a listed miss, the model reading about 6.5 degrees high there." ""
    lappend lines "R is the on-resistance of one unit's two series switches divided by the units in place. At the first-stage plate a pfet alone sits at the second-stage gate voltage of the code, and at the output plate an nfet and a pfet in parallel sit at the output common mode. Each device's threshold is raised by the body effect of its source voltage (doc/devices.md, Body effect), and its conductance is the saturation gm of the sweeps at the same overdrive. tests/test_cc_switch.tcl holds R of one three-unit group within a factor of 1.5 of an ngspice run of the group's cells at the first-stage level of code 0, at tt and at ss_cold. Near the threshold, as at ss_cold, R reads lower than that run. The model leaves out the capacitance of the switches, the sampling switches in the feedback path, the series switches of the CMFB sense capacitors and the cascode nodes." ""

    lappend lines "## Figures by code" ""
    lappend lines "The phase margin is given three ways: from equation (7), by direct evaluation of the two-pole loop gain with the finite DC gain, and by direct evaluation of the full model above, with the Miller zero moved by the Cc switch resistance. The zero is written with its sign (negative in the left half-plane). Noise is differential at the output, integrated from [hand::number [dict get $params noise_low_hz]] Hz to [hand::number [dict get $params noise_high_hz]] Hz. The formula (4/3) nf kT/(beta Cc) is printed beside the integrated thermal noise as a second calculation." ""
    set rows [list \
        "beta" beta 1 4 \
        "Summing-node parasitic (fF)" parasitic 1e15 3 \
        "gm1 (mS)" gm1 1e3 3 \
        "gm2 (mS)" gm2 1e3 3 \
        "Second-stage gm/Id" second_gm_id 1 3 \
        "Cc (fF)" cc 1e15 3 \
        "Output load (pF)" load_cap 1e12 3 \
        "First-stage node (fF)" first_cap 1e15 3 \
        "beta*omega1/(2 pi) (MHz)" beta_omega1 [expr {1e-6 / (2 * $pi)}] 3 \
        "omega2/(2 pi) (MHz)" omega2 [expr {1e-6 / (2 * $pi)}] 3 \
        "omega2/(beta*omega1)" pole_ratio 1 3 \
        "Nulling resistance (ohm)" nulling 1 3 \
        "Zero/(2 pi) (MHz)" zero [expr {1e-6 / (2 * $pi)}] 3 \
        "Second pole, full model/(2 pi) (MHz)" second_pole [expr {1e-6 / (2 * $pi)}] 3 \
        "Third pole, full model/(2 pi) (MHz)" third [expr {1e-6 / (2 * $pi)}] 3 \
        "First-stage gain (dB)" gain1_db 1 3 \
        "Second-stage gain (dB)" gain2_db 1 3 \
        "Open-loop DC gain (dB)" a0_db 1 3 \
        "Crossover, equation (6) (MHz)" crossover_equation [expr {1e-6 / (2 * $pi)}] 3 \
        "Phase margin, equation (7) (deg)" margin_equation 1 3 \
        "Phase margin, two-pole loop (deg)" margin_two_pole 1 3 \
        "Phase margin, with zero and switch (deg)" margin 1 3 \
        "Slew rate, differential (V/us)" slew_rate 1e-6 3 \
        "Slewing (ns)" slew_time 1e9 3 \
        "Linear settling (ns)" linear_time 1e9 3 \
        "Slewing and settling (ns)" settle_time 1e9 3 \
        "Static gain error (dB)" gain_error_db 1 3 \
        "Output offset sigma (mV)" offset_output 1e3 3 \
        "Thermal noise (mVrms)" thermal_noise 1e3 3 \
        "(4/3) nf kT/(beta Cc) (mVrms)" simple_noise 1e3 3 \
        "Flicker noise (mVrms)" flicker_noise 1e3 3 \
        "Sampled kT/C (mVrms)" ktc_noise 1e3 3 \
        "Total noise (mVrms)" total_noise 1e3 3 \
        "Supply current (mA)" supply 1e3 3]
    foreach code {0 1 2 3 4 5} {
        lappend lines "### Code $code ([expr {6 * $code}] dB)" ""
        lappend lines "| Quantity | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"
        foreach {label key scale digits} $rows {
            set cells {}
            foreach corner $corners {
                set value [dict get $results $corner $code $key]
                set cell [expr {[string is double -strict $value] ? [hand::number [expr {$value * $scale}] $digits] : $value}]

                # Mark a complex pair with its Q
                if {$key eq "third" && [dict get $results $corner $code pair_q] ne ""} {
                    append cell " (pair, Q [format %.2f [dict get $results $corner $code pair_q]])"
                }
                lappend cells $cell
            }
            lappend lines "| $label | [join $cells { | }] |"
        }
        lappend lines ""
    }

    lappend lines "## Headroom" ""
    lappend lines "Each margin is the voltage left over once every device of the stack has its Vdsat. The first-stage output rests at the second-stage gate, one Vgs from its rail, and moves [dict get $params first_swing] V either way. The output swings [dict get $params output_swing] V either way about [dict get $params output_common_mode] V. The input level is the op-amp input common mode that puts the tail at its Vdsat." ""
    lappend lines "| Corner | Input | Tail side (V) | Load side (V) | Output low (V) | Output high (V) | Least (V) | Input level (V) |" "|---|---|---|---|---|---|---|---|"
    dict for {corner types} [dict get $analysis headroom] {
        foreach type {nmos pmos} {
            set entry [dict get $types $type]
            lappend lines "| $corner | $type | [format %.3f [dict get $entry near]] | [format %.3f [dict get $entry far]] | [format %.3f [dict get $entry output_low]] | [format %.3f [dict get $entry output_high]] | [format %.3f [dict get $entry margin]] | [format %.3f [dict get $entry input_level]] |"
        }
    }
    lappend lines ""

    lappend lines "## Bias current range" ""
    set budget_count [llength [lmap range [dict values [dict get $analysis ranges]] {expr {[lindex $range 0] eq "" ? [continue] : 1}}]]
    set specification_count [llength [lmap range [dict values [dict get $analysis specification_ranges]] {expr {[lindex $range 0] eq "" ? [continue] : 1}}]]
    set corner_count [dict size [dict get $analysis ranges]]
    lappend lines "Every bias current (the first-stage tails, the second stage and the bias branches) is scaled together, as a reference that leaves its nominal value would scale them. Each range is the least and greatest scale, searched from 0.4 to 2.5 and found to within 1%, at which the corner still meets a set of limits at every code. A corner that misses a limit at its nominal current has no range." ""
    lappend lines "The budget range (first table) holds the corner to every budget above except noise, which depends little on the current. [expr {$budget_count == 0 ? "The budget range does not exist at any corner, because every corner misses a budget at its nominal current." : "The budget range exists at $budget_count of $corner_count corners."}]" ""
    lappend lines "| Corner | Least scale | Missed below it | Greatest scale | Missed above it |" "|---|---|---|---|---|"
    dict for {corner range} [dict get $analysis ranges] {
        lassign $range low high below above
        lappend lines "| $corner | [expr {$low eq "" ? "none" : [format %.2f $low]}] | $below | [expr {$high eq "" ? "none" : [format %.2f $high]}] | $above |"
    }
    lappend lines ""
    variable specification
    set own $specification
    lappend lines "The specification range (second table) holds the corner only to the specification's own limits: a phase margin with the zero and switch of at least [dict get $own phase_margin_deg] degrees, slewing and settling within [dict get $own settle_ns] ns, a static gain error of at most [dict get $own gain_error_db] dB either way and an open-loop DC gain of at least [dict get $own open_loop_db] dB at every code, and at code 5 an output noise of at most [dict get $own noise_mvrms] mVrms and a supply current of at most [dict get $own supply_ma] mA. [expr {$specification_count == $corner_count ? "It exists at every corner." : "It exists at $specification_count of $corner_count corners. At a corner marked none the model already misses a limit at the nominal current, so the sign-off bench fails there whatever the current."}] The ends are rounded inward to 0.001. You must hold the bias generator's trim-8 current inside this range at every corner. analysis/bias_range.txt holds the same ends for the sign-off bench (benches/bias_range.tcl)." ""
    lappend lines "| Corner | Least scale | Missed below it | Greatest scale | Missed above it |" "|---|---|---|---|---|"
    dict for {corner range} [dict get $analysis specification_ranges] {
        lassign $range low high below above
        lassign [hand::range_ends $range] least greatest
        lappend lines "| $corner | $least | $below | $greatest | $above |"
    }
    lappend lines ""

    lappend lines "## Comparison with the paper" ""
    lappend lines "Section 4.1 of the paper takes the first-stage current proportional to gm1 and the second-stage current to gm2 squared, with a 1:2 ratio of the two at 30 dB. The figures below recompute its savings at 0 dB and its Table 2 with that ratio and with PIPLA's own ratio ([format %.3f [expr {2 * [dict get $params second_current] / ([dict get $params units] * [dict get $params unit_tail_current])}]]). They are a comparison only and gate nothing." ""
    set paper [hand::paper_compare 2.0 0.5]
    set own [hand::paper_compare [expr {2 * [dict get $params second_current] / ([dict get $params units] * [dict get $params unit_tail_current])}] [dict get $params second_low_factor]]
    lappend lines "| Figure | Paper | Recomputed, ratio 1:2 | Rounds to the paper's figure | Recomputed, PIPLA's ratio |" "|---|---|---|---|---|"
    foreach {label key claim step percent} {
        "Current saving at 0 dB against the gm-PGA (Section 4.1)" saving_gm 0.40 0.10 1
        "Current saving at 0 dB against the Cc-PGA (Section 4.1)" saving_cc 0.60 0.10 1
        "Table 2, power of the Cc-PGA" power_cc 2.6 0.1 0
        "Table 2, power of the gm-PGA" power_gm 1.7 0.1 0
        "Table 2, Cc area of the Cc-PGA" area_cc 6.0 0.1 0
        "Table 2, Cc area of the gm-PGA" area_gm 0.2 0.1 0
        "Table 2, noise of the Cc-PGA" noise_cc 0.4 0.1 0
        "Table 2, noise of the gm-PGA" noise_gm 2.3 0.1 0} {
        set agrees [expr {[hand::agrees [dict get $paper $key] $claim $step] ? "yes" : "no"}]
        if {$percent} {
            lappend lines "| $label | [format %.0f%% [expr {100 * $claim}]] | [format %.1f%% [expr {100 * [dict get $paper $key]}]] | $agrees | [format %.1f%% [expr {100 * [dict get $own $key]}]] |"
        } else {
            lappend lines "| $label | $claim | [format %.3f [dict get $paper $key]] | $agrees | [format %.3f [dict get $own $key]] |"
        }
    }
    lappend lines ""
    lappend lines "Table 1(a) of the paper lowers gm2 at 24 dB too, while its text and PIPLA lower it only below 24 dB. The supply current of both schedules at tt:" ""
    lappend lines "| Code | PIPLA (mA) | Table 1(a) (mA) |" "|---|---|---|"
    foreach code {0 1 2 3 4 5} {
        set own_current [dict get $results tt $code supply]
        set table_current $own_current
        if {$code == 4} {
            set table_current [expr {$own_current - 2 * [dict get $params second_current] * (1 - [dict get $params second_low_factor])}]
        }
        lappend lines "| $code | [format %.3f [expr {$own_current * 1e3}]] | [format %.3f [expr {$table_current * 1e3}]] |"
    }
    lappend lines ""

    lappend lines "## Planted faults" ""
    lappend lines "Each fault of the specification is worked through the same model at tt, ss and ff. The prediction compares the worst figure with the row's limit. The ROM via fault is not analog and is not predicted here." ""
    lappend lines "| Fault | Row | Limit | Without the fault | With the fault | Where | Predicted to fail |" "|---|---|---|---|---|---|---|"
    foreach {fault row key mode limit scale} {
        cc_unit_dropped phase_margin margin min 55 1
        gm2_mirror_half settling settle_time max 40 1e9
        gm2_mirror_half phase_margin margin min 55 1
        unit6_stuck_off output_noise total_noise max 4 1e3
        unit2_stuck_off settling settle_time max 40 1e9} {
        set pairs {}
        set normal {}
        dict for {corner byCode} [dict get $analysis faults $fault] {
            dict for {code entry} $byCode {
                lappend pairs [list [expr {[dict get $entry $key] * $scale}] "code $code at $corner"]
                lappend normal [list [expr {[dict get $results $corner $code $key] * $scale}] "code $code at $corner"]
            }
        }
        lassign [hand::worst $pairs $mode] value where
        lassign [hand::worst $normal $mode] before
        set fails [expr {$mode eq "min" ? $value < $limit : $value > $limit}]
        lappend lines "| $fault | $row | [expr {$mode eq "min" ? "at least" : "at most"}] $limit | [hand::number $before] | [hand::number $value] | $where | [expr {$fails ? "yes" : "no"}] |"
    }
    lappend lines ""
    return [join $lines \n]
}

# Specification range of every corner for the sign-off bench, one line a corner
proc hand::range_text {analysis} {
    set lines [list "# Generated by analysis/hand.tcl (make doc/hand_analysis.md): least and greatest bias-current scale of each corner, do not edit"]
    dict for {corner range} [dict get $analysis specification_ranges] {
        lappend lines "$corner [join [hand::range_ends $range]]"
    }
    return "[join $lines \n]\n"
}

# Read the inputs, analyse and write the report and the range
proc hand::main {arguments} {
    variable root
    set options [dict create -params [file join $root analysis pga.params] \
        -devices [file join $root analysis devices.txt] -out [file join $root doc hand_analysis.md] \
        -range [file join $root analysis bias_range.txt]]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "hand: unknown option $name"
        }
        dict set options $name $value
    }
    set params [hand::read_params [dict get $options -params]]
    set data [hand::read_devices [dict get $options -devices]]
    set analysis [hand::analyse $data $params]
    foreach {option text} [list -out [hand::report $analysis $params] -range [hand::range_text $analysis]] {
        set out [dict get $options $option]
        set handle [open $out.partial w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $out.partial $out
        puts "hand: wrote $out"
    }
    set unmet [lmap row [hand::budgets $analysis $params] {expr {[lindex $row 4] ? [continue] : [lindex $row 0]}}]
    foreach label $unmet {
        puts "hand: budget not met: $label"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
