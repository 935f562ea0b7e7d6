# MIM array placement and capacitance against a hand calculation

source [file join $::root prims draw.tcl]

# Centroid of each group's sites, as row and column offsets from the array centre
proc centroids {rows cols groups} {
    set sums [dict create]
    dict for {site group} [draw::centroid $rows $cols $groups] {
        lassign $site r c
        dict lappend sums $group [list [expr {$r - ($rows - 1) / 2.0}] [expr {$c - ($cols - 1) / 2.0}]]
    }
    set result {}
    foreach group [lsort -integer [dict keys $sums]] {
        set points [dict get $sums $group]
        set dr [tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]]
        set dc [tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]]
        lappend result [list [llength $points] [format %.2f [expr {$dr / [llength $points]}]] [format %.2f [expr {$dc / [llength $points]}]]]
    }
    return $result
}

test "the PGA array places every group of even size on the centre" {
    lrange [centroids 4 8 {1 1 2 4 8 16}] 2 end
} -result {{2 0.00 0.00} {4 0.00 0.00} {8 0.00 0.00} {16 0.00 0.00}}
test "the two single units of the PGA array mirror each other through the centre" {
    lassign [centroids 4 8 {1 1 2 4 8 16}] one two
    list [lindex $one 0] [lindex $two 0] [expr {[lindex $one 1] + [lindex $two 1]}] [expr {[lindex $one 2] + [lindex $two 2]}]
} -result {1 1 0.0 0.0}
test "an odd array gives its centre site to a group of odd size" {
    dict get [draw::centroid 3 3 {2 1 6}] {1 1}
} -result 1
test "the Cc array gives each group its own number of units" {
    lmap item [centroids 4 4 {3 2 3 4 4}] {lindex $item 0}
} -result {3 2 3 4 4}

# Hand calculation from the kit's area and perimeter capacitance at the typical corner
set kit [file join $::env(PDK_ROOT) sky130A libs.tech]
proc kit_value {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "$name\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]} {
        error "no $name in $path"
    }
    return $value
}
set rc_file [file join $kit ngspice r+c res_typical__cap_typical__lin.spice]
set area_cap [kit_value $rc_file camimc]
set perimeter_cap [kit_value $rc_file cpmimc]
source [file join $::root prims check.tcl]
set unit [dict get [check::read_sets [file join $::root prims sets.txt]] mim_array_q4 unit]
set hand [expr {2 * ($area_cap * $unit * $unit + $perimeter_cap * 4 * $unit) * 1e15}]
puts "test: hand calculation for group C0 of mim_array_q4: 2 x ($area_cap F/um2 x $unit um x $unit um + $perimeter_cap F/um x [expr {4 * $unit}] um) = [format %.2f $hand] fF"

# Simulate the capacitance of group C0 of one netlist at the typical corner
proc group_cap {netlist} {
    set dir [file join $::scratch mim_cap]
    scratch_file mim_cap/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"
    set deck [scratch_file mim_cap/cap_[file tail $netlist] [join [list \
        "* group capacitance of mim_array_q4" \
        ".lib [file join $::kit combined sky130.lib.spice] tt" \
        ".include $netlist" \
        "X1 top c0 0 0 mim_array_q4" \
        "Vtop top 0 dc 0 ac 1" "Vc0 c0 0 dc 0.75" \
        ".control" "ac lin 1 1meg 1meg" \
        "let cap = mag(i(vc0)) / (2 * pi * 1e6) * 1e15" \
        "echo \"cap_ff = \$&cap\"" ".endc" ".end"] \n]]
    set here [pwd]
    cd $dir
    lassign [run ngspice -b $deck] status output
    cd $here
    if {$status != 0 || ![regexp {cap_ff = (\S+)} $output -> value]} {
        error "ngspice gave no capacitance: $output"
    }
    return $value
}

test "the schematic's group C0 is within 3% of the hand calculation" {
    set simulated [group_cap [file join $::root prims spice mim_array_q4.spice]]
    puts "test: schematic C0 = [format %.2f $simulated] fF"
    expr {abs($simulated / $hand - 1) < 0.03}
} -result 1

test "the extracted group C0 is within 8% of the hand calculation" {
    lassign [run signoff extract signoff/prims.toml mim_array_q4] status output
    if {$status != 0} {error "signoff extract failed: $output"}
    set simulated [group_cap [file join $::root build extracted mim_array_q4.spice]]
    puts "test: extracted C0 = [format %.2f $simulated] fF"
    expr {abs($simulated / $hand - 1) < 0.08}
} -result 1
