# Hand analysis of the PGA against hand calculations

source [file join $::root analysis hand.tcl]
set cases [file join $::root tests cases]
set good [hand::read_params [file join $cases hand_good.params]]

# Write a device table of constant gm/Id 10, gm/gds 50, 1 fF/um and Vdsat 0.1 V, which hand values can follow,
# with a threshold of 0.4 V that rises by a given amount per V of source-body voltage
proc flat_devices {{rise 0.0}} {
    set lines [list "# flat device table for the hand-analysis tests" \
        "corner name tt process tt vdd 1.5 temp 27 cap typ" \
        "mim corner tt cap_area 2e-15 cap_perim 1e-16"]
    foreach device {nfet pfet} {
        foreach l {0.35 0.5 1.0} {
            foreach vds {0.3 0.75} {
                foreach vov {-0.1 0.0 0.1 0.2 0.3 0.4} density {1e-8 1e-7 1e-6 1e-5 1e-4 1e-3} {
                    lappend lines "point device $device l $l corner tt vds $vds vov $vov vgs [expr {0.4 + $vov}] id_um $density gm_id 10 gm_gds 50 ft_ghz 10 cgg_um 1e-15 cgd_um 3e-16 vdsat 0.1 vth 0.4"
                }
            }
            foreach vsb {0.5 1.0} {
                lappend lines "body device $device l $l corner tt vsb $vsb vth [expr {0.4 + $rise * $vsb}]"
            }
        }
        lappend lines "mismatch device $device l 0.5 w 4 corner tt id 1e-6 sigma_mv 5 samples 30 seed_first 1"
        lappend lines "flicker device $device l 0.5 w 12 corner tt id 1e-5 kv 1e-10"
    }
    return [scratch_file hand/flat_devices_$rise.txt [join $lines \n]]
}
set flat [hand::read_devices [flat_devices]]

# Parameter file
test "the parameter file of the tests reads whole" {dict size $good} -result [dict size $hand::keys]
test "a missing parameter file fails" {hand::read_params [file join $cases no_such.params]} -error "params: cannot read *"
test "a missing key fails and is named" {hand::read_params [file join $cases hand_missing_key.params]} -error "params: * lacks load_w"
test "a value that is not a number fails with its line" {hand::read_params [file join $cases hand_garbled.params]} -error "params: * line 5: 'unit_cap' must be a positive number, not '100fF'"
test "an unknown key fails with its line" {hand::read_params [file join $cases hand_unknown_key.params]} -error "params: * line 51 has an unknown name 'bias_curent'"
test "a key given twice fails" {hand::read_params [file join $cases hand_twice.params]} -error "params: * gives 'units' twice"
test "an input type that is not nmos or pmos fails" {hand::read_params [file join $cases hand_bad_type.params]} -error "params: *'input_type' must be nmos or pmos, not 'nfet'"
test "a file cut short fails" {hand::read_params [file join $cases hand_cut.params]} -error "params: *"

# Schedule
test "the Cc steps are 16/3, 16/3, 12/3, 8/3, 5/3 and 1 of Cc0" {
    lmap code {0 1 2 3 4 5} {hand::thirds [dict get [hand::schedule $good] $code cc_thirds]}
} -result {16/3 16/3 12/3 8/3 5/3 1}
test "the units on grow by one a code" {lmap code {0 1 2 3 4 5} {dict get [hand::schedule $good] $code on}} -result {1 2 3 4 5 6}
test "the feedback groups halve a code" {lmap code {0 1 2 3 4 5} {dict get [hand::schedule $good] $code feedback}} -result {32 16 8 4 2 1}
test "gm2 is lowered below code 4 only" {lmap code {0 1 2 3 4 5} {dict get [hand::schedule $good] $code second}} -result {low low low low full full}
test "Cc groups that do not give the schedule's sizes fail" {
    hand::schedule [hand::read_params [file join $cases hand_bad_groups.params]]
} -error "schedule: Cc groups 3 2 3 4 5 give the sizes 3 5 8 12 17, the schedule needs 3 5 8 12 16"
test "the gm2 factor is sqrt(0.5) to four digits" {format %.4f [hand::gm2_factor $good]} -result 0.7071
test "a gm2 factor just past 0.7071 is told apart" {
    expr {[format %.4f [hand::gm2_factor [dict replace $good second_low_factor 0.50015]]] eq "0.7071"}
} -result 0

# Worst value, in both orders
test "the least of two values is found in either order" {
    list [hand::worst {{3 a} {1 b}} min] [hand::worst {{1 b} {3 a}} min]
} -result {{1 b} {1 b}}
test "the greatest of two values is found in either order" {
    list [hand::worst {{3 a} {1 b}} max] [hand::worst {{1 b} {3 a}} max]
} -result {{3 a} {3 a}}
test "a value that is not a number fails the pick" {hand::worst {{1 a} {nan? b}} min} -error "worst: 'nan?' is not a number"
test "an empty list fails the pick" {hand::worst {} min} -error "worst: no values to pick from"

# Device data
test "a missing device file fails" {hand::read_devices [file join $cases no_such_devices.txt]} -error "devices: cannot read *"
test "a device file with a sweep but no tt corner fails" {
    hand::read_devices [scratch_file hand/no_tt.txt "corner name ss process ss vdd 1.425 temp 85 cap high\n"]
} -error "devices: * holds no tt corner or no sweep point"
test "a device value that is not a number fails through the device reader" {
    hand::read_devices [scratch_file hand/garbled.txt "corner name tt process tt vdd 1.5 temp 27 cap typ\nmim corner tt cap_area 2fF cap_perim 1e-16\n"]
} -error "devices: * line 2 has '2fF' for cap_area, which is not a number"
test "a density outside the sweep fails" {hand::interpolate $flat nfet 0.5 tt 0.3 id_um 5e-3} -error "devices: id_um = 5e-3 lies outside *"
test "a density between two points is interpolated on a log scale" {
    format %.4f [dict get [hand::interpolate $flat nfet 0.5 tt 0.3 id_um [expr {sqrt(10) * 1e-6}]] vov]
} -result 0.1500

# Threshold with the source above the body, from a bent body table written in both orders: 0.4, 0.5 and 0.55 V at 0, 0.5 and 1 V
proc bent_devices {name order} {
    set lines [list "corner name tt process tt vdd 1.5 temp 27 cap typ"]
    foreach vov {-0.1 0.4} {
        lappend lines "point device pfet l 0.35 corner tt vds 0.3 vov $vov vgs [expr {0.4 + $vov}] id_um 1e-6 gm_id 10 gm_gds 50 ft_ghz 10 cgg_um 1e-15 cgd_um 3e-16 vdsat 0.1 vth 0.4"
    }
    foreach vsb $order {
        lappend lines "body device pfet l 0.35 corner tt vsb $vsb vth [dict get {0.5 0.5 1.0 0.55} $vsb]"
    }
    hand::read_devices [scratch_file hand/$name.txt [join $lines \n]]
}
test "the threshold is interpolated on the segment of its Vsb, in either order of the records" {
    lmap table [list [bent_devices bent {0.5 1.0}] [bent_devices bent_reversed {1.0 0.5}]] {
        lmap vsb {0.25 0.75} {format %.4f [hand::threshold $table pfet 0.35 tt $vsb]}
    }
} -result {{0.4500 0.5250} {0.4500 0.5250}}
test "a Vsb just past the last body record fails" {
    hand::threshold [bent_devices bent {0.5 1.0}] pfet 0.35 tt 1.01
} -error "devices: Vsb = 1.01 lies outside the body records of pfet at L 0.35, corner tt"
test "a garbled body record fails through the device reader" {
    hand::read_devices [scratch_file hand/garbled_body.txt "corner name tt process tt vdd 1.5 temp 27 cap typ\nbody device pfet l 0.35 corner tt vsb 0.5 vth 0.5V\n"]
} -error "devices: * line 2 has '0.5V' for vth, which is not a number"
test "a first-stage pfet 0.69 V under its threshold conducts nothing and fails" {
    hand::evaluate [hand::read_devices [flat_devices 1.0]] $good tt 5
} -error "switch: the Cc switch at 0.605 V does not conduct at corner tt"

# Feedback factor, gm1 and Cc at code 5: beta = 100 / (3200 + 6 x 12 fF + 30 fF)
set code5 [hand::evaluate $flat $good tt 5]
set code0 [hand::evaluate $flat $good tt 0]
test "beta at code 5 carries the summing-node parasitic" {format %.6f [dict get $code5 beta]} -result [format %.6f [expr {100.0 / 3302}]]
test "beta at code 0 carries the summing-node parasitic" {format %.6f [dict get $code0 beta]} -result [format %.6f [expr {3200.0 / 3302}]]
test "gm1 at code 5 is six units of 10 x 17.5 uA" {format %.4e [dict get $code5 gm1]} -result [format %.4e 1.05e-3]
test "beta*omega1 at code 0 and code 5 agree within 2%" {
    expr {abs([dict get $code0 beta_omega1] / [dict get $code5 beta_omega1] - 1) < 0.02}
} -result 1

# Equation (7) against the two-pole loop gain
proc margins_agree {a b} {expr {abs($a - $b) < 0.2}}
test "equation (7) agrees with the two-pole loop gain at code 1" {
    set code1 [hand::evaluate $flat $good tt 1]
    margins_agree [dict get $code1 margin_equation] [dict get $code1 margin_two_pole]
} -result 1
test "a factor of 2 in beta moves equation (7) past the tolerance" {
    set code1 [hand::evaluate $flat $good tt 1]
    lassign [hand::equation_margin [expr {2 * [dict get $code1 beta]}] [dict get $code1 omega1] [dict get $code1 omega2]] crossover margin
    margins_agree $margin [dict get $code1 margin_two_pole]
} -result 0
test "a right-half-plane zero lowers the margin by its phase at the crossover" {
    set model {beta 0.5 a0 1e4 t1 1e-5 b 1e-9 c 0.0 tz 2e-10}
    lassign [hand::margin $model] crossover margin
    set hand_margin [expr {180 - (atan($crossover * 1e-5) + atan($crossover * 1e-9) + atan($crossover * 2e-10)) * 180 / acos(-1)}]
    expr {abs($margin - $hand_margin) < 0.01 && $margin < [lindex [hand::margin [dict replace $model tz -2e-10]] 1] - 10}
} -result 1

# Second and third poles of the full model at code 5 on a flat table whose thresholds rise by 0.2 V per V of Vsb,
# with a pfet of 60 um at the first-stage plate and an nfet of 1 um and a pfet of 2 um at the output plate.
# The first-stage plate sits at the second-stage Vgs, 0.6 + 0.1 log10(180 / 16 / 10) = 0.6051 V, 0.8949 V below VDD,
# so the pfet has a Vth of 0.5790 V and 26.1 mV of overdrive: 1e-7 + 0.261 x 9e-7 A/um, or 3.35 uS/um at a gm/Id of 10.
# At the output plate (0.75 V) both devices have 0.75 V of drive against a Vth of 0.55 V, so 10 x 1e-5 A/um, 100 uS/um.
# One unit's pair is 1 / (60 x 3.35 uS) + 1 / (3 x 100 uS) = 4971 + 3333 ohm, so R = 8304 / 3 = 2768 ohm,
# C1 = 16 + 200 fF, C2 = 1000 + 150 + 60 + 100 x 3202 / 3302 fF, Cc = 150 fF and gm2 = 1.8 mS.
# Without the stage conductances the pair is C1 C2 R Cc s^2 + (C1 C2 + Cc (C1 + C2)) s + Cc gm2.
proc poles_agree {a b} {expr {abs($a / $b - 1) < 0.01}}
set raised [hand::read_devices [flat_devices 0.2]]
set switched [hand::evaluate $raised [dict replace $good switch_first_p_w 60 switch_output_n_w 1 switch_output_p_w 2 first_node_cap 200e-15] tt 5]
set worked [apply {{} {
    set c1 216e-15
    set c2 [expr {1.21e-12 + 100e-15 * 3202 / 3302}]
    set level [expr {0.6 + 0.1 * log10(180.0 / 16 / 10)}]
    set overdrive [expr {$level - (0.4 + 0.2 * (1.5 - $level))}]
    set first [expr {10 * (1e-7 + $overdrive / 0.1 * 9e-7) * 60}]
    set r [expr {(1 / $first + 1 / (10 * 1e-5 * 3)) / 3}]
    set cc 150e-15
    set a [expr {$c1 * $c2 * $r * $cc}]
    set b [expr {$c1 * $c2 + $cc * ($c1 + $c2)}]
    set c [expr {$cc * 1.8e-3}]
    return [list $r [expr {($b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}] $c1]
}}]
lassign $worked worked_resistance worked_third worked_c1
test "the nulling resistance at code 5 is one unit's pair of switches over three units" {poles_agree [dict get $switched nulling] $worked_resistance} -result 1
test "the third pole at code 5 is the larger root of the worked pair, 595 MHz" {
    list [poles_agree [dict get $switched third] $worked_third] [format %.0f [expr {$worked_third / (2 * acos(-1)) * 1e-6}]]
} -result {1 595}
test "a third pole off by a factor of 2 either way fails the 1% agreement" {
    list [poles_agree [expr {2 * [dict get $switched third]}] $worked_third] [poles_agree [expr {[dict get $switched third] / 2}] $worked_third]
} -result {0 0}
test "the separated-pole estimate 1/(R C1) lies more than a factor of 2 under it" {
    expr {$worked_third * $worked_resistance * $worked_c1 > 2}
} -result 1
test "the second pole falls to equation (4) when the switch resistance vanishes" {
    set nodes [hand::three_node 1e-3 1.8e-3 1e-9 1e-9 216e-15 1.3e-12 150e-15 1e-6]
    poles_agree [dict get $nodes second] [expr {1.8e-3 / (1.3e-12 + 216e-15 + 1.3e-12 * 216e-15 / 150e-15)}]
} -result 1
test "a switch resistance that makes the pair complex gives its magnitude and Q" {
    set nodes [hand::three_node 1e-3 1.8e-3 1e-9 1e-9 216e-15 1.3e-12 150e-15 20e3]
    set a [expr {216e-15 * 1.3e-12 * 20e3 * 150e-15}]
    set b [expr {216e-15 * 1.3e-12 + 150e-15 * (216e-15 + 1.3e-12)}]
    list [poles_agree [dict get $nodes third] [expr {sqrt(150e-15 * 1.8e-3 / $a)}]] [format %.3f [dict get $nodes q]] [format %.3f [expr {sqrt($a * 150e-15 * 1.8e-3) / $b}]]
} -result {1 0.938 0.938}
test "a pair of real poles has no Q" {dict get $switched pair_q} -result ""
test "a stage conductance of zero fails" {hand::three_node 1e-3 1.8e-3 0 1e-9 216e-15 1.3e-12 150e-15 2e3} -error "three_node: every element must be a positive number, not 0"
test "a garbled capacitance fails" {hand::three_node 1e-3 1.8e-3 1e-9 1e-9 216fF 1.3e-12 150e-15 2e3} -error "three_node: every element must be a positive number, not 216fF"

# Settling of a one-pole loop: tau = t1 / (1 + beta A0), 0.1% in tau ln(1000)
test "a one-pole loop settles to 0.1% in tau ln 1000" {
    set model {beta 0.5 a0 1e4 t1 1.0001e-5 b 0.0 c 0.0 tz 0.0}
    set tau [expr {1.0001e-5 / (1 + 0.5e4)}]
    set time [hand::settle_time $model 1e-3]
    expr {abs($time / ($tau * log(1000)) - 1) < 0.01}
} -result 1
test "a loop that has not settled in the window fails" {
    hand::settle_time {beta 0.5 a0 1e4 t1 1e-3 b 0.0 c 0.0 tz 0.0} 1e-3
} -error "settle: the step response has not settled *"

# Noise of a one-pole loop: S (1/beta^2) beta omega1 / 4
test "the integrated noise of a one-pole loop is S omega1 / (4 beta)" {
    set model {beta 0.25 a0 1e5 t1 1e-4 b 0.0 c 0.0 tz 0.0}
    set omega1 [expr {1e5 / 1e-4}]
    set power [hand::noise_power $model 1e-16 0 1.0 1e12]
    expr {abs($power / (1e-16 * $omega1 / (4 * 0.25)) - 1) < 0.01}
} -result 1
test "the thermal noise at code 5 agrees with (4/3) nf kT/(beta Cc) within 15%" {
    expr {abs([dict get $code5 thermal_noise] / [dict get $code5 simple_noise] - 1) < 0.15}
} -result 1
test "the sampled kT/C at code 5 is sqrt(2 kT (32 Cu + Cp)) / Cu" {
    format %.4e [dict get $code5 ktc_noise]
} -result [format %.4e [expr {sqrt(2 * 1.380649e-23 * 300.15 * 3302e-15) / 100e-15}]]

# Offset: 5 mV sigma for 2 um2 gives 7.07 mV um, over 6 units of 6 um2 and the loads at gm ratio 1
test "the output offset sigma at code 5 follows the pair and load areas" {
    set input [expr {5e-3 * sqrt(2) / sqrt(6 * 12 * 0.5)}]
    set load [expr {5e-3 * sqrt(2) / sqrt(6 * 3 * 1.0)}]
    format %.4e [dict get $code5 offset_output]
} -result [format %.4e [expr {hypot(5e-3 * sqrt(2) / sqrt(36.0), 5e-3 * sqrt(2) / sqrt(18.0)) * 3302 / 100.0}]]

# Supply current at code 5: six tails, two second stages and the bias
test "the supply current at code 5 adds every branch" {format %.4e [dict get $code5 supply]} -result [format %.4e [expr {6 * 35e-6 + 2 * 180e-6 + 120e-6}]]
test "the supply current at code 0 has one tail and the halved second stage" {format %.4e [dict get $code0 supply]} -result [format %.4e [expr {35e-6 + 180e-6 + 120e-6}]]

# Static gain error: -20 log10(1 + 1/(beta A0)), with A0 = (10 x 50 x 50 / 2) x (50 / 2) on the flat table
test "the open-loop gain follows the cascode and load resistances" {format %.1f [dict get $code5 a0]} -result [format %.1f [expr {50.0 * 50 / 2 * 50 / 2}]]
test "the static gain error at code 5 follows beta and A0" {
    format %.5f [dict get $code5 gain_error_db]
} -result [format %.5f [expr {-20 * log10(1 + 3302.0 / 100 / 31250)}]]

# Headroom of a pmos input at tt: the nfet second stage sits at Vgs 0.4 + 0.2051 V
test "the headroom of a pmos input leaves VDD less the gate, swing and three Vdsat on the tail side" {
    set entry [hand::headroom $flat $good tt pmos]
    set gate [expr {0.4 + 0.2 + 0.1 * log10(180.0 / 16 / 10)}]
    format %.4f [dict get $entry near]
} -result [format %.4f [expr {1.5 - (0.4 + 0.2 + 0.1 * log10(180.0 / 16 / 10)) - 0.02 - 0.3}]]

# Paper comparison at the printed precision
set paper [hand::paper_compare 2.0 0.5]
foreach {key claim step} {saving_gm 0.40 0.10 saving_cc 0.60 0.10 power_cc 2.6 0.1 power_gm 1.7 0.1 area_cc 6.0 0.1 area_gm 0.2 0.1 noise_cc 0.4 0.1 noise_gm 2.3 0.1} {
    test "the paper's $key of $claim is recomputed to its printed precision" {
        hand::agrees [dict get $paper $key] $claim $step
    } -result 1
}
test "a saving just past the printed precision of 40% is told apart" {hand::agrees 0.4501 0.40 0.10} -result 0
test "a power ratio just past the printed precision of 2.6 is told apart" {hand::agrees 2.6501 2.6 0.1} -result 0

# Planted faults as the model takes them
test "a dropped Cc unit leaves 15 of 16 units at code 0" {
    dict get [hand::evaluate $flat $good tt 0 cc_unit_dropped] cc_thirds
} -result 15
test "unit 2 stuck off leaves one unit at code 1, so beta*omega1 halves" {
    set faulty [hand::evaluate $flat $good tt 1 unit2_stuck_off]
    set normal [hand::evaluate $flat $good tt 1]
    list [dict get $faulty units_on] [format %.3f [expr {[dict get $faulty beta_omega1] / [dict get $normal beta_omega1]}]]
} -result {1 0.500}
test "unit 6 stuck off leaves five units at code 5" {dict get [hand::evaluate $flat $good tt 5 unit6_stuck_off] units_on} -result 5
test "the half-size gm2 mirror halves the second-stage current" {
    format %.4e [dict get [hand::evaluate $flat $good tt 5 gm2_mirror_half] second_current]
} -result [format %.4e 90e-6]

# Budget misses of one corner, just either side of the 40 MHz crossover (33.7 MHz at scale 1 on the flat table)
test "a corner just under 40 MHz of crossover misses it" {hand::corner_miss $flat $good tt 1.18} -result "crossover at code 0"
test "a corner just over 40 MHz of crossover no longer misses it" {
    string match "crossover*" [hand::corner_miss $flat $good tt 1.19]
} -result 0
test "a corner that misses a budget at its nominal current has no range" {lrange [hand::current_range $flat $good tt] 0 1} -result {{} {}}

# Limits of the specification on made-up figures, every code passing unless told otherwise
proc specification_entries {args} {
    set entries {}
    foreach code {0 1 2 3 4 5} {
        set entry [dict create code $code margin 60.0 settle_time 30e-9 gain_error_db -0.01 a0_db 80.0 total_noise 2e-3 supply 1e-3]
        foreach {at key value} $args {
            if {$at == $code} {dict set entry $key $value}
        }
        lappend entries $entry
    }
    return $entries
}
proc specification_miss {args} {hand::first_miss [specification_entries {*}$args] [dict get $hand::limit_sets specification checks]}
test "made-up figures inside every limit of the specification miss none" {specification_miss} -result ""
foreach {label key inside outside} {
    "phase margin" margin 55.01 54.99
    "slewing and settling" settle_time 39.99e-9 40.01e-9
    "gain error" gain_error_db -0.199 -0.201
    "gain error" gain_error_db 0.199 0.201
    "open-loop gain" a0_db 76.01 75.99} {
    test "$key of $inside at code 2 holds and $outside misses" {
        list [specification_miss 2 $key $inside] [specification_miss 2 $key $outside]
    } -result [list "" "$label at code 2"]
}
foreach {label key inside outside} {"output noise" total_noise 3.99e-3 4.01e-3 "supply current" supply 1.499e-3 1.501e-3} {
    test "$key of $outside misses at code 5 alone" {
        list [specification_miss 5 $key $inside] [specification_miss 5 $key $outside] [specification_miss 4 $key $outside]
    } -result [list "" "$label at code 5" ""]
}
test "of two misses the one at the lower code is named, whichever comes first in the checks" {
    list [specification_miss 1 supply 2e-3 1 margin 50.0 5 supply 2e-3] [specification_miss 1 settle_time 50e-9 3 margin 50.0]
} -result {{phase margin at code 1} {slewing and settling at code 1}}
test "an unknown limit set fails" {hand::corner_miss $flat $good tt 1.0 budgets} -error "range: no limit set 'budgets'"

# Noise of the specification range is integrated, 2.3 mVrms at code 5 on the flat table against 0.3 mVrms of kT/C alone
dict set hand::limit_sets noise_trial [dict create headroom_v "" checks {{"output noise" total_noise 1e3 max 2.0 5}}]
test "the range integrates the noise at code 5, so a 2 mVrms limit misses" {hand::corner_miss $flat $good tt 1.0 noise_trial} -result "output noise at code 5"
dict set hand::limit_sets noise_trial checks {{"output noise" total_noise 1e3 max 2.5 5}}
test "a 2.5 mVrms limit holds" {hand::corner_miss $flat $good tt 1.0 noise_trial} -result ""
dict unset hand::limit_sets noise_trial

# Specification range on the flat table with a 0.5 pF load: settling below, supply above at 1.5 mA / 690 uA = 2.174
set light [dict replace $good load_cap 0.5e-12]
test "the supply current of 1.497 mA at scale 2.17 holds and 1.504 mA at 2.18 misses" {
    list [hand::corner_miss $flat $light tt 2.17 specification] [hand::corner_miss $flat $light tt 2.18 specification]
} -result {{} {supply current at code 5}}
set light_range [hand::current_range $flat $light tt specification]
test "the specification range is limited below by settling and above by the supply current" {lrange $light_range 2 3} -result {{slewing and settling at code 1} {supply current at code 5}}
test "the greatest scale lies within 1% under 1.5 mA / 690 uA" {
    set greatest [lindex $light_range 1]
    expr {$greatest <= 1.5 / 0.69 && $greatest > 1.5 / 0.69 / 1.01}
} -result 1
test "the least scale holds and 1% below it settling misses" {
    set least [lindex $light_range 0]
    list [expr {$least > 0.4 && $least < 1.0}] [hand::corner_miss $flat $light tt $least specification] [hand::corner_miss $flat $light tt [expr {$least / 1.01}] specification]
} -result {1 {} {slewing and settling at code 1}}
test "the range ends are rounded inward to 0.001" {
    lassign $light_range least greatest
    lassign [hand::range_ends $light_range] low high
    list [expr {$low >= $least && $low - $least < 0.001}] [expr {$high <= $greatest && $greatest - $high < 0.001}] [regexp {^\d\.\d{3} \d\.\d{3}$} "$low $high"]
} -result {1 1 1}
test "ends of 0.8001 and 2.1669 round to 0.801 and 2.166" {hand::range_ends {0.8001 2.1669}} -result {0.801 2.166}
set heavy [dict replace $good load_cap 1.2e-12]
test "a corner that misses the 55 degree margin at its nominal current has no specification range" {
    list [format %.1f [dict get [hand::evaluate $flat $heavy tt 1] margin]] [hand::current_range $flat $heavy tt specification] [hand::range_ends [hand::current_range $flat $heavy tt specification]]
} -result {54.9 {{} {} {phase margin at code 1} {phase margin at code 1}} {none none}}
test "the budget range of the same light load has none, for its crossover" {lrange [hand::current_range $flat $light tt] 0 2} -result {{} {} {crossover at code 0}}

test "a left-half-plane zero on the second pole leaves a one-pole settling" {
    set model {beta 0.5 a0 1e4 t1 1.0001e-5 b 1e-9 c 0.0 tz -1e-9}
    set tau [expr {1.0001e-5 / (1 + 0.5e4)}]
    expr {abs([hand::settle_time $model 1e-3] / ($tau * log(1000)) - 1) < 0.01}
} -result 1
test "the same zero in the right half-plane settles otherwise" {
    set model {beta 0.5 a0 1e4 t1 1.0001e-5 b 1e-9 c 0.0 tz 1e-9}
    set tau [expr {1.0001e-5 / (1 + 0.5e4)}]
    expr {abs([hand::settle_time $model 1e-3] / ($tau * log(1000)) - 1) < 0.01}
} -result 0
foreach {key claim step} {saving_gm 0.40 0.10 saving_cc 0.60 0.10 power_cc 2.6 0.1 power_gm 1.7 0.1 area_cc 6.0 0.1 area_gm 0.2 0.1 noise_cc 0.4 0.1 noise_gm 2.3 0.1} {
    test "values just past the printed precision of $claim on either side are told apart" {
        list [hand::agrees [expr {$claim + $step / 2 + 0.001}] $claim $step] [hand::agrees [expr {$claim - $step / 2 - 0.001}] $claim $step]
    } -result {0 0}
}
test "margins 0.21 degrees apart are told apart" {margins_agree 60.0 60.21} -result 0

# Whole run from the command line
test "the script writes a report and a range file from the flat table" {
    set out [file join $::scratch hand report.md]
    set range [file join $::scratch hand bias_range.txt]
    lassign [run tclsh [file join $::root analysis hand.tcl] -params [file join $cases hand_good.params] -devices [flat_devices] -out $out -range $range] status output
    set handle [open $out]
    set text [read $handle]
    close $handle
    set handle [open $range]
    set ranges [split [string trim [read $handle]] \n]
    close $handle
    list $status [regexp -all {\n### Code [0-5] } $text] [string match "*## Headroom*## Bias current range*| Corner |*| Corner |*## Comparison with the paper*## Planted faults*" $text] \
        [string match "# Generated by analysis/hand.tcl*" [lindex $ranges 0]] [lrange $ranges 1 end]
} -result {0 6 1 1 {{tt 0.918 2.166}}}
test "the script stops with a message on a garbled parameter file" {
    lassign [run tclsh [file join $::root analysis hand.tcl] -params [file join $cases hand_garbled.params] -devices [flat_devices] -out [file join $::scratch hand bad.md] -range [file join $::scratch hand bad_range.txt]] status output
    list $status [string match "*'unit_cap' must be a positive number*" $output] [file exists [file join $::scratch hand bad.md]] [file exists [file join $::scratch hand bad_range.txt]]
} -result {1 1 0 0}

# The headroom table of doc/pga.md against the generated one
test "the headroom table of doc/pga.md matches doc/hand_analysis.md" {
    set generated [dict create]
    foreach line [split [read_text [file join $::root doc hand_analysis.md]] \n] {
        if {[regexp {^\| (\w+) \| (nmos|pmos) \|(.*)\|$} $line -> corner type rest]} {
            set cells [lmap cell [split $rest |] {string trim $cell}]
            dict set generated $corner $type [list [lindex $cells 4] [lindex $cells 5]]
        }
    }
    set copied 0
    set differ {}
    foreach line [split [read_text [file join $::root doc pga.md]] \n] {
        if {[regexp {^\| (\w+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $line -> corner nmos pmos nlevel plevel]} {
            incr copied
            if {![dict exists $generated $corner] || [dict get $generated $corner nmos] ne [list $nmos $nlevel] || [dict get $generated $corner pmos] ne [list $pmos $plevel]} {
                lappend differ $corner
            }
        }
    }
    list $copied [dict size $generated] $differ
} -result {7 7 {}}
