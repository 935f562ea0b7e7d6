#!/usr/bin/env tclsh
# Low-Vt device characterisation

namespace eval devices {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join $root build devices]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined sky130.lib.spice]
    variable parallel 3
    variable width 10.0
    variable lengths {0.35 0.5 0.7 1.0}
    variable drains {0.3 0.75}
    variable bodies {0.5 1.0}
    variable overdrives {}
    for {set step 0} {$step <= 20} {incr step} {
        lappend overdrives [format %.4g [expr {($step * 25 - 100) / 1000.0}]]
    }
    variable models {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt}
    variable corners {
        tt {process tt vdd 1.5 temp 27 cap typ}
        ss {process ss vdd 1.425 temp 85 cap high}
        ff {process ff vdd 1.575 temp -40 cap low}
        ss_cold {process ss vdd 1.425 temp -40 cap typ}
        ff_hot_low {process ff vdd 1.425 temp 85 cap typ}
        ss_low_rc {process ss vdd 1.425 temp 85 cap low}
        ff_high_rc {process ff vdd 1.575 temp -40 cap high}
    }
    variable pairs {{4 0.5} {12 0.5} {20 1.0}}
    variable samples 30
    variable seeds {nfet 1 pfet 2}
    variable target 15.0
    variable noise_geometry {12 0.5}
    variable noise_corners {tt ss}
    variable noise_drain 0.3
    variable caps {{20 20} {5 80}}

    # Keys of each record kind, with the kind of value each holds
    variable kinds {
        corner {name word process word vdd number temp number cap word}
        point {device word l number corner word vds number vov number vgs number id_um number gm_id number
            gm_gds number ft_ghz number cgg_um number cgd_um number vdsat number vth number}
        body {device word l number corner word vsb number vth number}
        mismatch {device word l number w number corner word id number sigma_mv number samples number seed_first number}
        flicker {device word l number w number corner word id number kv number}
        mim {corner word cap_area number cap_perim number}
    }
    variable sweeps [dict create]
    variable found [dict create]
    variable extra [dict create]
}

proc devices::fail {message} {
    error "devices: $message"
}

proc devices::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# Write through a partial copy, so that a failed run leaves no half file
proc devices::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.partial $path
    return $path
}

proc devices::number {value} {
    format %.5g $value
}

# Model cards

# Cards of one section of the kit's library, with whole paths, and the passive corner swapped in
proc devices::section {name {cap typ}} {
    variable kit
    set text [read_text $kit]
    set start [string first "\n.lib $name\n" $text]
    set end [string first "\n.endl $name\n" $text]
    if {$start < 0 || $end < $start} {
        fail "$kit has no section $name"
    }
    set body [string range $text [expr {$start + [string length "\n.lib $name\n"]}] $end]
    set base [file dirname $kit]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set line ".include [file join $base $path]"
        } elseif {![string match .* $line]} {
            continue
        }
        lappend lines $line
    }
    set text [join $lines \n]

    # Swap in the passive corner, because the kit pairs high and low passives only with typical transistors
    if {$cap ne "typ"} {
        foreach {from to} [list parameters_cap_nom parameters_cap_$cap parameters_res_nom parameters_res_$cap \
                res_typical__cap_typical res_${cap}__cap_$cap] {
            if {![string match *$from* $text]} {
                fail "section $name of $kit names no $from to replace"
            }
            set text [string map [list $from $to] $text]
        }
        foreach line [split $text \n] {
            if {[regexp {^\.include (\S+)} $line -> path] && ![file exists $path]} {
                fail "the kit has no [file tail $path] for cap $cap"
            }
        }
    }
    return $text
}

# Printed output

# Vectors printed by ngspice, from its tables and its 'name = value' lines, as a dictionary of lists
proc devices::parse_table {text} {
    set columns [dict create]
    set header {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trimright $line]
        if {[regexp {^Index\s+(.*)$} $line -> names]} {
            set header $names
            continue
        }
        if {[llength $header] && [regexp {^-+$} $line]} {
            continue
        }
        if {[llength $header] && [regexp {^(\d+)\s} $line -> index]} {
            set values [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[llength $values] != [llength $header]} {
                fail "printed row $index (line $line_number) holds [llength $values] values for [llength $header] columns: $line"
            }
            foreach name $header value $values {
                if {![string is double -strict $value]} {
                    fail "printed value '$value' of $name in row $index (line $line_number) is not a number"
                }
                if {[dict exists $columns $name $index] && [dict get $columns $name $index] != $value} {
                    fail "$name is printed twice at row $index with different values"
                }
                dict set columns $name $index $value
            }
            continue
        }
        set header {}
        if {[regexp {^([^\s=]+) = (.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                fail "printed value '$value' of $name (line $line_number) is not a number"
            }
            dict set columns $name 0 $value
        } elseif {[regexp {^([^\s=]+) =\s*$} $line -> name]} {
            fail "$name is printed without a value (line $line_number)"
        }
    }
    if {![dict size $columns]} {
        fail "the run printed no values"
    }

    # Order each vector by its row index
    set vectors [dict create]
    dict for {name rows} $columns {
        set count [dict size $rows]
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $rows $index]} {
                fail "$name has no row $index of its $count"
            }
            lappend values [dict get $rows $index]
        }
        dict set vectors $name $values
    }
    return $vectors
}

proc devices::vector {vectors name {count ""}} {
    if {![dict exists $vectors $name]} {
        fail "the run printed no $name"
    }
    set values [dict get $vectors $name]
    if {$count ne "" && [llength $values] != $count} {
        fail "$name has [llength $values] values, not $count"
    }
    return $values
}

# Data file

proc devices::record {kind args} {
    list $kind {*}$args
}

# Read the records of a data file, checking every kind, key and number
proc devices::read {path} {
    variable kinds
    set text [read_text $path]
    set records {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set where "$path line $line_number"
        if {[catch {llength $line} count] || $count % 2 != 1} {
            fail "$where is not a record kind followed by keys and values"
        }
        set kind [lindex $line 0]
        if {![dict exists $kinds $kind]} {
            fail "$where has an unknown record kind '$kind'"
        }
        set values [lrange $line 1 end]
        set keys [dict get $kinds $kind]
        foreach key [dict keys $values] {
            if {![dict exists $keys $key]} {
                fail "$where has an unknown key '$key' in a $kind record"
            }
        }
        if {[dict size $values] != [llength $values] / 2} {
            fail "$where gives a key twice"
        }
        dict for {key type} $keys {
            if {![dict exists $values $key]} {
                fail "$where has no key '$key' in its $kind record"
            }
            set value [dict get $values $key]
            if {$type eq "number" && ![string is double -strict $value]} {
                fail "$where has '$value' for $key, which is not a number"
            }
            if {$type eq "word" && ![regexp {^[A-Za-z][\w.]*$} $value]} {
                fail "$where has '$value' for $key, which is not a name"
            }
        }
        lappend records $line
    }
    if {![llength $records]} {
        fail "$path holds no record"
    }
    index $records
    return $records
}

proc devices::sweep_key {device l corner vds} {
    list $device [format %.4g $l] $corner [format %.4g $vds]
}

# Gather the point records into sweeps for the lookup
proc devices::index {records} {
    variable sweeps
    set sweeps [dict create]
    foreach item $records {
        set values [lassign $item kind]
        if {$kind ne "point"} continue
        dict with values {}
        dict lappend sweeps [sweep_key $device $l $corner $vds] $values
    }
    return [dict size $sweeps]
}

proc devices::by_overdrive {a b} {
    set x [dict get $a vov]
    set y [dict get $b vov]
    expr {$x < $y ? -1 : $x > $y}
}

# Values of one sweep at a given gm/Id, interpolated linearly between the two sweep points around it
proc devices::at {device l corner vds gm_id} {
    variable sweeps
    set key [sweep_key $device $l $corner $vds]
    if {![dict exists $sweeps $key]} {
        fail "no sweep of $device at L $l um, corner $corner and Vds $vds V"
    }
    set points [lsort -command devices::by_overdrive [dict get $sweeps $key]]

    # Take the crossing at the highest overdrive where gm/Id is not monotonic
    set chosen {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set low_value [dict get $low gm_id]
        set high_value [dict get $high gm_id]
        if {($gm_id - $low_value) * ($gm_id - $high_value) <= 0 && $low_value != $high_value} {
            set chosen [list $low $high]
        }
    }
    if {![llength $chosen]} {
        set values [lmap point $points {dict get $point gm_id}]
        fail "gm/Id $gm_id is outside the sweep of $device at L $l um, corner $corner and Vds $vds V,\
            which spans [tcl::mathfunc::min {*}$values] to [tcl::mathfunc::max {*}$values]"
    }
    lassign $chosen low high
    set fraction [expr {($gm_id - [dict get $low gm_id]) / double([dict get $high gm_id] - [dict get $low gm_id])}]
    set result [dict create]
    foreach name {vov vgs id_um gm_id gm_gds ft_ghz cgg_um cgd_um vdsat vth} {
        set a [dict get $low $name]
        set b [dict get $high $name]
        dict set result $name [expr {$a + $fraction * ($b - $a)}]
    }
    return $result
}

# Decks

proc devices::instance {device} {
    variable models
    set model [dict get $models $device]
    return "msky130_fd_pr__[string range $model 14 end]"
}

proc devices::header {title section temp seed} {
    join [list "* $title" $section ".option seed=$seed" ".temp $temp"] \n
}

# Gate sweep of both devices at every length and drain voltage, the thresholds with the source above the body,
# and two MIM capacitors of equal area
proc devices::sweep_deck {corner} {
    variable corners
    variable lengths
    variable drains
    variable models
    variable width
    variable caps
    variable bodies
    set settings [dict get $corners $corner]
    dict with settings {}
    set body_tags {}
    set lines [list [header "gate sweeps of nfet_01v8_lvt and pfet_01v8_lvt at corner $corner" \
        [section $process $cap] $temp 1]]
    lappend lines "Vdd vdd 0 $vdd" "Vov ov 0 dc 0"
    set tags {}
    dict for {device model} $models {
        set letter [string index $device 0]
        foreach vds $drains drain_index {1 2} {
            foreach l $lengths length_index {1 2 3 4} {
                set tag $letter$drain_index$length_index
                lappend tags $tag $device
                if {$device eq "nfet"} {
                    lappend lines "X$tag d$tag g$tag 0 0 $model w=$width l=$l nf=1" \
                        "Vd$tag d$tag 0 dc $vds" "Vth$tag g$tag m$tag dc 0.45" "Eov$tag m$tag 0 ov 0 1"
                } else {
                    lappend lines "X$tag d$tag g$tag vdd vdd $model w=$width l=$l nf=1" \
                        "Vd$tag d$tag vdd dc -$vds" "Vth$tag g$tag m$tag dc -0.45" "Eov$tag m$tag vdd ov 0 -1"
                }
            }
        }

        # Threshold devices, source above the body
        foreach vsb $bodies body_index {1 2} {
            foreach l $lengths length_index {1 2 3 4} {
                set tag ${letter}b$body_index$length_index
                lappend body_tags $tag $device
                if {$device eq "nfet"} {
                    lappend lines "X$tag d$tag g$tag s$tag 0 $model w=$width l=$l nf=1" \
                        "Vs$tag s$tag 0 dc $vsb" "Vd$tag d$tag s$tag dc 0.3" "Vg$tag g$tag s$tag dc 0.45"
                } else {
                    lappend lines "X$tag d$tag g$tag s$tag vdd $model w=$width l=$l nf=1" \
                        "Vs$tag vdd s$tag dc $vsb" "Vd$tag d$tag s$tag dc -0.3" "Vg$tag g$tag s$tag dc -0.45"
                }
            }
        }
    }
    foreach size $caps index {1 2} {
        lassign $size w l
        lappend lines "Xc$index c$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l" "Vc$index c$index 0 dc 0 ac 1"
    }

    # Find each threshold first, then sweep the overdrive on top of it
    lappend lines .control "set width=400" op
    set shifts {}
    foreach {tag device} $tags {
        set sign [expr {$device eq "nfet" ? "" : "-"}]
        lappend lines "let shift_$tag = ${sign}abs(@m.x$tag.[instance $device]\[vth\])"
        lappend shifts shift_$tag
    }
    lappend lines "print [join $shifts]"
    set raised {}
    foreach {tag device} $body_tags {
        lappend lines "let body_$tag = abs(@m.x$tag.[instance $device]\[vth\])"
        lappend raised body_$tag
    }
    lappend lines "print [join $raised]"
    foreach {tag device} $tags {
        lappend lines "alter vth$tag dc = \$&shift_$tag"
    }
    lappend lines "ac lin 1 1meg 1meg"
    foreach index {1 2} {
        lappend lines "let cap_$index = abs(imag(i(vc$index))) / (2 * pi * 1e6)"
    }
    lappend lines "print cap_1 cap_2"
    set saved {}
    set quantities {vth id gm gds vdsat cgg cgd cgso cgdo cgbo}
    foreach {tag device} $tags {
        foreach quantity $quantities {
            lappend saved "@m.x$tag.[instance $device]\[$quantity\]"
        }
    }
    lappend lines "save [join $saved]" "dc vov -0.1 0.4 0.025"
    foreach {tag device} $tags {
        foreach quantity $quantities {
            lappend lines "let ${quantity}_$tag = @m.x$tag.[instance $device]\[$quantity\]"
        }
        lappend lines "print [join [lmap quantity $quantities {string cat $quantity _ $tag}]]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Point records of one corner from the printed sweeps, with the thresholds found first
proc devices::sweep_points {corner vectors} {
    variable lengths
    variable drains
    variable models
    variable width
    variable overdrives
    variable found
    set sweep [vector $vectors v-sweep 21]
    foreach value $sweep expected $overdrives {
        if {abs($value - $expected) > 1e-6} {
            fail "corner $corner: the sweep ran to $value V where $expected V was due"
        }
    }
    set points {}
    dict for {device model} $models {
        set letter [string index $device 0]
        foreach vds $drains drain_index {1 2} {
            foreach l $lengths length_index {1 2 3 4} {
                set tag $letter$drain_index$length_index
                set first [expr {abs([vector $vectors shift_$tag 1])}]
                dict set found $device $corner $vds $l $first
                set quantities {vth id gm gds vdsat cgg cgd cgso cgdo cgbo}
                set columns [lmap quantity $quantities {vector $vectors ${quantity}_$tag 21}]
                for {set row 0} {$row < 21} {incr row} {
                    set vov [lindex $overdrives $row]
                    foreach quantity $quantities column $columns {
                        set $quantity [lindex $column $row]
                    }
                    set id [expr {abs($id)}]
                    if {$id <= 0 || $gm <= 0 || $gds <= 0} {
                        fail "$device L $l corner $corner Vds $vds: no current or gain at overdrive $vov V"
                    }
                    if {$vov == 0 && abs(abs($vth) - $first) > 1e-3} {
                        fail "$device L $l corner $corner Vds $vds: threshold moved from $first V to [expr {abs($vth)}] V in the sweep"
                    }

                    # Add the overlap capacitance, which the model reports apart from its intrinsic cgg and cgd
                    set gate [expr {$cgg + $cgso + $cgdo + $cgbo}]
                    set gate_drain [expr {$cgdo - $cgd}]

                    # Give Vgs at the terminals, where the model's own vgs lies behind its source resistance
                    lappend points [record point device $device l $l corner $corner vds $vds vov $vov \
                        vgs [number [expr {$first + $vov}]] id_um [number [expr {$id / $width}]] \
                        gm_id [number [expr {$gm / $id}]] gm_gds [number [expr {$gm / $gds}]] \
                        ft_ghz [number [expr {$gm / (2 * acos(-1) * $gate) / 1e9}]] \
                        cgg_um [number [expr {$gate / $width}]] cgd_um [number [expr {$gate_drain / $width}]] \
                        vdsat [number [expr {abs($vdsat)}]] vth [number [expr {abs($vth)}]]]
                }
            }
        }
    }
    return $points
}

# Body records of one corner, the threshold at each source-body voltage and length
proc devices::body_records {corner vectors} {
    variable lengths
    variable bodies
    variable found
    set records {}
    foreach device {nfet pfet} {
        set letter [string index $device 0]
        foreach vsb $bodies body_index {1 2} {
            foreach l $lengths length_index {1 2 3 4} {
                set vth [vector $vectors body_${letter}b$body_index$length_index 1]
                if {$vth <= [dict get $found $device $corner 0.3 $l]} {
                    fail "$device L $l corner $corner: the threshold does not rise with the source $vsb V above the body"
                }
                lappend records [record body device $device l $l corner $corner vsb $vsb vth [number $vth]]
            }
        }
    }
    return $records
}

# Area and perimeter capacitance from two capacitors of equal area, so that the model's corner term cancels
proc devices::mim_record {corner vectors} {
    variable caps
    lassign $caps first second
    set small [vector $vectors cap_1 1]
    set large [vector $vectors cap_2 1]
    lassign $first w1 l1
    lassign $second w2 l2
    set perimeter [expr {($large - $small) / (2.0 * ($w2 + $l2 - $w1 - $l1))}]
    set area [expr {($small - $perimeter * 2 * ($w1 + $l1)) / ($w1 * $l1)}]
    if {$area <= 0 || $perimeter < 0} {
        fail "corner $corner: MIM capacitance came out as $area F/um2 and $perimeter F/um"
    }
    record mim corner $corner cap_area [number $area] cap_perim [number $perimeter]
}

# Diode-connected pairs of one device, every pair at the current where gm/Id is near the target
proc devices::mismatch_deck {device currents} {
    variable models
    variable pairs
    variable samples
    variable seeds
    variable corners
    set vdd [dict get $corners tt vdd]
    set model [dict get $models $device]
    set lines [list [header "mismatch pairs of ${device}_01v8_lvt at corner tt_mm" [section tt_mm] 27 [dict get $seeds $device]]]
    lappend lines "Vdd vdd 0 $vdd"
    set names {}
    foreach geometry $pairs current $currents group {1 2 3} {
        lassign $geometry w l
        for {set pair 1} {$pair <= $samples} {incr pair} {
            foreach side {a b} {
                set node $side${group}_$pair
                if {$device eq "nfet"} {
                    lappend lines "X$node $node $node 0 0 $model w=$w l=$l nf=1" "I$node 0 $node [number $current]"
                } else {
                    lappend lines "X$node $node $node vdd vdd $model w=$w l=$l nf=1" "I$node $node 0 [number $current]"
                }
                lappend names "v($node)" "@m.x$node.[instance $device]\[delvto\]"
            }
        }
    }
    lappend lines .control op "print [join $names]" .endc .end
    return [join $lines \n]\n
}

# Mismatch records from the pair voltages, with the drawn threshold shifts to show independent draws
proc devices::mismatch_records {device currents vectors} {
    variable pairs
    variable samples
    variable seeds
    variable corners
    variable extra
    set vdd [dict get $corners tt vdd]
    set result {}
    foreach geometry $pairs current $currents group {1 2 3} {
        lassign $geometry w l
        set differences {}
        set firsts {}
        set seconds {}
        set shifts {}
        for {set pair 1} {$pair <= $samples} {incr pair} {
            set gates {}
            foreach side {a b} {
                set node $side${group}_$pair
                set voltage [vector $vectors "v($node)" 1]
                lappend gates [expr {$device eq "nfet" ? $voltage : $vdd - $voltage}]
                lappend shifts [vector $vectors "@m.x$node.[instance $device]\[delvto\]" 1]
            }
            lappend differences [expr {[lindex $gates 0] - [lindex $gates 1]}]
            lappend firsts [lindex $shifts end-1]
            lappend seconds [lindex $shifts end]
        }
        set correlation [independent "$device W $w L $l" $firsts $seconds]
        set sigma [deviation $differences]
        set drawn [lmap first $firsts second $seconds {expr {$first - $second}}]
        dict set extra mismatch $device $w $l [dict create correlation $correlation shift_sigma [deviation $drawn] \
            slope [expr {[correlation $differences $drawn] * $sigma / [deviation $drawn]}]]
        lappend result [record mismatch device $device l $l w $w corner tt id [number $current] \
            sigma_mv [number [expr {$sigma * 1000}]] samples $samples seed_first [dict get $seeds $device]]
    }
    return $result
}

# Check that every instance drew its own threshold shift, and that the two sides of the pairs are uncorrelated
proc devices::independent {what firsts seconds} {
    set count [llength [lsort -unique -real [concat $firsts $seconds]]]
    if {$count != [llength $firsts] + [llength $seconds]} {
        fail "$what: the pairs drew only $count distinct threshold shifts"
    }
    set correlation [correlation $firsts $seconds]
    if {abs($correlation) > 0.5} {
        fail "$what: the two sides of the pairs are correlated (r = [format %.3f $correlation])"
    }
    return $correlation
}

proc devices::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc devices::deviation {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc devices::correlation {first second} {
    set a [mean $first]
    set b [mean $second]
    set product 0.0
    foreach x $first y $second {
        set product [expr {$product + ($x - $a) * ($y - $b)}]
    }
    expr {$product / ([llength $first] - 1) / [deviation $first] / [deviation $second]}
}

# Noise of one device of each type, biased at the given gate voltages through an ideal sense of the drain current
proc devices::noise_deck {corner gates} {
    variable corners
    variable models
    variable noise_geometry
    variable noise_drain
    lassign $noise_geometry w l
    set settings [dict get $corners $corner]
    dict with settings {}
    set lines [list [header "flicker noise of nfet_01v8_lvt and pfet_01v8_lvt at corner $corner" [section $process $cap] $temp 1]]
    lappend lines "Vdd vdd 0 $vdd" \
        "Vgn gn 0 dc [number [dict get $gates nfet]] ac 1" "Vdn dn 0 dc $noise_drain" \
        "Xn dn gn 0 0 [dict get $models nfet] w=$w l=$l nf=1" "Hn outn 0 Vdn 1" \
        "Vgp gp vdd dc -[number [dict get $gates pfet]] ac 1" "Vdp dp vdd dc -$noise_drain" \
        "Xp dp gp vdd vdd [dict get $models pfet] w=$w l=$l nf=1" "Hp outp 0 Vdp 1"
    lappend lines .control "set width=400" op
    foreach device {nfet pfet} letter {n p} {
        lappend lines "let gm_$letter = @m.x$letter.[instance $device]\[gm\]" \
            "let id_$letter = abs(@m.x$letter.[instance $device]\[id\])"
    }
    lappend lines "print gm_n id_n gm_p id_p"

    # Step back to each spectrum, because a noise run ends in its plot of integrated noise
    lappend lines "noise v(outn) vgn dec 10 10 10meg" "setplot previous" "let noise_n = inoise_spectrum" "print noise_n" \
        "noise v(outp) vgp dec 10 10 10meg" "setplot previous" "let noise_p = inoise_spectrum" "print noise_p" .endc .end
    return [join $lines \n]\n
}

# Flicker coefficient from an input-referred spectrum: the excess over white noise at 1 kHz, times f, W and L
proc devices::flicker_fit {frequencies spectrum w l} {
    set power [dict create]
    foreach wanted {100 1e3 1e6 1e7} {
        set index -1
        foreach frequency $frequencies density $spectrum {
            incr index
            if {abs($frequency / $wanted - 1) < 1e-6} {
                dict set power $wanted [expr {$density ** 2}]
                break
            }
        }
        if {![dict exists $power $wanted]} {
            fail "the noise run has no point at $wanted Hz"
        }
    }

    # Fit A / f^slope + white through 100 Hz, 1 kHz and 10 MHz, because the flicker part still shows at 10 MHz
    set white [dict get $power 1e7]
    for {set round 0} {$round < 50} {incr round} {
        set low [expr {[dict get $power 100] - $white}]
        set excess [expr {[dict get $power 1e3] - $white}]
        if {$excess <= 0 || $low <= $excess} {
            fail "the noise at 100 Hz and 1 kHz is no flicker noise over a white part of $white V2/Hz"
        }
        set slope [expr {log10($low / $excess)}]
        set next [expr {[dict get $power 1e7] - $excess * 1e-4 ** $slope}]
        set step [expr {abs($next - $white)}]
        set white $next
        if {$step < 1e-9 * $white} break
    }
    if {$white <= 0 || $step >= 1e-9 * $white} {
        fail "the noise does not fit a flicker and a white part"
    }

    # Check the fit at 1 MHz
    set fitted [expr {$excess * 1e-3 ** $slope + $white}]
    if {abs($fitted / [dict get $power 1e6] - 1) > 0.01} {
        fail "the flicker fit gives $fitted V2/Hz at 1 MHz where the run gave [dict get $power 1e6] V2/Hz"
    }
    dict create kv [expr {$excess * 1e3 * $w * $l}] white $white slope $slope
}

proc devices::flicker_records {corner vectors} {
    variable noise_geometry
    variable extra
    lassign $noise_geometry w l
    set frequencies [vector $vectors frequency]
    set result {}
    foreach device {nfet pfet} letter {n p} {
        set gm [vector $vectors gm_$letter 1]
        set id [vector $vectors id_$letter 1]
        set fit [flicker_fit $frequencies [vector $vectors noise_$letter [llength $frequencies]] $w $l]
        dict set extra flicker $device $corner [dict merge $fit [dict create gm_id [expr {$gm / $id}]]]
        lappend result [record flicker device $device l $l w $w corner $corner id [number $id] kv [number [dict get $fit kv]]]
    }
    return $result
}

# Runs

# Start ngspice on each deck, at most a few at once, and call each job's handler with its printed vectors
proc devices::run_jobs {jobs} {
    variable folder
    variable parallel
    variable queue $jobs
    variable running [dict create]
    variable event
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    try {
        while {[llength $queue] || [dict size $running]} {
            while {[dict size $running] < $parallel && [llength $queue]} {
                set queue [lassign $queue job]
                lassign $job name text handler
                write_file $name.sp $text
                set channel [open |[list ngspice -b $name.sp 2> $name.err] r]
                fconfigure $channel -blocking 0
                dict set running $channel [dict create name $name handler $handler output "" start [clock milliseconds]]
                fileevent $channel readable [list devices::collect $channel]
                puts "devices: started $name"
            }
            vwait devices::event
            lassign $event channel status
            set job [dict get $running $channel]
            dict unset running $channel
            set name [dict get $job name]
            write_file $name.log [dict get $job output]
            if {$status != 0} {
                fail "ngspice ended with status $status on $name.sp, see $folder/$name.log and $name.err"
            }
            check_run $name.sp "[read_text $name.err]\n[dict get $job output]"
            puts "devices: finished $name in [format %.1f [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]] s"
            {*}[dict get $job handler] [parse_table [dict get $job output]]
        }
    } finally {
        cd $here
    }
}

# Fail on any complaint of ngspice, since a run in batch mode carries on after most of them
proc devices::check_run {deck text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error|aborted|not available|singular|too small|no convergence} $line]} {
            fail "ngspice reported on $deck: $line"
        }
    }
}

proc devices::collect {channel} {
    variable running
    dict with running $channel {
        append output [::read $channel]
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        }
        set devices::event [list $channel $status]
    }
}

# Handlers, which queue the runs that need the sweep of their corner

proc devices::after_sweep {corner vectors} {
    variable results
    variable queue
    variable pairs
    variable width
    variable target
    variable noise_corners
    variable noise_geometry
    variable noise_drain
    dict set results points $corner [sweep_points $corner $vectors]
    dict set results body $corner [body_records $corner $vectors]
    dict set results mim $corner [mim_record $corner $vectors]
    index [concat {*}[dict values [dict get $results points]]]

    if {$corner eq "tt"} {
        foreach device {nfet pfet} {
            set currents [lmap geometry $pairs {
                lassign $geometry w l
                expr {[dict get [at $device $l tt 0.3 $target] id_um] * $w}
            }]
            dict set results currents $device $currents
            lappend queue [list mismatch_$device [mismatch_deck $device $currents] [list devices::after_mismatch $device $currents]]
        }
    }
    if {$corner in $noise_corners} {
        set l [lindex $noise_geometry 1]
        set gates [dict create]
        foreach device {nfet pfet} {
            dict set gates $device [dict get [at $device $l $corner $noise_drain $target] vgs]
        }
        lappend queue [list noise_$corner [noise_deck $corner $gates] [list devices::after_noise $corner]]
    }
}

proc devices::after_mismatch {device currents vectors} {
    variable results
    dict set results mismatch $device [mismatch_records $device $currents $vectors]
}

proc devices::after_noise {corner vectors} {
    variable results
    dict set results flicker $corner [flicker_records $corner $vectors]
}

# Outputs

proc devices::data_text {run} {
    variable corners
    variable noise_corners
    set lines [list "# Generated by analysis/devices.tcl, do not edit. $run" \
        "# Records: corner, point (gate sweeps), body (thresholds with the source above the body), mismatch, flicker and mim,\
            each a Tcl list of a kind and key value pairs"]
    dict for {name settings} $corners {
        lappend lines [record corner name $name {*}$settings]
    }
    dict for {name settings} $corners {
        lappend lines {*}[dict get $devices::results points $name]
    }
    dict for {name settings} $corners {
        lappend lines {*}[dict get $devices::results body $name]
    }
    foreach device {nfet pfet} {
        lappend lines {*}[dict get $devices::results mismatch $device]
    }
    foreach corner $noise_corners {
        lappend lines {*}[dict get $devices::results flicker $corner]
    }
    dict for {name settings} $corners {
        lappend lines [dict get $devices::results mim $name]
    }
    return [join $lines \n]\n
}

proc devices::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc devices::point {device l corner vds vov} {
    variable sweeps
    foreach point [dict get $sweeps [sweep_key $device $l $corner $vds]] {
        if {abs([dict get $point vov] - $vov) < 1e-6} {
            return $point
        }
    }
    fail "no point of $device at L $l, corner $corner, Vds $vds and overdrive $vov"
}

proc devices::body {device l corner vsb} {
    variable results
    foreach item [dict get $results body $corner] {
        set values [lrange $item 1 end]
        if {[dict get $values device] eq $device && abs([dict get $values l] - $l) < 1e-6 && abs([dict get $values vsb] - $vsb) < 1e-6} {
            return $values
        }
    }
    fail "no body record of $device at L $l, corner $corner and Vsb $vsb"
}

# Kit's threshold mismatch coefficient of one device, in V um
proc devices::kit_mismatch {device} {
    set text [read_text [file join [file dirname $devices::kit] continuous models_global.spice]]
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${device}_01v8_lvt\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]} {
        fail "the kit gives no sw_mm_vth0 for ${device}_01v8_lvt"
    }
    return $value
}

proc devices::guide_text {run seconds} {
    variable corners
    variable lengths
    variable models
    variable pairs
    variable samples
    variable seeds
    variable target
    variable noise_geometry
    variable noise_drain
    variable found
    variable extra
    variable caps
    variable results
    variable bodies
    lassign $noise_geometry noise_w noise_l
    set corner_names [dict keys $corners]
    set text "<!-- Generated by analysis/devices.tcl, do not edit. $run -->
# Device characterisation

PIPLA's analog circuits use two transistors, nfet_01v8_lvt and pfet_01v8_lvt, with L of at least 0.35 um, and the capacitor cap_mim_m3_1.
This page gives their figures from the kit's own models (the combined library of the SKY130 PDK, run with ngspice).
The same figures are in analysis/devices.txt, one record a line, which the hand calculations read with `devices::read` and `devices::at`.

## Regenerating

You regenerate this page and analysis/devices.txt with `make analysis/devices.txt` (or `tclsh analysis/devices.tcl`).
The script writes its decks, logs and .spiceinit into build/devices and runs at most three ngspice processes at once, each with one thread.
The run of this page took [format %.1f $seconds] s of wall time.
When you source analysis/devices.tcl from another script, it only defines its procedures and runs nothing.

## What was run

Each device is a single transistor of W = 10 um and nf = 1, with source and body at its rail.
For every corner, one deck holds both devices at |Vds| = 0.3 V and 0.75 V and at L = 0.35, 0.5, 0.7 and 1.0 um.
The deck first finds each threshold with an operating point (the model's own vth), then sweeps |Vgs| - Vth from -0.1 V to +0.4 V in steps of 25 mV.
The same deck holds a second set of devices at |Vds| = 0.3 V with the source [join $bodies { V and }] V from the body, whose threshold alone it reads (Body effect, below).
Drain and source areas are left at zero, so the gate figures hold no junction capacitance.
In all, a run has eleven ngspice decks: one sweep deck a corner, one mismatch deck a device type, and one noise deck each for tt and ss.

The model reports its intrinsic cgg and cgd apart from the overlap capacitance (cgso, cgdo, cgbo).
The gate capacitance given here is the sum of both, which is what an AC measurement at the gate sees, so fT = gm / (2 pi Cgg) is not inflated by the missing overlap.
Cgd is the overlap cgdo plus the intrinsic part.

[table {Corner Process {Vdd (V)} {Temperature (C)} Capacitors} [lmap name $corner_names {
    set settings [dict get $corners $name]
    list $name [dict get $settings process] [dict get $settings vdd] [dict get $settings temp] [dict get $settings cap]
}]]

The kit pairs its high and low capacitor files only with typical transistors.
For ss, ff, ss_low_rc and ff_high_rc the script takes the section of the process and swaps parameters_cap_nom, parameters_res_nom and res_typical__cap_typical for the high or low files, with resistance moving with capacitance as in the sign-off corners.
Resistance changes none of the figures on this page.
"

    # Thresholds
    set shift 0.0
    dict for {device model} $models {
        foreach corner $corner_names {
            foreach l $lengths {
                set shift [expr {max($shift, abs([dict get $found $device $corner 0.3 $l] - [dict get $found $device $corner 0.75 $l]))}]
            }
        }
    }
    append text "\n## Threshold voltage\n
The table gives the magnitude of the model's own vth in V, from the operating point at |Vgs| = 0.45 V and |Vds| = 0.3 V that precedes each sweep.
At |Vds| = 0.75 V the model's vth differs from these by at most [format %.2f [expr {$shift * 1000}]] mV, so its DIBL term is negligible at these lengths.
The drain current still rises with Vds (through channel-length modulation), which gm/gds shows.
"
    dict for {device model} $models {
        append text "\n### ${device}_01v8_lvt\n\n"
        set rows {}
        foreach l $lengths {
            set row [list $l]
            foreach corner $corner_names {
                lappend row [format %.3f [dict get $found $device $corner 0.3 $l]]
            }
            lappend rows $row
        }
        append text [table [concat {{L (um)}} $corner_names] $rows] \n
    }

    # Body effect
    append text "\n## Body effect\n
A switch or cascode whose source sits above its rail has a higher threshold than the sweeps give.
The table gives the magnitude of the model's own vth in V with the source [join $bodies { V and }] V from the body (Vsb, toward VDD for the pfet), at |Vgs| = 0.45 V and |Vds| = 0.3 V, and the threshold at Vsb = 0 is that of the table above.
The hand analysis interpolates linearly in Vsb between the three.
"
    dict for {device model} $models {
        append text "\n### ${device}_01v8_lvt\n\n"
        set rows {}
        foreach l $lengths {
            foreach vsb $bodies {
                set row [list $l $vsb]
                foreach corner $corner_names {
                    lappend row [format %.3f [dict get [body $device $l $corner $vsb] vth]]
                }
                lappend rows $row
            }
        }
        append text [table [concat {{L (um)} {Vsb (V)}} $corner_names] $rows] \n
    }

    # Design points
    set highest [tcl::mathfunc::max {*}[lmap l $lengths {dict get [point pfet $l tt 0.3 -0.1] gm_id}]]
    append text "\n## Design points at tt
\nValues at gm/Id = 10, 15 and 20 per V, |Vds| = 0.3 V, interpolated between sweep points with `devices::at`.
A dash marks a gm/Id that the sweep does not reach. The pfet's gm/Id stays under [format %.1f $highest] per V even at Vov = -0.1 V, so a pfet at 15 per V runs close to its threshold.\n\n"
    set rows {}
    dict for {device model} $models {
        foreach l $lengths {
            foreach gm_id {10 15 20} {
                if {[catch {at $device $l tt 0.3 $gm_id} values]} {
                    lappend rows [list $device $l $gm_id - - - - -]
                    continue
                }
                lappend rows [list $device $l $gm_id [format %.3f [dict get $values vov]] \
                    [format %.1f [dict get $values gm_gds]] [format %.2f [dict get $values ft_ghz]] \
                    [format %.3g [expr {[dict get $values id_um] * 1e6}]] [format %.3f [dict get $values vdsat]]]
            }
        }
    }
    append text [table {Device {L (um)} {gm/Id (1/V)} {Vov (V)} gm/gds {fT (GHz)} {Id/W (uA/um)} {Vdsat (V)}} $rows] \n

    # Sweeps
    append text "\n## Sweeps\n
Selected points of the gate sweeps at |Vds| = 0.3 V follow, and analysis/devices.txt holds every point at both drain voltages.
Vov is |Vgs| - Vth, and Id/W is the drain current per um of width.
Vgs is given at the terminals. The model's internal vgs is lower by the drop over its source diffusion resistance, which stays under 3 mV in these sweeps.
"
    dict for {device model} $models {
        foreach corner $corner_names {
            append text "\n### ${device}_01v8_lvt at $corner\n\n"
            set rows {}
            foreach l $lengths {
                foreach vov {-0.05 0 0.05 0.1 0.2 0.3} {
                    set values [point $device $l $corner 0.3 $vov]
                    lappend rows [list $l $vov [format %.3f [dict get $values vgs]] [format %.1f [dict get $values gm_id]] \
                        [format %.1f [dict get $values gm_gds]] [format %.2f [dict get $values ft_ghz]] \
                        [format %.3g [expr {[dict get $values id_um] * 1e6}]]]
                }
            }
            append text [table {{L (um)} {Vov (V)} {Vgs (V)} {gm/Id (1/V)} gm/gds {fT (GHz)} {Id/W (uA/um)}} $rows] \n
        }
    }

    # Mismatch
    foreach device {nfet pfet} {
        set follow($device) [mean [lmap geometry $pairs {
            lassign $geometry w l
            expr {abs([dict get $extra mismatch $device $w $l slope])}
        }]]
    }
    append text "\n## Mismatch\n
Each figure is the standard deviation of the Vgs difference of $samples pairs of equal diode-connected devices at tt, drawn from the kit's tt_mm section.
All pairs of one device type are in one deck with one seed (seed [dict get $seeds nfet] for nfet and [dict get $seeds pfet] for pfet), so every instance draws its own threshold shift.
The script reads the drawn shift (delvto) of every instance and fails unless all of them differ and the two sides of the pairs are uncorrelated (|r| at most 0.5).
Each pair runs at the current where gm/Id is $target per V at its L (tt, |Vds| = 0.3 V).
The kit's model varies only the threshold (its delvto term), not the current factor, so the hand value of A_VT is sqrt(2) times the kit's sw_mm_vth0 coefficient.
The column of drawn shifts gives the standard deviation of the delvto difference of the same pairs, and the next columns give how far Vgs moves per volt of drawn shift (fitted over the pairs) and the correlation of the two sides.
Vgs follows the shift by [format %.2f $follow(nfet)] V per V for the nfet but only by [format %.2f $follow(pfet)] V per V for the pfet, so the pfet's A_VT comes out below the kit's figure by that factor.
This run does not find out which part of the pfet model takes up the rest of the shift.
Neither device has a current factor mismatch that would add to the threshold mismatch.
With $samples pairs, a standard deviation has a sampling error of about 13%.

"
    set rows {}
    foreach device {nfet pfet} {
        set coefficient [kit_mismatch $device]
        foreach item [dict get $results mismatch $device] {
            set values [lrange $item 1 end]
            set w [dict get $values w]
            set l [dict get $values l]
            set sigma [dict get $values sigma_mv]
            set details [dict get $extra mismatch $device $w $l]
            lappend rows [list $device $w $l [format %.3g [expr {[dict get $values id] * 1e6}]] [format %.2f $sigma] \
                [format %.2f [expr {[dict get $details shift_sigma] * 1000}]] \
                [format %.2f [expr {$sigma * sqrt($w * $l)}]] [format %.2f [expr {sqrt(2) * $coefficient * 1000}]] \
                [format %.2f [expr {abs([dict get $details slope])}]] [format %.2f [dict get $details correlation]]]
        }
    }
    append text [table {Device {W (um)} {L (um)} {Id (uA)} {sigma (mV)} {Drawn shifts (mV)} {A_VT (mV um)} {Kit (mV um)} {Vgs per shift} {r of the sides}} $rows] \n

    # Flicker
    append text "\n## Flicker noise
\nThe input-referred gate noise of one device (W = $noise_w um, L = $noise_l um, |Vds| = $noise_drain V) at gm/Id near $target per V comes from a .noise run.
The script fits the power density S(f) at 100 Hz, 1 kHz and 10 MHz with a flicker part A / f^slope and a white part, and checks the fit against the run at 1 MHz (within 1%).
The flicker part at 1 kHz times 1 kHz, W and L is kv, so that S(f) = kv / (W L f) near 1 kHz.
Note that the kit's flicker exponent is not 1 (the model sets ef = 1.2 for the nfet and 0.88 for the pfet, which the slope column shows), so kv holds only near 1 kHz and you must use the slope further away.

"
    set rows {}
    foreach corner [dict keys [dict get $results flicker]] {
        foreach item [dict get $results flicker $corner] {
            set values [lrange $item 1 end]
            set device [dict get $values device]
            set details [dict get $extra flicker $device $corner]
            lappend rows [list $device $corner [format %.3g [expr {[dict get $values id] * 1e6}]] [format %.1f [dict get $details gm_id]] \
                [format %.3g [dict get $values kv]] [format %.3g [dict get $details white]] [format %.2f [dict get $details slope]]]
        }
    }
    append text [table {Device Corner {Id (uA)} {gm/Id (1/V)} {kv (V2 um2)} {White (V2/Hz)} Slope} $rows] \n

    # Capacitors
    lassign $caps first second
    append text "\n## MIM capacitor
\nThe model of cap_mim_m3_1 is C = Ca (W + dW)(L + dW), with Ca and dW set by the corner's capacitor file.
The script simulates two capacitors of equal area ([join $first { x }] um and [join $second { x }] um) at 1 MHz, so that the difference gives the perimeter capacitance Ca dW / 2 and the area term follows.
The model's constant Ca dW^2 (under 0.1 fF) is not in either figure.

"
    set rows {}
    foreach corner $corner_names {
        set values [lrange [dict get $results mim $corner] 1 end]
        lappend rows [list $corner [dict get $corners $corner cap] [format %.3f [expr {[dict get $values cap_area] * 1e15}]] \
            [format %.4f [expr {[dict get $values cap_perim] * 1e15}]]]
    }
    append text [table {Corner Capacitors {Area (fF/um2)} {Perimeter (fF/um)}} $rows] \n
    return $text
}

proc devices::main {} {
    variable root
    variable corners
    variable results [dict create]
    variable kit
    if {![file readable $kit]} {
        fail "cannot read the kit's library $kit"
    }
    if {[catch {exec ngspice --version} version] || ![regexp {ngspice-(\d+)} $version -> major]} {
        fail "ngspice does not run: $version"
    }
    if {$major != 45} {
        fail "ngspice 45 is needed, found ngspice-$major"
    }
    set start [clock milliseconds]
    set run "Run of [clock format [clock seconds] -format %Y-%m-%d]: tclsh analysis/devices.tcl[expr {[info exists ::env(MAKELEVEL)] ? " (from make)" : ""}]."

    # Sweep every corner, tt and ss first so that their follow-up runs start early
    set jobs {}
    foreach corner [dict keys $corners] {
        lappend jobs [list sweep_$corner [sweep_deck $corner] [list devices::after_sweep $corner]]
    }
    run_jobs $jobs
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Write both files, then read the data back through the checking reader
    set data [write_file [file join $root analysis devices.txt] [data_text $run]]
    set records [read $data]
    write_file [file join $root doc devices.md] [guide_text $run $seconds]
    puts "devices: wrote [llength $records] records to analysis/devices.txt and doc/devices.md in [format %.1f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {devices::main} message]} {
        puts stderr $message
        exit 1
    }
}
