# Device characterisation against hand calculations

source [file join $::root analysis devices.tcl]
set cases [file join $::root tests cases]
set data_file [file join $::root analysis devices.txt]
set kit_folder [file join [file dirname $devices::kit] continuous]

proc device_case {name} {
    file join $::cases devices_$name.txt
}

proc parse_device_case {name} {
    devices::parse_table [devices::read_text [device_case $name]]
}

# Values of one record of the data file, found by its leading keys
proc data_record {kind args} {
    foreach item $::device_records {
        set values [lrange $item 1 end]
        if {[lindex $item 0] ne $kind} continue
        set match 1
        foreach {key value} $args {
            set have [dict get $values $key]
            if {[string is double -strict $value] ? $have != $value : $have ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return $values
        }
    }
    error "no $kind record with $args"
}

proc kit_parameter {path name} {
    set text [devices::read_text $path]
    if {![regexp "$name = \\{(\[0-9.eE+-\]+)\\+corner_factor\\*(\[0-9.eE+-\]+)\\}" $text -> base step]} {
        error "no $name in $path"
    }
    expr {$base + $step}
}

proc share_of {a b} {
    format %.3f [expr {double($a) / $b}]
}

# Printed output
test "the parser joins a table split over pages and reads name = value lines" {
    set vectors [parse_device_case table]
    list [dict get $vectors shift_p11] [dict get $vectors id_n11] [dict get $vectors gds_n11] [dict get $vectors v-sweep]
} -result {-3.48586e-01 {6.019700e-07 1.111600e-06 2.015100e-06} {2.989400e-07 5.358600e-07 9.310000e-07} {-1.00000e-01 -7.50000e-02 -5.00000e-02}}
test "the parser fails on a garbled value" {
    parse_device_case garbled
} -error "*'2.68y600e-05' of gm_n11 in row 1*not a number*"
test "the parser fails on a row with a missing value" {
    parse_device_case missing
} -error "*row 2*holds 2 values for 3 columns*"
test "the parser fails on a run that printed nothing" {
    parse_device_case empty
} -error "*the run printed no values*"
test "the library section of an unknown corner fails" {
    devices::section nokit
} -error "*has no section nokit*"

# Data file reader
test "the reader fails on an unknown record kind and names the line" {
    devices::read [device_case unknown]
} -error "*devices_unknown.txt line 4 has an unknown record kind 'sweep'*"
test "the reader fails on a missing key and names the line" {
    devices::read [device_case nokey]
} -error "*devices_nokey.txt line 3 has no key 'vth'*"
test "the reader fails on a value that is not a number and names the line" {
    devices::read [device_case notnumber]
} -error "*devices_notnumber.txt line 3 has '1e-6A' for id_um, which is not a number*"
test "the reader fails on a missing file" {
    devices::read [file join $::scratch devices_none.txt]
} -error "*cannot read*devices_none.txt*"

# Lookup by gm/Id in a hand-written table
test "lookup interpolates a quarter of the way between two points" {
    devices::read [device_case lookup]
    set values [devices::at nfet 0.5 tt 0.3 13]
    list [format %.4f [dict get $values vov]] [format %.3g [dict get $values id_um]] [format %.2f [dict get $values gm_gds]]
} -result {0.1250 5e-06 27.50}
test "lookup returns a sweep point itself" {
    set values [devices::at nfet 0.5 tt 0.3 10]
    list [format %.4f [dict get $values vov]] [format %.3g [dict get $values id_um]]
} -result {0.2000 8e-06}
test "lookup takes the crossing at the higher overdrive where gm/Id is crossed twice" {
    format %.4f [dict get [devices::at nfet 0.5 tt 0.3 19] vov]
} -result 0.0167
test "lookup takes the same crossing with the rows in reverse order" {
    devices::read [device_case lookup_reversed]
    format %.4f [dict get [devices::at nfet 0.5 tt 0.3 19] vov]
} -result 0.0167
test "lookup takes the sweep of the given length" {
    format %.3g [dict get [devices::at nfet 1.0 tt 0.3 12] id_um]
} -result 3e-06
test "lookup fails just above the largest gm/Id of the sweep" {
    devices::at nfet 0.5 tt 0.3 20.01
} -error "*gm/Id 20.01 is outside the sweep*spans 10 to 20*"
test "lookup fails just below the smallest gm/Id of the sweep" {
    devices::at nfet 0.5 tt 0.3 9.99
} -error "*gm/Id 9.99 is outside the sweep*"
test "lookup fails on a sweep that the table does not hold" {
    devices::at pfet 0.5 tt 0.3 15
} -error "*no sweep of pfet at L 0.5 um*"

# Independence of the mismatch draws: sides with a correlation just under and just over the limit
proc pair_sides {correlation} {
    set sine [expr {sqrt(5 * (1 - $correlation ** 2))}]
    set firsts {-3e-3 -1e-3 1e-3 3e-3}
    set seconds [lmap x $firsts y {1e-3 -1e-3 -1e-3 1e-3} {expr {$correlation * $x + $sine * $y}}]
    list $firsts $seconds
}
test "pair sides with a correlation of 0.49 pass as independent" {
    format %.2f [devices::independent case {*}[pair_sides 0.49]]
} -result 0.49
test "pair sides with a correlation of 0.51 fail" {
    devices::independent case {*}[pair_sides 0.51]
} -error "*correlated (r = 0.510)*"
test "pair sides that repeat a draw fail" {
    devices::independent case {1e-3 2e-3 3e-3} {4e-3 2e-3 5e-3}
} -error "*only 5 distinct threshold shifts*"

# Flicker fit against a synthetic spectrum
proc made_spectrum {flicker white} {
    set frequencies {}
    set densities {}
    for {set step 0} {$step <= 60} {incr step} {
        set frequency [expr {10 ** (1 + $step / 10.0)}]
        lappend frequencies $frequency
        lappend densities [expr {sqrt($flicker / $frequency ** 1.2 + $white)}]
    }
    list $frequencies $densities
}
test "the flicker fit finds kv, slope and white part of a synthetic spectrum" {
    set fit [devices::flicker_fit {*}[made_spectrum 1e-11 1e-16] 12 0.5]
    set hand [expr {1e-11 / 1e3 ** 1.2 * 1e3 * 12 * 0.5}]
    list [share_of [dict get $fit kv] $hand] [format %.3f [dict get $fit slope]] [share_of [dict get $fit white] 1e-16]
} -result {1.000 1.200 1.000}
test "the flicker fit fails on white noise alone" {
    devices::flicker_fit {*}[made_spectrum 0 1e-16] 12 0.5
} -error "*no flicker noise*"

# Generated data
set device_records [devices::read $data_file]
# Body records: 2 devices x 4 lengths x 2 source-body voltages at each of 7 corners, 112
test "analysis/devices.txt holds every record" {
    set counts [dict create]
    foreach item $device_records {
        dict incr counts [lindex $item 0]
    }
    set counts
} -result {corner 7 point 2352 body 112 mismatch 6 flicker 4 mim 7}

# With 2 phi_F near 0.8 V the square-root law gives (sqrt(1.8) - sqrt(1.3)) / (sqrt(1.3) - sqrt(0.8)) = 0.82
test "the threshold rises less from 0.5 to 1 V of Vsb than from 0 to 0.5 V, as the square-root law has it" {
    set ratios {}
    foreach device {nfet pfet} {
        foreach corner {tt ss ff ss_cold ff_hot_low ss_low_rc ff_high_rc} {
            foreach l {0.35 0.5 0.7 1.0} {
                set rail [dict get [data_record point device $device l $l corner $corner vds 0.3 vov 0] vth]
                set half [dict get [data_record body device $device l $l corner $corner vsb 0.5] vth]
                set whole [dict get [data_record body device $device l $l corner $corner vsb 1.0] vth]
                lappend ratios [expr {($whole - $half) / ($half - $rail)}]
            }
        }
    }
    puts "test: rise from 0.5 to 1 V over the rise from 0 to 0.5 V, [format %.3f [tcl::mathfunc::min {*}$ratios]] to [format %.3f [tcl::mathfunc::max {*}$ratios]]"
    expr {[tcl::mathfunc::min {*}$ratios] > 0.6 && [tcl::mathfunc::max {*}$ratios] < 1.0}
} -result 1
test "the corners are those of the operating range" {
    lmap name {tt ss ff ss_cold ff_hot_low ss_low_rc ff_high_rc} {
        set values [data_record corner name $name]
        list [dict get $values process] [dict get $values vdd] [dict get $values temp] [dict get $values cap]
    }
} -result {{tt 1.5 27 typ} {ss 1.425 85 high} {ff 1.575 -40 low} {ss 1.425 -40 typ} {ff 1.425 85 typ} {ss 1.425 85 low} {ff 1.575 -40 high}}

test "gm/Id at one point is within 5% of the slope of ln(Id) between its neighbours" {
    set point [data_record point device nfet l 0.5 corner tt vds 0.3 vov 0.1]
    set below [data_record point device nfet l 0.5 corner tt vds 0.3 vov 0.075]
    set above [data_record point device nfet l 0.5 corner tt vds 0.3 vov 0.125]
    set slope [expr {log([dict get $above id_um] / [dict get $below id_um]) / ([dict get $above vgs] - [dict get $below vgs])}]
    puts "test: gm/Id [dict get $point gm_id] per V against d ln(Id)/dVgs [format %.3f $slope] per V"
    expr {abs([dict get $point gm_id] / $slope - 1) < 0.05}
} -result 1

test "Vth is within 0.1 V of the square-root extrapolation of the sweep" {
    lmap device {nfet pfet} {
        set low [data_record point device $device l 0.5 corner tt vds 0.3 vov 0.2]
        set high [data_record point device $device l 0.5 corner tt vds 0.3 vov 0.3]
        set a [expr {sqrt([dict get $low id_um])}]
        set b [expr {sqrt([dict get $high id_um])}]
        set extrapolated [expr {[dict get $low vgs] - $a * ([dict get $high vgs] - [dict get $low vgs]) / ($b - $a)}]
        puts "test: $device Vth [dict get $low vth] V, extrapolated [format %.4f $extrapolated] V"
        expr {abs([dict get $low vth] - $extrapolated) < 0.1}
    }
} -result {1 1}

# Vdsat lies below 2 Id/gm once velocity saturation sets in, and near it in moderate inversion
test "Vdsat at one point is 0.6 to 1.1 times 2 Id/gm" {
    set point [data_record point device nfet l 0.5 corner tt vds 0.3 vov 0.1]
    set hand [expr {2 / [dict get $point gm_id]}]
    puts "test: Vdsat [dict get $point vdsat] V against 2 Id/gm = [format %.4f $hand] V"
    set share [expr {[dict get $point vdsat] / $hand}]
    expr {$share > 0.6 && $share < 1.1}
} -result 1

test "the mismatch of one nfet pair is 0.7 to 1.4 times the kit's Pelgrom figure" {
    set text [devices::read_text [file join $kit_folder models_global.spice]]
    regexp {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = ([0-9.eE+-]+)} $text -> coefficient
    set record [data_record mismatch device nfet l 0.5 w 12]
    set hand [expr {sqrt(2) * $coefficient / sqrt(12 * 0.5) * 1000}]
    puts "test: sigma [dict get $record sigma_mv] mV against sqrt(2) x $coefficient V um / sqrt(12 x 0.5 um2) = [format %.3f $hand] mV"
    set share [expr {[dict get $record sigma_mv] / $hand}]
    expr {$share > 0.7 && $share < 1.4}
} -result 1

test "the MIM figures at tt and ss follow the kit's Ca and dW of the corner's capacitor file" {
    lmap corner {tt ss} file {parameters_cap_nom parameters_cap_high} {
        set path [file join $kit_folder $file.spice]
        set area [kit_parameter $path sw_cap_mim_ca]
        set perimeter [expr {$area * [kit_parameter $path sw_cap_mim_dw] * 1e6 / 2}]
        set record [data_record mim corner $corner]
        puts "test: $corner MIM [dict get $record cap_area] F/um2 and [dict get $record cap_perim] F/um, hand $area and $perimeter"
        list [expr {abs([dict get $record cap_area] / $area - 1) < 1e-3}] [expr {abs([dict get $record cap_perim] / $perimeter - 1) < 0.01}]
    }
} -result {{1 1} {1 1}}

# Second simulation of one sweep point and of the flicker device at twice its width
proc second_run {} {
    set point [data_record point device nfet l 0.5 corner tt vds 0.3 vov 0.1]
    set noise_gate [dict get [devices::at nfet 0.5 tt 0.3 15] vgs]
    set model sky130_fd_pr__nfet_01v8_lvt
    set deck [join [list "* second simulation of analysis/devices.txt" [devices::section tt] ".option seed=1" ".temp 27" \
        "Vg g 0 dc [dict get $point vgs] ac 1" "Vd d 0 dc 0.3" "X1 d g 0 0 $model w=10 l=0.5 nf=1" \
        "Vgn gn 0 dc $noise_gate ac 1" "Vdn dn 0 dc 0.3" "X2 dn gn 0 0 $model w=24 l=0.5 nf=1" "Hn out 0 Vdn 1" \
        .control "set width=400" op "let id_op = abs(i(vd))" "print id_op" \
        "ac lin 1 1meg 1meg" "let cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)" "print cgg_ac" \
        "alter vg ac = 0" "alter vd ac = 1" "ac lin 1 1meg 1meg" "let cgd_ac = abs(imag(i(vg))) / (2 * pi * 1e6)" "print cgd_ac" \
        "dc vd 0.29 0.31 0.01" "let id_drain = abs(i(vd))" "print id_drain" \
        "noise v(out) vgn dec 10 10 10meg" "setplot previous" "let noise_w = inoise_spectrum" "print noise_w" .endc .end] \n]
    scratch_file devices/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set path [scratch_file devices/second.sp $deck\n]
    set here [pwd]
    cd [file dirname $path]
    set code [catch {exec ngspice -b second.sp 2> second.err} output]
    cd $here
    if {$code} {
        error "ngspice failed on the second simulation: $output"
    }
    devices::check_run $path "[devices::read_text [file join [file dirname $path] second.err]]\n$output"
    list $point [devices::parse_table $output]
}
lassign [second_run] second_point second
set width 10.0
set current [expr {[dict get $second_point id_um] * $width}]
set gm [expr {[dict get $second_point gm_id] * $current}]

test "Id/W of one point is within 0.5% of a second simulation" {
    set simulated [expr {[lindex [dict get $second id_op] 0] / $width}]
    puts "test: Id/W [dict get $second_point id_um] A/um against [format %.5g $simulated] A/um"
    expr {abs($simulated / [dict get $second_point id_um] - 1) < 0.005}
} -result 1
test "gm/gds of one point is within 5% of the Vds step of a second simulation" {
    lassign [dict get $second id_drain] low - high
    set gds [expr {($high - $low) / 0.02}]
    puts "test: gm/gds [dict get $second_point gm_gds] against [format %.2f [expr {$gm / $gds}]] from a 20 mV step of Vds"
    expr {abs($gm / $gds / [dict get $second_point gm_gds] - 1) < 0.05}
} -result 1
test "Cgg and fT of one point are within 3% of the gate current of an AC run" {
    set cgg [lindex [dict get $second cgg_ac] 0]
    set ft [expr {$gm / (2 * acos(-1) * $cgg) / 1e9}]
    puts "test: Cgg [format %.4g [expr {[dict get $second_point cgg_um] * $width}]] F against [format %.4g $cgg] F, fT [dict get $second_point ft_ghz] GHz against [format %.4g $ft] GHz"
    list [expr {abs([dict get $second_point cgg_um] * $width / $cgg - 1) < 0.03}] [expr {abs([dict get $second_point ft_ghz] / $ft - 1) < 0.03}]
} -result {1 1}
test "Cgd of one point is within 5% of the gate current of an AC run driven at the drain" {
    set cgd [lindex [dict get $second cgd_ac] 0]
    puts "test: Cgd [format %.4g [expr {[dict get $second_point cgd_um] * $width}]] F against [format %.4g $cgd] F"
    expr {abs([dict get $second_point cgd_um] * $width / $cgd - 1) < 0.05}
} -result 1
test "kv of the nfet at tt is within 5% of kv from a device of twice the width" {
    set fit [devices::flicker_fit [dict get $second frequency] [dict get $second noise_w] 24 0.5]
    set record [data_record flicker device nfet corner tt]
    puts "test: kv [dict get $record kv] V2 um2 at W 12 um against [format %.4g [dict get $fit kv]] V2 um2 at W 24 um"
    expr {abs([dict get $fit kv] / [dict get $record kv] - 1) < 0.05}
} -result 1
