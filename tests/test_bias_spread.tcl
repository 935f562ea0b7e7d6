# Hand spread of the bias reference

source [file join $::root analysis bias_spread.tcl]

# Two netlists of one line a group, as xschem and prims/netlist.tcl write them
proc spread_netlists {name {bias_extra ""} {drop ""}} {
    set lines {}
    foreach {group type w l count} {RPA p 2.2 3.8 2 RPB p 2.2 3.8 4 RPC p 2.2 3.8 3 RNA n 48 0.5 2 RNB n 48 0.5 32
            RNR n 7.14 3.5 1 RND n 1 10 6 RNC n 1 10 3 RPH p 0.42 4 23} {
        if {$group eq $drop} continue
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "X${group}_$i D G S B sky130_fd_pr__${type}fet_01v8_lvt L=$l W=$w nf=1 ad='W * 0.29' mult=1 m=1"
        }
    }
    lappend lines {*}$bias_extra "XPDI PD PDB VDD VSS pga_inv" "XRNK_1 RG RD RK VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1"
    set trim {}
    foreach {slot count} {0 32 1 2 2 4 3 8 4 16} {
        for {set i 1} {$i <= $count} {incr i} {
            lappend trim "XM${slot}_$i D$slot G S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.0"
        }
    }
    lappend trim "XE1 S B B B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.0"
    list [scratch_file spread/$name.spice [join $lines \n]] [scratch_file spread/${name}_trim.spice [join $trim \n]]
}

# Netlists
test "the groups are read with their finger counts, and the trim mirror has 48 fingers on at trim 8" {
    set groups [bias_spread::read_groups {*}[spread_netlists good]]
    list [dict get $groups RNB] [dict get $groups RND] [dict get $groups TRIM] [dict exists $groups RNK]
} -result {{32 nfet 48 0.5} {6 nfet 1 10} {48 pfet 0.42 4.0} 0}
test "a missing netlist fails" {
    bias_spread::read_groups [file join $::scratch spread no.spice] [lindex [spread_netlists missing] 1]
} -error "bias_spread: cannot read *no.spice"
test "a group left out fails" {bias_spread::read_groups {*}[spread_netlists dropped {} RNC]} -error "bias_spread: no device of group RNC *"
test "a device without a plain W fails" {
    bias_spread::read_groups {*}[spread_netlists garbled {"XRPA_9 D G S B sky130_fd_pr__pfet_01v8_lvt L=3.8 W=2.2u nf=1"}]
} -error "bias_spread: * line * has no plain W and L: XRPA_9 *"
test "a group of two finger sizes fails" {
    bias_spread::read_groups {*}[spread_netlists mixed {"XRPA_9 D G S B sky130_fd_pr__pfet_01v8_lvt L=3.8 W=2.4 nf=1"}]
} -error "bias_spread: * group RPA mixes finger sizes"

# Combination of the terms
test "terms of 3 and 4 percent make 5 percent" {format %.6f [bias_spread::combine {{a 30 0.001} {b 40 0.001}}]} -result 0.050000
test "the sign of a sensitivity does not matter" {format %.6f [bias_spread::combine {{a -30 0.001} {b 40 0.001}}]} -result 0.050000
test "no term fails" {bias_spread::combine {}} -error "bias_spread: no term"
test "a garbled term fails" {bias_spread::combine {{a 30 x}}} -error "bias_spread: term a has no sensitivity and sigma *"
test "a term of two fields fails" {bias_spread::combine {{a 30}}} -error "bias_spread: term 'a 30' is not *"

# Agreement
test "spreads a factor 1.5 apart agree, in either order" {list [bias_spread::agree 0.06 0.04] [bias_spread::agree 0.04 0.06]} -result {1 1}
test "spreads just over a factor 1.5 apart disagree, in either order" {
    list [bias_spread::agree 0.0601 0.04] [bias_spread::agree 0.04 0.0601]
} -result {0 0}
test "a spread of zero fails" {bias_spread::agree 0 0.04} -error "bias_spread: spreads must be positive numbers*"
test "a spread that is no number fails" {bias_spread::agree 0.04 nan} -error "bias_spread: spreads must be positive numbers*"

# Device figures
set spread_data [hand::read_devices [file join $::root analysis devices.txt]]
test "past the top of the sweep the square law carries gm/Id and the overdrive on" {
    set top [bias_spread::operating_point $spread_data pfet tt 4.7e-6]
    set far [bias_spread::operating_point $spread_data pfet tt 18.8e-6]
    list [expr {abs([dict get $far gm_id] * 2 / [dict get $top gm_id] - 1) < 0.03}] [expr {abs([dict get $far vov] / 2 / [dict get $top vov] - 1) < 0.03}]
} -result {1 1}
test "a corner without a sweep fails" {bias_spread::operating_point $spread_data pfet nowhere 1e-6} -error "bias_spread: no sweep of pfet *"

# The built cell
test "the hand spread of the built cell at tt lies between 2 and 8 percent, and grows at ff" {
    set groups [bias_spread::read_groups [file join $::root pga spice pga_bias.spice] [file join $::root prims spice mirror_p042x4r161248.spice]]
    set tt [bias_spread::combine [bias_spread::terms $spread_data $groups 9.5e-6 tt]]
    set ff [bias_spread::combine [bias_spread::terms $spread_data $groups 9.5e-6 ff]]
    puts "test: hand sigma/mean [format %.4f $tt] at tt, [format %.4f $ff] at ff"
    list [expr {$tt > 0.02 && $tt < 0.08}] [expr {$ff > $tt}]
} -result {1 1}
