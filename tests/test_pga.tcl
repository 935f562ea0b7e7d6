# PGA schematic: the loop bench's servo point against a transient of the top cell

source [file join $::root pga netlist.tcl]

# Deck header: the kit's mismatch models with one fixed seed, and every cell the top cell uses
proc pga_header {title seed} {
    set lines [list "* $title" ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt_mm" ".option seed=$seed"]
    foreach cell {mirror_p042x4r161248 mirror_n2x1r1222 mirror_p55x1r221 switch_n05p1 switch_n1p2 switch_n2p4 switch_n1p2u switch_n07p14 switch_n1p2x2 switch_n1p2x4 switch_n1p2x8 switch_n1p2x16 mos_p4x035f2 mos_p4x035f3 mos_p4x035f4 switch_n07p56x2 switch_n07p56x3 switch_n07p56x4 mim_array_pga pair_n2x07f4} {
        lappend lines ".include [file join $::root prims spice $cell.spice]"
    }
    foreach cell [dict keys [pga::cells]] {
        lappend lines ".include [file join $::root pga spice $cell.spice]"
    }
    lappend lines ".param vdd=1.5"
    return $lines
}

# Run a deck in the scratch folder and return its "name = value" figures
proc pga_run {name text} {
    lassign [run_ngspice pga $name $text] status output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([\w()]+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    if {$status != 0 || ![dict size $figures]} {
        error "ngspice failed on $name: [string range $output end-600 end]"
    }
    return $figures
}

# Instances of the top cell without the control and the ROM stand-in, nets in lower case. The phase generator comes
# last, so that every other device takes the same mismatch draw of the seed as in the loop bench, which holds the
# same instances in the same order before its second sampling network
proc pga_running_instances {} {
    set lines {}
    set last {}
    foreach {name cell nets} [pga::top_instances {core {SP SPX}}] {
        if {$name in {control rom}} {
            continue
        }
        if {$name eq "phases"} {
            set last [pga::inst $name $cell [pga::bench_nets $nets]]
        } else {
            lappend lines [pga::inst $name $cell [pga::bench_nets $nets]]
        }
    }
    return [concat $lines [list $last]]
}

# Transient of the top cell's analog cells, decoder and phase generator, as the control leaves them after a wake:
# RUN high, no preset, the code and the loop bench's trim; CLK at 10 MHz and zero input, both CMFB nets started at
# the loop bench's guesses of their operating points. The held outputs at the end of the 30th amplify phase
proc pga_held {code seed} {
    set lines [pga_header "pga held outputs, code $code" $seed]
    lappend lines "Vdd vdd 0 {vdd}" "Vcms vcms 0 0.75" "Rcm vcms vcm 500" "Vinp inp 0 0.75" "Vinn inn 0 0.75" \
        "Vclk clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)" "Vpd pd 0 0" "Vrun run 0 {vdd}" "Vpre cmfb_preset 0 0" \
        "CLP outp 0 1p" "CLN outn 0 1p"
    foreach index {0 1 2} {
        lappend lines "Vc$index code$index 0 [expr {(($code >> $index) & 1) * 1.5}]"
    }
    set trim [dict get [pga::loop_trim] trim]
    foreach index {0 1 2 3} {
        lappend lines "Vt$index trim$index 0 [expr {(($trim >> $index) & 1) * 1.5}]"
    }
    lappend lines {*}[pga_running_instances] [pga_offset_line] ".ic v(cmfb1)=0.61 v(cmfb2)=0.84" \
        ".control" "tran 0.5n 3000n" \
        "meas tran held_p find v(outp) at=2998n" "meas tran held_n find v(outn) at=2998n" \
        "meas tran before_p find v(outp) at=2898n" "meas tran before_n find v(outn) at=2898n" ".endc" ".end"
    set figures [pga_run held$code [join $lines \n]]
    puts "test: code $code held outputs [format %.4f [dict get $figures held_p]] V and [format %.4f [dict get $figures held_n]] V"
    return $figures
}

# Bench-only offset of 2 mV in series with the op-amp's positive input, the same in both decks, so that the outputs
# part by about 68 mV at code 5 with the right servo and by about 2 mV with a servo of gain 1
proc pga_offset_line {} {
    return "Voffset spx sp dc 2m"
}

# The loop bench's operating point with its servos, at one code and a chosen servo gain, with the offset
proc pga_servo {code seed {beta ""}} {
    set bench [pga::loop_bench]
    set netlist [string range $bench [string first "\n" $bench] [string first ".control" $bench]-1]
    set count [regsub -line {^(Xcore) sp } $netlist {\1 spx } netlist]
    if {$count != 1} {
        error "the loop bench has $count op-amp instances on sp"
    }
    append netlist \n[pga_offset_line]\n
    if {$beta eq ""} {
        set beta [expr {(32 >> $code) * 0.1 / (3.2 + 0.22)}]
    }
    set lines [pga_header "pga servo point, code $code" $seed]
    lappend lines $netlist ".control" \
        "alter vs0 dc = [expr {$code % 2}]" "alter vs1 dc = [expr {($code / 2) % 2}]" "alter vs2 dc = [expr {$code / 4}]" \
        "alter vbeta dc = $beta" "op" "print v(corep) v(coren)" ".endc" ".end"
    set figures [pga_run servo$code [join $lines \n]]
    puts "test: code $code servo point [format %.4f [dict get $figures v(corep)]] V and [format %.4f [dict get $figures v(coren)]] V with servo gain [format %.4f $beta]"
    return $figures
}

# Both outputs within 5 mV of each other's point, after the transient has stopped moving
proc pga_agree {held servo} {
    if {abs([dict get $held held_p] - [dict get $held before_p]) > 0.5e-3 || abs([dict get $held held_n] - [dict get $held before_n]) > 0.5e-3} {
        error "the transient has not settled by its last cycle"
    }
    set gap_p [expr {abs([dict get $held held_p] - [dict get $servo v(corep)])}]
    set gap_n [expr {abs([dict get $held held_n] - [dict get $servo v(coren)])}]
    puts "test: gaps [format %.2f [expr {$gap_p * 1e3}]] mV and [format %.2f [expr {$gap_n * 1e3}]] mV"
    expr {$gap_p < 5e-3 && $gap_n < 5e-3}
}

# With ngspice's default tolerances the transient's output common mode jumps by up to 3 mV from cycle 24 on (former
# switches too); with reltol=1e-4 it stays within 0.15 mV over cycles 19 to 30 at code 0, but the transient takes
# twice as long, so a case that meets the jumps stays a listed miss
set unsettled "the held transient at default tolerances moves by more than 0.5 mV between its last two cycles, from integration error (common mode within 0.15 mV over cycles 19 to 30 at code 0 with reltol=1e-4, scratch run of 2026-12-25 on commit 22885db)"
set seed 1
foreach code {0 5} {
    set held($code) [pga_held $code $seed]
    test "the servo point at code $code agrees with the held amplify phase within 5 mV" {
        pga_agree $held($code) [pga_servo $code $seed]
    } -result 1 -miss $unsettled
}
test "a servo of gain 1 at code 5 misses the held amplify phase" {pga_agree $held(5) [pga_servo 5 $seed 1.0]} -result 0 -miss $unsettled
test "a held point that still moves fails" {
    pga_agree [dict replace $held(5) before_p [expr {[dict get $held(5) held_p] + 1e-3}]] [pga_servo 5 $seed]
} -error "the transient has not settled by its last cycle"
