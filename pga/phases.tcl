# PGA phase generator

namespace eval pga {
    # Delay pairs of the two feedback chains and of phase 1e's lead
    variable phase_pairs [dict create back1 5 back2 3 lead 3]

    # Bench loads: the switch gates on each net of the top cell (about 100 fF on PH1, 130 fF on PH1B, 25 fF on PH1E
    # and PH1EB), the feedback switches taken as equal to the sampling switches, with as much again for wiring
    variable phase_loads [dict create PH1 200f PH1B 200f PH2 200f PH2B 200f PH1E 50f PH1EB 50f]
}

# Sized gates, each a base gate with every device repeated as fingers
proc pga::phase_gates {} {
    variable gate_pl
    set cells [dict create]
    foreach size {4 8} {
        dict set cells pga_inv_x$size [subckt pga_inv_x$size [concat \
            [fingers N $size n Y A VSS VSS 0.42 0.35] \
            [fingers P $size p Y A VDD VDD 1.0 $gate_pl]]]
    }
    dict set cells pga_nand2_x4 [subckt pga_nand2_x4 [concat \
        [fingers N1 4 n Y A M VSS 0.84 0.35] \
        [fingers N2 4 n M B VSS VSS 0.84 0.35] \
        [fingers P1 4 p Y A VDD VDD 1.0 $gate_pl] \
        [fingers P2 4 p Y B VDD VDD 1.0 $gate_pl]]]
    dict set cells pga_nor2_x2 [subckt pga_nor2_x2 [concat \
        [fingers N1 2 n Y A VSS VSS 0.42 0.35] \
        [fingers N2 2 n Y B VSS VSS 0.42 0.35] \
        [fingers P1 2 p M A VDD VDD 2.0 $gate_pl] \
        [fingers P2 2 p Y B M VDD 2.0 $gate_pl]]]
    return $cells
}

# Delay pairs: a small inverter into a fourfold one, so that each pair is slow and does not invert
proc pga::delay_pairs {prefix from to count} {
    set lines {}
    set net $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${prefix}_$i"}]
        lappend lines [gate pga_inv ${prefix}S$i $net ${prefix}_${i}B]
        lappend lines [gate pga_inv_x4 ${prefix}L$i ${prefix}_${i}B $next]
        set net $next
    }
    return $lines
}

# Non-overlapping phases from CLK, held in phase 1 while RUN is low
proc pga::phases {} {
    variable phase_pairs
    set lines {}

    # Arm while CLK is low and RUN high; RUN low disarms at once
    lappend lines [gate pga_inv CI CLK CLKB]
    lappend lines [gate pga_nand2 AS RUN CLKB SETB]
    lappend lines [gate pga_nand2 AQ SETB ARMB ARM]
    lappend lines [gate pga_nand2 AB RUN ARM ARMB]

    # Request phase 2 while CLK is high and armed
    lappend lines [gate pga_nor2 GO CLKB ARMB GO]
    lappend lines [gate pga_inv GI GO GOB]

    # Hold each request off until the other phase has fallen through its feedback chain
    lappend lines [gate pga_nor2 S1 GO BACK2 SAMPLE]
    lappend lines [gate pga_nor2 S2 GOB BACK1 AMPLIFY]

    # Phase 1 from the late end of the lead pairs, phase 1e from both ends
    lappend lines [gate pga_inv E1 SAMPLE SAMPLEB]
    lappend lines [gate pga_inv_x4 E2 SAMPLEB EARLY]
    lappend lines [gate pga_inv E3 EARLY EARLYB]
    lappend lines {*}[delay_pairs LD EARLY LATE [dict get $phase_pairs lead]]
    lappend lines [gate pga_inv_x4 L1 LATE LATEB]

    # Drive each output and its complement side by side, one stage against two, so that they cross together
    lappend lines [gate pga_nand2_x4 OB LATE VDD PH1B]
    lappend lines [gate pga_inv_x8 OO LATEB PH1]
    lappend lines [gate pga_nand2 EB LATE EARLY PH1EB]
    lappend lines [gate pga_nor2_x2 EO LATEB EARLYB PH1E]

    # Phase 2
    lappend lines [gate pga_inv A1 AMPLIFY AMPLIFYB]
    lappend lines [gate pga_inv_x4 A2 AMPLIFYB DRIVE]
    lappend lines [gate pga_inv_x4 A3 DRIVE DRIVEB]
    lappend lines [gate pga_nand2_x4 TB DRIVE VDD PH2B]
    lappend lines [gate pga_inv_x8 TO DRIVEB PH2]

    # Feed back from the driven outputs
    lappend lines {*}[delay_pairs FA PH1 BACK1 [dict get $phase_pairs back1]]
    lappend lines {*}[delay_pairs FB PH2 BACK2 [dict get $phase_pairs back2]]
    return [subckt pga_phases $lines]
}

# Control lines that measure both gaps and phase 1e's lead after a transient, in the cycle that follows a time
# inside a sample phase; without that time, in the run's last cycle of each edge.
# Keep the time step tight (trtol=1 with steps of 1 ns at most, or steps of 20 ps), because the default tolerance
# with steps of up to 1 ns reads each gap 0.15 ns long at tt, and a step of 0.5 ns alone lengthens the gaps by up to 0.7 ns.
proc pga::phase_lines {{from ""} {ph1 ph1} {ph2 ph2} {ph1e ph1e} {supply vdd}} {
    set lines [list "echo" "let phase_half = v($supply)\[length(v($supply)) - 1\] / 2"]
    if {$from eq ""} {
        lappend lines "* Start 20 ns before the last fall of each phase, inside the same cycle for a gap of either sign" \
            "meas tran phase_last1 when v($ph1)=\$&phase_half fall=last" "meas tran phase_last2 when v($ph2)=\$&phase_half fall=last" \
            "let phase_from1 = phase_last1 - 20e-9" "let phase_from2 = phase_last2 - 20e-9"
        set starts [list "\$&phase_from1" "\$&phase_from2" "\$&phase_from1"]
    } else {
        set starts [list $from $from $from]
    }
    foreach {figure trigger target edge} [list gap_rise $ph1 $ph2 rise gap_fall $ph2 $ph1 rise lead_1e $ph1e $ph1 fall] start $starts {
        lappend lines "meas tran phase_$figure trig v($trigger) val=\$&phase_half td=$start fall=1 targ v($target) val=\$&phase_half td=$start $edge=1" \
            "let ${figure}_ns = phase_$figure * 1e9" "echo \"${figure}_ns = \$&${figure}_ns\""
    }
    return $lines
}

# Bench of the phase generator alone: RUN released in a sample phase, dropped in an amplify phase, raised in another
proc pga::phase_bench {} {
    variable phase_loads
    set lines [list "* PGA phase generator bench: generated by pga/netlist.tcl, do not edit" ""]
    lappend lines "* Supply, CLK at 10 MHz and RUN" \
        "Vdd vdd 0 {vdd}" "Vclk clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)" \
        "Vrun run 0 pwl(0 0 30n 0 30.2n {vdd} 175n {vdd} 175.2n 0 360n 0 360.2n {vdd})" ""
    set nets [dict create CLK clk RUN run VDD vdd VSS 0]
    foreach port {PH1 PH1B PH1E PH1EB PH2 PH2B} {
        dict set nets $port [string tolower $port]
    }
    lappend lines "* The phase generator and the switch gates that it drives" [inst dut pga_phases $nets]
    dict for {port load} $phase_loads {
        lappend lines "C$port [string tolower $port] 0 $load"
    }
    lappend lines "" "* Tight time-step control: at tt this reads the gaps within 0.01 ns of a run with 20 ps steps, in a fifth of its time" \
        ".option trtol=1" "" ".control" "tran 20p 520n 0 1n" {*}[phase_lines]
    lappend lines "let half = v(vdd)\[length(v(vdd)) - 1\] / 2" \
        "let overlap = vecmax((v(ph1) gt half) * (v(ph2) gt half))" "echo \"phase_overlap = \$&overlap\"" \
        "* From RUN's fall in an amplify phase until the amplify phase after its rise in another" \
        "meas tran held_ph2_max_v max v(ph2) from=185n to=445n" "meas tran held_ph1_min_v min v(ph1) from=185n to=445n" \
        "meas tran phase_drop trig v(run) val=\$&half td=170n fall=1 targ v(ph2) val=\$&half td=170n fall=1" \
        "meas tran phase_first trig v(ph1) val=\$&half td=40n fall=1 targ v(ph2) val=\$&half td=40n rise=1" \
        "let drop_ns = phase_drop * 1e9" "echo \"drop_ns = \$&drop_ns\"" \
        "let first_gap_rise_ns = phase_first * 1e9" "echo \"first_gap_rise_ns = \$&first_gap_rise_ns\"" \
        ".endc" ".end"
    return [join $lines \n]
}

# The bench as a deck of its own, with the kit's section, an optional mismatch seed, and the cells' netlists
proc pga::phase_deck {section vdd temp {seed ""} {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root pga spice]
    }
    set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lines [list "* PGA phase generator bench, $section at $vdd V and $temp C" \
        ".lib [file join $kit sky130A libs.tech combined sky130.lib.spice] $section"]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    foreach cell [concat {pga_inv pga_nand2 pga_nor2} [dict keys [phase_gates]] pga_phases] {
        lappend lines ".include [file join $folder $cell.spice]"
    }
    return [join [concat $lines [lrange [split [phase_bench] \n] 1 end]] \n]
}
