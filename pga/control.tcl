# PGA control logic

namespace eval pga {
    # Words of the ROM stand-in by address. Address 3 sets reserved bit 8, so that the parity check is seen to cover
    # the reserved bits, and address 5 has wrong parity on purpose. An address without a word reads 0x0000, whose parity is wrong.
    variable stub_words {0 0x0045 1 0x0040 2 0x803F 3 0x8145 5 0x8045}

    # Clock period and the release offsets of the wake cases, in ns
    variable control_period 100
    variable release_offsets {0.1 49.9 50.1 99.9}
}

# Gates and the flip-flop

proc pga::nand3 {} {
    variable gate_pl
    return [subckt pga_nand3 [list \
        [fet N1 n Y A M1 VSS 1.26 0.35] \
        [fet N2 n M1 B M2 VSS 1.26 0.35] \
        [fet N3 n M2 C VSS VSS 1.26 0.35] \
        [fet P1 p Y A VDD VDD 1.0 $gate_pl] \
        [fet P2 p Y B VDD VDD 1.0 $gate_pl] \
        [fet P3 p Y C VDD VDD 1.0 $gate_pl]]]
}

proc pga::xor2 {} {
    variable gate_pl
    return [subckt pga_xor2 [list \
        [fet NA n AB A VSS VSS 0.42 0.35] \
        [fet PA p AB A VDD VDD 1.0 $gate_pl] \
        [fet NB n BB B VSS VSS 0.42 0.35] \
        [fet PB p BB B VDD VDD 1.0 $gate_pl] \
        [fet N1 n Y A M1 VSS 0.84 0.35] \
        [fet N2 n M1 B VSS VSS 0.84 0.35] \
        [fet N3 n Y AB M2 VSS 0.84 0.35] \
        [fet N4 n M2 BB VSS VSS 0.84 0.35] \
        [fet P1 p P1 A VDD VDD 2.0 $gate_pl] \
        [fet P2 p Y BB P1 VDD 2.0 $gate_pl] \
        [fet P3 p P2 AB VDD VDD 2.0 $gate_pl] \
        [fet P4 p Y B P2 VDD 2.0 $gate_pl]]]
}

# Rising-edge flip-flop of six NAND3 gates, with active-low set and reset that override the clock
proc pga::dffsr {} {
    set lines {}
    lappend lines [gate pga_nand3 SH SETB RH SN SH]
    lappend lines [gate pga_nand3 SN SH RSTB CLK SN]
    lappend lines [gate pga_nand3 RN SN CLK RH RN]
    lappend lines [gate pga_nand3 RH RN RSTB D RH]
    lappend lines [gate pga_nand3 Q SETB SN QB Q]
    lappend lines [gate pga_nand3 QB Q RN RSTB QB]
    return [subckt pga_dffsr $lines]
}

# Control cell

proc pga::control {} {
    set lines {}

    # Buffer the clock and PD; every flip-flop takes CLKB, so it changes at the falling edge of CLK.
    # PDB drives about 35 set and reset inputs, hence the fourfold inverter.
    lappend lines [gate pga_inv CKI CLK CLKB]
    lappend lines [gate pga_inv CKO CLKB CK]
    lappend lines [gate pga_inv_x4 PDI PD PDB]
    lappend lines [gate pga_inv PDO PDB PDS]

    # Synchronize the release of PD; PD sets both stages at once, without a clock
    lappend lines [gate pga_dffsr SYNC1 PDS CLKB PDB VDD SYNC1 SYNC1B]
    lappend lines [gate pga_dffsr SYNC2 SYNC1 CLKB PDB VDD SYNC2 SYNC2B]

    # Start the first read at the edge that releases the second stage
    lappend lines [gate pga_nor2 STN SYNC2B SYNC1 START]
    lappend lines [gate pga_dffsr READ1 START CLKB VDD PDB READ1 READ1B]

    # Read once more on a parity error, else go on to the CMFB preset
    lappend lines [gate pga_nor2 RRN READ1B PARITY REREAD_NEXT]
    lappend lines [gate pga_dffsr READ2 REREAD_NEXT CLKB VDD PDB READ2 READ2B]
    lappend lines [gate pga_nand2 PGN READ1 PARITY PRESET_GOOD]
    lappend lines [gate pga_nand2 PNX PRESET_GOOD READ2B PRESET_NEXT]
    lappend lines [gate pga_dffsr PRESET PRESET_NEXT CLKB VDD PDB PRESET PRESETB]

    # Release the phase generator after the preset and hold it released until PD
    lappend lines [gate pga_nand2 RNX PRESETB RUNB RUN_NEXT]
    lappend lines [gate pga_dffsr RUNFF RUN_NEXT CLKB VDD PDB RUNQ RUNB]
    lappend lines [gate pga_inv RUNO RUNB RUN]
    lappend lines [gate pga_inv PRO PRESETB CMFB_PRESET]

    # Evaluate while CLK is high in a read cycle; the word clock rises as CLK falls and ends it
    lappend lines [gate pga_nor2 RDN READ1 READ2 READB]
    lappend lines [gate pga_inv RDI READB READ]
    lappend lines [gate pga_nand2 EVN READ CK WORD_CLOCK]
    lappend lines [gate pga_inv EVI WORD_CLOCK EVAL]

    # Turn the precharge off before the word line rises and on again only after it falls, four inverters later.
    # The word clock rises one gate after CLK falls, while the bit lines keep their value until the precharge returns.
    lappend lines {*}[chain EVD EVAL EVAL_LATE 4]
    lappend lines [gate pga_nand2 ENN EVAL EVAL_LATE ENB]
    lappend lines [gate pga_inv ENI ENB ROM_EN]
    lappend lines [gate pga_nor2 PRN EVAL EVAL_LATE PRE]
    lappend lines [gate pga_inv PRI PRE ROM_PREB]

    # Sense every bit line
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines [gate pga_inv SENSE$bit BITLINE$bit BIT$bit]
    }

    # Odd parity over all 16 bits; PARITY is high for a good word
    set level {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend level BIT$bit
    }
    set stage 0
    while {[llength $level] > 1} {
        incr stage
        set next {}
        foreach {a b} $level {
            set out [expr {[llength $level] == 2 ? "PARITY" : "X${stage}_[llength $next]"}]
            lappend lines [gate pga_xor2 XOR${stage}_[llength $next] $a $b $out]
            lappend next $out
        }
        set level $next
    }
    lappend lines [gate pga_inv PEI PARITY PARITY_BAD]

    # Latch the word at the end of each read; PD loads trim 8 and code 0 at once
    set outputs {WORD0 WORD1 WORD2 TRIM0 TRIM1 TRIM2 TRIM3}
    foreach bit {0 1 2 3 4 5 6} out $outputs {
        if {$out eq "TRIM3"} {
            lassign {PDB VDD} set reset
        } else {
            lassign {VDD PDB} set reset
        }
        lappend lines [gate pga_dffsr LATCH$bit BIT$bit WORD_CLOCK $set $reset LATCH${bit}Q LATCH${bit}B]
        lappend lines [gate pga_inv LATCHO$bit LATCH${bit}B $out]
    }
    lappend lines [gate pga_dffsr ERROR PARITY_BAD WORD_CLOCK VDD PDB ERRORQ ERRORB]
    lappend lines [gate pga_inv ERRORO ERRORB PARITY_ERROR]

    # Take the gain code from GAIN while GAIN_SEL is high, else from the word
    lappend lines [gate pga_inv SELI GAIN_SEL SELB]
    foreach bit {0 1 2} {
        lappend lines [gate pga_nand2 SELG$bit GAIN_SEL GAIN$bit FROM_GAIN$bit]
        lappend lines [gate pga_nand2 SELW$bit SELB WORD$bit FROM_WORD$bit]
        lappend lines [gate pga_nand2 SELO$bit FROM_GAIN$bit FROM_WORD$bit CODE$bit]
    }

    # Drive the ROM rows
    foreach bit {0 1 2 3} {
        lappend lines [gate pga_inv ROWI$bit PROFILE$bit ROWB$bit]
        lappend lines [gate pga_inv ROWO$bit ROWB$bit ROW$bit]
    }
    return [subckt pga_control $lines]
}

# ROM stand-in

# Check the stand-in words and return them as a dict of address to value
proc pga::stub_table {words} {
    if {[catch {dict size $words}] || [llength $words] % 2} {
        error "control: stand-in words '$words' are not address and word pairs"
    }
    set table [dict create]
    foreach {address word} $words {
        if {![string is integer -strict $address] || $address < 0 || $address > 15} {
            error "control: stand-in address '$address' is not 0 to 15"
        }
        if {![regexp {^0x[0-9A-Fa-f]{4}$} $word]} {
            error "control: stand-in word '$word' is not four hex digits"
        }
        if {[dict exists $table $address]} {
            error "control: stand-in address $address is given twice"
        }
        dict set table $address [expr {$word}]
    }
    return $table
}

# 1 when a 16-bit word has an odd count of ones
proc pga::odd_parity {word} {
    if {![string is integer -strict $word] || $word < 0 || $word > 0xFFFF} {
        error "control: '$word' is not a 16-bit word"
    }
    set ones 0
    for {set bit 0} {$bit < 16} {incr bit} {
        incr ones [expr {($word >> $bit) & 1}]
    }
    return [expr {$ones % 2}]
}

# Bit lines are precharged high through PREB; a programmed 1 pulls its bit line low while its word line is up
proc pga::romstub {} {
    variable stub_words
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines [gate pga_inv ROWI$bit ROW$bit ROWB$bit]
    }
    dict for {address word} [stub_table $stub_words] {
        set select [lmap bit {0 1 2 3} {expr {($address >> $bit) & 1 ? "ROW$bit" : "ROWB$bit"}}]
        lappend lines [gate pga_nand2 LOW$address {*}[lrange $select 0 1] LOW$address]
        lappend lines [gate pga_nand2 HIGH$address {*}[lrange $select 2 3] HIGH$address]
        lappend lines [gate pga_nor2 MATCH$address LOW$address HIGH$address MATCH$address]
        lappend lines [gate pga_nand2 WLN$address MATCH$address EN WLB$address]
        lappend lines [gate pga_inv WLI$address WLB$address WL$address]
        for {set bit 0} {$bit < 16} {incr bit} {
            if {($word >> $bit) & 1} {
                lappend lines [fet C${address}_$bit n BITLINE$bit WL$address VSS VSS 0.42 0.35]
            }
        }
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines [fet PRE$bit p BITLINE$bit PREB VDD VDD 1.0 0.35]
    }
    return [subckt pga_romstub $lines]
}

# Control bench

# Times of every case, in ns: PD rise, word address, release and the instant that the latches are read
proc pga::control_schedule {} {
    variable stub_words
    variable control_period
    variable release_offsets
    set table [stub_table $stub_words]
    set period $control_period
    set plans {}
    foreach offset $release_offsets address {2 0 3 1} {
        lappend plans release_$offset wake $address $offset
    }
    lappend plans stopped_clock stopped 0 {} short_pulse pulse 2 {} parity parity 5 50

    # Start each case 5 ns after the check of the one before, the first from the PD-high operating point
    set cases {}
    set start 0
    foreach {name kind address offset} $plans {
        if {![dict exists $table $address]} {
            error "control: no stand-in word at address $address"
        }
        set word [dict get $table $address]
        set last [expr {floor($start / $period) * $period}]
        set case [dict create name $name kind $kind address $address word $word]
        ::switch -- $kind {
            wake - parity {
                dict set case rise $start
                dict set case release [expr {[next_edge $start] + $offset}]
            }
            stopped {
                # Stop CLK while it is low, 20 ns after PD rises, and let it rise 20 ns before the release
                if {$start - $last > 25} {
                    set start [expr {[next_edge $start] + 5}]
                    set last [expr {$last + $period}]
                }
                dict set case rise $start
                dict set case stop [expr {$start + 20}]
                dict set case restart [expr {$last + 2 * $period + 40}]
                dict set case release [expr {$last + 2 * $period + 70}]
            }
            pulse {
                # A 30 ns pulse inside one high phase of CLK, which no falling edge sees
                set high [expr {$last + $period / 2}]
                if {$high + 10 < $start} {
                    set high [expr {$high + $period}]
                }
                dict set case rise [expr {$high + 10}]
                dict set case release [expr {$high + 40}]
            }
        }

        # Reads, parity flag, and RUN by hand: two falling edges to synchronize, a read each, the preset, then RUN
        set reads [expr {[odd_parity $word] ? 1 : 2}]
        dict set case reads $reads
        dict set case error [expr {$reads - 1}]
        set release [dict get $case release]
        dict set case hand [format %.1f [expr {[next_edge [expr {$release + 1}]] + $period * ($reads + 2) - $release}]]
        dict set case check [expr {$release + 505}]
        if {[dict get $case hand] + 20 > 505} {
            error "control: case $name has RUN due [dict get $case hand] ns after its release, too late for its check"
        }
        lappend cases $case
        set start [expr {[dict get $case check] + 5}]
    }
    return $cases
}

# First falling CLK edge after a time
proc pga::next_edge {time} {
    variable control_period
    return [expr {(int(floor($time / $control_period)) + 1) * $control_period}]
}

# Piecewise-linear source text of a 0/1 signal from {time value ...}, edges of 0.1 ns centred on each time
proc pga::pwl {start changes} {
    set points [list 0 $start]
    set value $start
    set last 0
    foreach {time next} $changes {
        if {$time - 0.05 <= $last} {
            error "control: signal change at $time ns is not after the one before"
        }
        if {$next == $value} continue
        lappend points [format %gn [expr {$time - 0.05}]] $value [format %gn [expr {$time + 0.05}]] $next
        set value $next
        set last [expr {$time + 0.05}]
    }
    return "pwl([join $points { }])"
}

# Stimulus of the whole run from the schedule, as {net pwl-text}, and the end time
proc pga::control_stimulus {cases} {
    set pd {}
    set enable {}
    set profile [dict create 0 {} 1 {} 2 {} 3 {}]
    set start [dict get [lindex $cases 0] address]
    foreach case $cases {
        set rise [dict get $case rise]
        if {$rise > 0} {
            lappend pd $rise 1
        }
        set change [expr {$rise + 5}]
        if {[dict get $case kind] eq "stopped"} {
            lappend enable [dict get $case stop] 0 [dict get $case restart] 1
        }
        foreach bit {0 1 2 3} {
            dict lappend profile $bit $change [expr {([dict get $case address] >> $bit) & 1}]
        }
        lappend pd [dict get $case release] 0
    }

    # GAIN_SEL high for 50 ns after the last check, with GAIN at code 2
    set select [expr {[dict get [lindex $cases end] check] + 5}]
    set end [expr {$select + 100}]
    set nets [list pdin [pwl 1 $pd] clock_enable [pwl 1 $enable] \
        selin [pwl 0 [list $select 1 [expr {$select + 50}] 0]] gain0in [pwl 0 {}] gain1in [pwl 0 [list $select 1]] gain2in [pwl 0 {}]]
    foreach bit {0 1 2 3} {
        lappend nets profile${bit}in [pwl [expr {($start >> $bit) & 1}] [lrange [dict get $profile $bit] 2 end]]
    }
    return [list $nets $end $select]
}

# Measurement lines of the whole run. Every figure is first set to a failing value and then computed in one
# expression, so that a missing vector or a failed measure leaves it failing.
proc pga::control_measure {cases select} {
    set lines [list "let half = v(vdd) / 2" "let n = length(time)" "let later = time\[1,n-1\]" "let earlier = time\[0,n-2\]" \
        "let level = half\[1,n-1\]"]

    # Rising and falling steps of each judged output between one point and the next, and where it crosses half the supply
    foreach net {run cmfb_preset rom_en} {
        lappend lines "let high_$net = v($net) gt half" \
            "let up_$net = high_$net\[1,n-1\] * (1 - high_$net\[0,n-2\])" \
            "let down_$net = (1 - high_$net\[1,n-1\]) * high_$net\[0,n-2\]" \
            "let step_$net = v($net)\[1,n-1\] - v($net)\[0,n-2\]" \
            "let rise_$net = earlier + (level - v($net)\[0,n-2\]) * (later - earlier) / (step_$net + 10 * (1 - up_$net))" \
            "let fall_$net = earlier + (level - v($net)\[0,n-2\]) * (later - earlier) / (step_$net - 10 * (1 - down_$net))"
    }

    # Preset values while PD is high: trim 8, code 0, no parity error, every sequencer output low
    set presets {trim0 0 trim1 0 trim2 0 trim3 1 word0 0 word1 0 word2 0 code0 0 code1 0 code2 0
        parity_error 0 run 0 cmfb_preset 0 rom_en 0}
    set index 0
    foreach case $cases {
        incr index
        set name [dict get $case name]
        set rise [dict get $case rise]
        set release [dict get $case release]
        set check [dict get $case check]
        set word [dict get $case word]
        lappend lines "* Case $name"

        # Reads, preset pulses and RUN edges between the rise of PD and the check
        lappend lines "let reads = -1" "let presets = -1" "let run_at = 1" "let preset_at = 1" "let preset_end = 1" \
            "let window = (later ge ${rise}n) * (later le ${check}n)" \
            "let reads = floor(mean(up_rom_en * window) * (n - 1) + 0.5)" \
            "let presets = floor(mean(up_cmfb_preset * window) * (n - 1) + 0.5)" \
            "let after = window * (later ge ${release}n)" \
            "let run_at = vecmin(rise_run * up_run * after + (1 - up_run * after))" \
            "let preset_at = vecmin(rise_cmfb_preset * up_cmfb_preset * after + (1 - up_cmfb_preset * after))" \
            "let ended = down_cmfb_preset * after * (later gt preset_at)" \
            "let preset_end = vecmin(fall_cmfb_preset * ended + (1 - ended))" \
            "let run_ns = 9999" \
            "if run_at lt 1" "  let run_ns = (run_at - ${release}n) * 1e9" "end" \
            "let preset_ns = 9999" \
            "if preset_end lt 1" "  let preset_ns = (preset_end - preset_at) * 1e9" "end"

        # Latched word, parity flag and RUN at the check
        set expected [dict create run 1 parity_error [dict get $case error]]
        foreach bit {0 1 2} {
            dict set expected word$bit [expr {($word >> $bit) & 1}]
            dict set expected trim$bit [expr {($word >> ($bit + 3)) & 1}]
        }
        dict set expected trim3 [expr {($word >> 6) & 1}]
        set terms {}
        dict for {net value} $expected {
            lappend lines "meas tran at${index}_$net find v($net) at=${check}n"
            lappend terms "((at${index}_$net gt half\[0\]) eq $value)"
        }
        lappend lines "let word_ok = 0" "let word_ok = [join $terms { * }]"

        # Whole sequence: the reads, one preset of one period that ends as RUN rises, RUN high and the word
        lappend lines "let whole = 0" \
            "let whole = word_ok * (reads eq [dict get $case reads]) * (presets eq 1) * (abs(preset_ns - 100) le 5) * (abs(run_at - preset_end) le 5n)"

        # Presets held from 5 ns after PD rises until the release
        set terms {}
        foreach {net value} $presets {
            lappend terms "vecmax(held * ((v($net) gt half) ne $value))"
        }
        lappend lines "let held = (time ge [expr {$rise + 5}]n) * (time le [expr {$release - 1}]n)" \
            "let wrong = 1" "let wrong = [join $terms { + }]" \
            "let presets_held = wrong eq 0" "echo \"presets_held = \$&presets_held\""

        # Figures of the case
        lappend lines "echo \"control: $name reads \$&reads, presets \$&presets, preset \$&preset_ns ns, RUN \$&run_ns ns after the release, [dict get $case hand] ns by edge count\""
        ::switch -- [dict get $case kind] {
            wake {
                lappend lines "let wake_word_ok = 0" "let wake_word_ok = word_ok * (reads eq 1)" "echo \"wake_word_ok = \$&wake_word_ok\"" \
                    "echo \"wake_run_ns = \$&run_ns\"" "echo \"wake_sequence_ok = \$&whole\""
            }
            stopped {
                lappend lines "echo \"stopped_clock_ok = \$&whole\""
            }
            pulse {
                lappend lines "echo \"short_pulse_ok = \$&whole\""
            }
            parity {
                lappend lines "echo \"parity_reads = \$&reads\"" "echo \"parity_sequence_ok = \$&whole\""
            }
            default {
                error "control: case $name is of no known kind"
            }
        }
    }

    # GAIN_SEL high gives GAIN (code 2) and low gives the word again, while the trim stays
    set last [dict get [lindex $cases end] word]
    set checks [list [expr {$select + 30}] [dict create code0 0 code1 1 code2 0] \
        [expr {$select + 90}] [dict create code0 [expr {$last & 1}] code1 [expr {($last >> 1) & 1}] code2 [expr {($last >> 2) & 1}]]]
    lappend lines "* GAIN_SEL"
    set terms {}
    set index 0
    foreach {time expected} $checks {
        incr index
        dict set expected trim3 [expr {($last >> 6) & 1}]
        dict for {net value} $expected {
            lappend lines "meas tran select${index}_$net find v($net) at=${time}n"
            lappend terms "((select${index}_$net gt half\[0\]) eq $value)"
        }
    }
    lappend lines "let select_ok = 0" "let select_ok = [join $terms { * }]" "echo \"gain_select_ok = \$&select_ok\""
    return $lines
}

proc pga::control_bench {} {
    set cases [control_schedule]
    lassign [control_stimulus $cases] nets end select
    set lines [list "* PGA control bench: generated by pga/netlist.tcl, do not edit" ""]
    lappend lines "* Supply and a 10 MHz clock that the enable can hold low" \
        "Vdd vdd 0 {vdd}" "Vck ck 0 pulse(0 1 49.95n 0.1n 0.1n 49.9n 100n)" \
        "Ven clock_enable 0 [dict get $nets clock_enable]" "Bclk clk 0 V = v(vdd) * v(ck) * v(clock_enable)" ""
    lappend lines "* PD, PROFILE, GAIN_SEL and GAIN as fractions of the supply"
    foreach {net name} {pdin pd profile0in profile0 profile1in profile1 profile2in profile2 profile3in profile3
            selin gain_sel gain0in gain0 gain1in gain1 gain2in gain2} {
        lappend lines "V$net $net 0 [dict get $nets $net]" "B$name $name 0 V = v(vdd) * v($net)"
    }
    lappend lines ""

    # Wire the cells
    set control [dict create CLK clk PD pd GAIN_SEL gain_sel RUN run CMFB_PRESET cmfb_preset PARITY_ERROR parity_error \
        ROM_PREB rom_preb ROM_EN rom_en VDD vdd VSS 0]
    set stub [dict create PREB rom_preb EN rom_en VDD vdd VSS 0]
    foreach bit {0 1 2 3} {
        dict set control PROFILE$bit profile$bit
        dict set control ROW$bit row$bit
        dict set control TRIM$bit trim$bit
        dict set stub ROW$bit row$bit
    }
    foreach bit {0 1 2} {
        dict set control GAIN$bit gain$bit
        dict set control WORD$bit word$bit
        dict set control CODE$bit code$bit
    }
    set loads {}
    for {set bit 0} {$bit < 16} {incr bit} {
        dict set control BITLINE$bit bitline$bit
        dict set stub BITLINE$bit bitline$bit
        lappend loads "CBL$bit bitline$bit 0 50f"
    }
    lappend lines "* Control cell and ROM stand-in, with 50 fF on each bit line, more than the sixteen drains and the met2 line of the real ROM are expected to add" \
        [inst control pga_control $control] [inst rom pga_romstub $stub] {*}$loads ""
    lappend lines "* Loads of the outputs: the bias trim inverters, the gain decoder and the CMFB preset switches" \
        "CTR0 trim0 0 5f" "CTR1 trim1 0 5f" "CTR2 trim2 0 5f" "CTR3 trim3 0 5f" \
        "CCD0 code0 0 20f" "CCD1 code1 0 20f" "CCD2 code2 0 20f" "CPS cmfb_preset 0 100f" ""
    lappend lines "* Skip the evaluation of devices whose terminals have not moved; at tt, with the phase generator still in this bench, it cut the run from 119 to 91 s and moved no printed time by more than 0.003 ns" \
        ".option bypass=1" "* KLU, checked against the default solver in doc/ci_budget.md" ".option klu" ""
    lappend lines ".control" "tran 1n ${end}n 0 10n" {*}[control_measure $cases $select] ".endc" ".end"
    return [join $lines \n]
}
