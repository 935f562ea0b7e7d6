# Bias reference against the hand analysis, after sign-off has run

source [file join $::root analysis devices.tcl]

# Sizes of pga_bias and mirror_p042x4r161248, copied from pga::bias and prims/sets.txt: a pair of 1:16 at half the
# current of its wide side, the diode's six fingers at 3/4 of the wide branch, seen by that branch as 4/3 of their squares,
# and the copy to the master through RNC (3 of RND's 6 fingers) and RPH (23 fingers) into the 48 trim fingers on at trim 8
set reference [dict create \
    ratio [expr {16 * 0.5}] \
    triode_squares [expr {7.14 / 3.5}] \
    diode_squares [expr {6 * 1.0 / 10 / 0.75}] \
    master_scale [expr {0.75 * 3.0 / 6 * 48.0 / 23}]]

# Trim-8 master current (uA) from the bias bench's run log, printed exactly once
proc trim8_current {path} {
    if {![file readable $path]} {
        error "bias: cannot read the run log $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string match itrim8_ua* $line]} continue
        if {![regexp {^itrim8_ua = (\S+)$} $line -> value] || ![string is double -strict $value]} {
            error "bias: $path line $number is not 'itrim8_ua = number': $line"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "bias: $path has no line 'itrim8_ua = number'"
    }
    if {[llength $values] > 1} {
        error "bias: $path gives itrim8_ua [llength $values] times"
    }
    return [lindex $values 0]
}

# Point records of one nfet sweep from analysis/devices.txt, and the temperature of its corner
proc nfet_sweep {records corner l vds} {
    set points {}
    set temp ""
    foreach record $records {
        set values [lassign $record kind]
        if {$kind eq "corner" && [dict get $values name] eq $corner} {
            set temp [dict get $values temp]
        }
        if {$kind eq "point" && [dict get $values device] eq "nfet" && [dict get $values corner] eq $corner
                && [dict get $values l] == $l && [dict get $values vds] == $vds} {
            lappend points $values
        }
    }
    if {$temp eq "" || ![llength $points]} {
        error "bias: no corner $corner or no nfet sweep at L $l um and Vds $vds V"
    }
    return [dict create temp $temp points $points]
}

proc thermal_voltage {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

# Subthreshold slope factor n from the greatest gm/Id of a sweep, where gm/Id = 1 / (n UT)
proc slope_factor {points ut} {
    if {![llength $points]} {
        error "bias: no sweep point for the slope factor"
    }
    set greatest [tcl::mathfunc::max {*}[lmap point $points {dict get $point gm_id}]]
    expr {1.0 / ($ut * $greatest)}
}

# Square-law muCox (A/V2) from a line through sqrt(Id) against Vgs over the strongly inverted points
proc square_law_factor {points l low high} {
    set xs {}
    set ys {}
    foreach point $points {
        set overdrive [dict get $point vov]
        if {$overdrive < $low - 1e-9 || $overdrive > $high + 1e-9} continue
        lappend xs [dict get $point vgs]
        lappend ys [expr {sqrt([dict get $point id_um])}]
    }
    set count [llength $xs]
    if {$count < 3} {
        error "bias: $count points from Vov $low V to $high V, too few for the square law"
    }

    # Fit the slope by least squares
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]

    # Id per um of width is muCox / (2 L) (Vgs - VT)^2
    expr {2.0 * $l * $slope ** 2}
}

# Hand reference current: weakly inverted pair over a triode nfet, whose gate is a strongly inverted diode
proc hand_current {mu_cox n ut sizes} {
    dict with sizes {}

    # Take VX = n UT ln K for the pair's size and current ratio K. With RNB's bulk at VSS the ideal body-effect model
    # gives UT ln K; the bench's V(RX) lies between the two, since the pair is only moderately inverted.
    set vx [expr {$n * $ut * log($ratio)}]

    # Neglect VX / 2 against the overdrive in the triode nfet, I = muCox S_R (Vov - VX/2) VX, on the diode's Vov
    set branch [expr {2.0 * $mu_cox * $triode_squares ** 2 / $diode_squares * $vx ** 2}]
    set overdrive [expr {sqrt(2.0 * $branch / ($mu_cox * $diode_squares))}]

    # Keep VX / 2, I = a (sqrt(c I) - b), a quadratic in sqrt(I) whose greater root is the reference
    set a [expr {$mu_cox * $triode_squares * $vx}]
    set b [expr {$vx / 2.0}]
    set c [expr {2.0 / ($mu_cox * $diode_squares)}]
    set discriminant [expr {$a ** 2 * $c - 4.0 * $a * $b}]
    if {$discriminant < 0} {
        error "bias: the triode nfet of $triode_squares squares cannot carry the current of its diode of $diode_squares squares"
    }
    set root [expr {($a * sqrt($c) + sqrt($discriminant)) / 2.0}]
    set full_branch [expr {$root ** 2}]

    dict create vx $vx overdrive $overdrive branch $branch master [expr {$master_scale * $branch}] \
        full_branch $full_branch full_overdrive [expr {sqrt($c * $full_branch)}] full_master [expr {$master_scale * $full_branch}]
}

# Within a factor of 1.4 either way, so that a current off by 2 disagrees
proc currents_close {bench hand} {
    if {$bench <= 0 || $hand <= 0} {
        error "bias: currents must be positive, got $bench and $hand"
    }
    expr {max($bench / $hand, $hand / $bench) <= 1.4}
}

# Run log
set cases [file join $::root tests cases]
test "a run log gives its itrim8_ua line, not the trim 8 itrim_ua line" {trim8_current [file join $cases bias_hand_run.out]} -result 9.06507
test "a missing run log fails" {trim8_current [file join $cases no_bias_hand.out]} -error "bias: cannot read the run log *"
test "a garbled itrim8_ua line fails" {trim8_current [file join $cases bias_hand_garbled.out]} -error "bias: * line 4 is not 'itrim8_ua = number': itrim8_ua = 9.06.507"
test "a run log without itrim8_ua fails" {trim8_current [file join $cases bias_hand_no_line.out]} -error "bias: * has no line 'itrim8_ua = number'"
test "a run log with itrim8_ua twice fails" {trim8_current [file join $cases bias_hand_twice.out]} -error "bias: * gives itrim8_ua 2 times"

# Device figures
set square [list {vov 0.1 vgs 0.55 id_um 1e-6 gm_id 20} {vov 0.2 vgs 0.65 id_um 4e-6 gm_id 10} \
    {vov 0.3 vgs 0.75 id_um 9e-6 gm_id 6.7} {vov 0.4 vgs 0.85 id_um 16e-6 gm_id 5}]
test "an exact square law gives its muCox" {format %.6g [square_law_factor $square 1.0 0.1 0.4]} -result 0.0002
test "the square law takes only points inside its overdrive range" {format %.6g [square_law_factor [linsert $square end {vov 0.5 vgs 0.95 id_um 1e-3 gm_id 1}] 2.0 0.1 0.4]} -result 0.0004
test "fewer than three strong-inversion points fail" {square_law_factor $square 1.0 0.3 0.4} -error "bias: 2 points *"
test "the greatest gm/Id sets n, in either order" {
    list [format %.4g [slope_factor {{gm_id 20} {gm_id 25}} 0.02]] [format %.4g [slope_factor {{gm_id 25} {gm_id 20}} 0.02]]
} -result {2 2}
test "a thermal voltage at 27 C" {format %.5g [thermal_voltage 27]} -result 0.025865

# Hand current: n UT ln 8 = 0.1 V and S_R^2 / S_G = 0.5 give 2 * 200e-6 * 0.5 * 0.01 = 2 uA a branch
set sizes [dict create ratio 8 triode_squares 0.25 diode_squares 0.125 master_scale 6]
set example [hand_current 200e-6 [expr {0.1 / (0.025 * log(8))}] 0.025 $sizes]
test "the hand current without the VX/2 term" {lmap key {vx branch overdrive master} {format %.4g [dict get $example $key]}} -result {0.1 2e-06 0.4 1.2e-05}
test "the hand current with the VX/2 term solves the triode equation, below the one without" {
    set current [dict get $example full_branch]
    set triode [expr {200e-6 * 0.25 * ([dict get $example full_overdrive] - 0.05) * 0.1}]
    list [expr {abs($triode / $current - 1) < 1e-12}] [expr {$current < 2e-6}]
} -result {1 1}
test "a triode nfet of fewer squares than its diode fails" {
    hand_current 200e-6 1.5 0.025 [dict replace $sizes triode_squares 0.1]
} -error "bias: the triode nfet of 0.1 squares cannot carry *"

# Agreement
test "currents a factor 1.4 apart agree, in either order" {list [currents_close 14 10] [currents_close 10 14]} -result {1 1}
test "currents just over a factor 1.4 apart disagree, in either order" {list [currents_close 14.01 10] [currents_close 10 14.01]} -result {0 0}
test "a current of zero fails" {currents_close 0 10} -error "bias: currents must be positive*"

# Hand analysis at tt from the lvt nfet sweep at L 1 um (the pair's length) and Vds 0.75 V (near the diode's)
set records [devices::read [file join $::root analysis devices.txt]]
set sweep [nfet_sweep $records tt 1.0 0.75]
set ut [thermal_voltage [dict get $sweep temp]]
set n [slope_factor [dict get $sweep points] $ut]
set mu_cox [square_law_factor [dict get $sweep points] 1.0 0.2 0.4]
set hand [hand_current $mu_cox $n $ut $reference]
puts "test: hand n [format %.3f $n], muCox [format %.1f [expr {$mu_cox * 1e6}]] uA/V2, UT [format %.2f [expr {$ut * 1e3}]] mV,\
    VX [format %.1f [expr {[dict get $hand vx] * 1e3}]] mV at tt"
puts "test: hand without VX/2: Vov [format %.3f [dict get $hand overdrive]] V, branch [format %.3f [expr {[dict get $hand branch] * 1e6}]] uA,\
    master [format %.2f [expr {[dict get $hand master] * 1e6}]] uA"
puts "test: hand with VX/2: Vov [format %.3f [dict get $hand full_overdrive]] V, branch [format %.3f [expr {[dict get $hand full_branch] * 1e6}]] uA,\
    master [format %.2f [expr {[dict get $hand full_master] * 1e6}]] uA"

# The sign-off run of the bias bench at tt
set bias_log [file join $::root build signoff pga spec bias tt run.log]
test "the bias bench's trim-8 current at tt is within a factor 1.4 of the hand analysis" {
    set bench [trim8_current $bias_log]
    set hand_ua [expr {[dict get $hand master] * 1e6}]
    puts "test: bias bench [format %.2f $bench] uA, hand analysis [format %.2f $hand_ua] uA at trim 8, tt, ratio [format %.3f [expr {$bench / $hand_ua}]]"
    currents_close $bench $hand_ua
} -result 1

# The bench's VX (64 mV against the hand's 81 mV) lowers its current as much as the VX/2 term lowers the hand's
test "the bias bench's trim-8 current at tt is within a factor 1.4 of the hand analysis with VX/2 kept" {
    set bench [trim8_current $bias_log]
    set hand_ua [expr {[dict get $hand full_master] * 1e6}]
    puts "test: bias bench [format %.2f $bench] uA, hand analysis with VX/2 [format %.2f $hand_ua] uA, ratio [format %.3f [expr {$bench / $hand_ua}]]"
    currents_close $bench $hand_ua
} -result 1
