# Control bench: stand-in words, schedule and figures on made-up waveforms

source [file join $::root pga netlist.tcl]

# Run a deck in the scratch folder; the "name = value" lines and any ngspice error lines
proc control_run {name text} {
    lassign [run_ngspice control $name $text] status output
    set figures {}
    set errors 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            lappend figures $key $value
        }
        if {[regexp -nocase {error} $line]} {
            incr errors
        }
    }
    return [list $status $errors $figures]
}

# Case of the tests: PD released at 100 ns onto 0x803F (trim 7, code 7), checked at 605 ns, GAIN_SEL at 610 ns
proc control_case {args} {
    return [dict merge [dict create name test kind wake address 2 word 0x803F rise 0 release 100 \
        reads 1 error 0 hand 400.0 check 605] $args]
}

# Made-up outputs of a good wake sequence, as net {start {time value ...}}; options replace nets
proc control_waves {args} {
    set waves [dict create \
        rom_en {0 {350 1 400 0}} cmfb_preset {0 {401.5 1 501.5 0}} run {0 {501.5 1}} parity_error {0 {}} \
        trim0 {0 {401 1}} trim1 {0 {401 1}} trim2 {0 {401 1}} trim3 {1 {401 0}} \
        word0 {0 {401 1}} word1 {0 {401 1}} word2 {0 {401 1}} \
        code0 {0 {401 1 612 0 662 1}} code1 {0 {401 1}} code2 {0 {401 1 612 0 662 1}}]
    return [dict merge $waves $args]
}

# Deck that drives every output net with its made-up waveform and measures as the bench does
proc control_measure_deck {cases waves {select 610}} {
    set lines [list "* control measurement test" "Vdd vdd 0 1.5"]
    dict for {net wave} $waves {
        lassign $wave start changes
        lappend lines "V${net}_in ${net}_in 0 [pga::pwl $start $changes]" "E$net $net 0 ${net}_in 0 1.5" "R$net $net 0 1meg"
    }
    lappend lines ".control" "tran 1n 720n 0 1n" {*}[pga::control_measure $cases $select] ".endc" ".end"
    return [join $lines \n]
}

# Figures of one made-up run, without the progress lines
proc control_figures {name cases waves} {
    lassign [control_run $name [control_measure_deck $cases $waves]] status errors figures
    return $figures
}

# Stand-in words and parity
test "odd parity of 0x0001 is 1" {pga::odd_parity 0x0001} -result 1
test "odd parity of 0x0003 is 0" {pga::odd_parity 0x0003} -result 0
test "odd parity of 0x8000 counts bit 15" {pga::odd_parity 0x8000} -result 1
test "odd parity of 0xFFFF is 0" {pga::odd_parity 0xFFFF} -result 0
test "a word of 17 bits is refused" {pga::odd_parity 0x10000} -error "*is not a 16-bit word"
test "a negative word is refused" {pga::odd_parity -1} -error "*is not a 16-bit word"
test "a garbled word is refused" {pga::odd_parity 0x1G} -error "*is not a 16-bit word"
test "the stand-in table reads address and word pairs" {pga::stub_table {15 0x8000 0 0x0001}} -result {15 32768 0 1}
test "a stand-in address of 16 is refused" {pga::stub_table {16 0x0001}} -error "*is not 0 to 15"
test "a stand-in address of -1 is refused" {pga::stub_table {-1 0x0001}} -error "*is not 0 to 15"
test "a stand-in word of three digits is refused" {pga::stub_table {1 0x001}} -error "*is not four hex digits"
test "a stand-in word of five digits is refused" {pga::stub_table {1 0x00001}} -error "*is not four hex digits"
test "a stand-in address given twice is refused" {pga::stub_table {1 0x0001 1 0x0002}} -error "*given twice"
test "an odd stand-in list is refused" {pga::stub_table {1 0x0001 2}} -error "*not address and word pairs"

# Stand-in contents
test "the stand-in holds code 5 and code 0 at trim 8 with good parity, and a word of wrong parity" {
    set found {}
    dict for {address word} [pga::stub_table $pga::stub_words] {
        lappend found [list [expr {$word & 7}] [expr {($word >> 3) & 15}] [pga::odd_parity $word]]
    }
    list [expr {{5 8 1} in $found}] [expr {{0 8 1} in $found}] [expr {[lsearch -index 2 $found 0] >= 0}]
} -result {1 1 1}
test "the stand-in netlist has one cell for every 1 of the words" {
    set ones 0
    dict for {address word} [pga::stub_table $pga::stub_words] {
        for {set bit 0} {$bit < 16} {incr bit} {incr ones [expr {($word >> $bit) & 1}]}
    }
    list $ones [llength [regexp -all -inline -line {^XC\d+_\d+ } [pga::romstub]]]
} -result {20 20}

# Schedule
set schedule [pga::control_schedule]
test "the wake cases release PD 0.1, 49.9, 50.1 and 99.9 ns after a falling edge" {
    lmap case $schedule {
        if {[dict get $case kind] ne "wake"} continue
        format %.1f [expr {fmod([dict get $case release], 100)}]
    }
} -result {0.1 49.9 50.1 99.9}
test "no falling edge falls inside the short PD pulse" {
    set case [lsearch -inline -index 3 $schedule pulse]
    list [format %.1f [expr {[dict get $case release] - [dict get $case rise]}]] [expr {[pga::next_edge [dict get $case rise]] > [dict get $case release]}]
} -result {30.0 1}
test "the clock is stopped low from after PD rises until after the release, with no falling edge while PD is high" {
    set case [lsearch -inline -index 3 $schedule stopped]
    set rise [dict get $case rise]
    set stop [dict get $case stop]
    set restart [dict get $case restart]
    set release [dict get $case release]
    list [expr {$stop > $rise && fmod($stop, 100) < 50}] [expr {[pga::next_edge $rise] > $stop}] \
        [expr {fmod($restart, 100) < 50 && $restart < $release}] [expr {[pga::next_edge $restart] > $release}]
} -result {1 1 1 1}
test "every check is at least 500 ns after its release and before the next rise of PD" {
    set ok 1
    foreach case $schedule next [lrange $schedule 1 end] {
        if {[dict get $case check] - [dict get $case release] < 500} {set ok 0}
        if {$next ne "" && [dict get $next rise] <= [dict get $case check]} {set ok 0}
    }
    set ok
} -result 1
test "the word of wrong parity is expected to be read twice and to set the flag" {
    set case [lsearch -inline -index 3 $schedule parity]
    list [format 0x%04X [dict get $case word]] [dict get $case reads] [dict get $case error]
} -result {0x8045 2 1}
test "RUN is due four falling edges after a release just after an edge" {dict get [lindex $schedule 0] hand} -result 399.9
test "RUN is due five falling edges after a release just before an edge" {dict get [lindex $schedule 3] hand} -result 400.1
test "a signal change that does not follow the one before is refused" {pga::pwl 0 {10 1 10 0}} -error "*is not after the one before"
test "a piecewise-linear signal has edges of 0.1 ns centred on each change" {pga::pwl 0 {10 1 20 1 30 0}} -result "pwl(0 0 9.95n 0 10.05n 1 29.95n 1 30.05n 0)"

# Figures on made-up waveforms
set good [list [control_case]]
test "a good sequence gives every 0/1 figure as 1 and RUN 401.5 ns after the release" {
    control_figures good $good [control_waves]
} -result {presets_held 1 wake_word_ok 1 wake_run_ns 401.5 wake_sequence_ok 1 gain_select_ok 1}
test "RUN 499.4 ns after the release is printed as such" {
    dict get [control_figures run_inside $good [control_waves run {0 {599.4 1}} cmfb_preset {0 {499.4 1 599.4 0}}]] wake_run_ns
} -result 499.4
test "RUN 500.6 ns after the release is printed as such, past the row's 500" {
    dict get [control_figures run_outside [list [control_case check 605]] [control_waves run {0 {600.6 1}} cmfb_preset {0 {500.6 1 600.6 0}}]] wake_run_ns
} -result 500.6
test "RUN that never rises gives 9999 ns and no whole sequence" {
    set figures [control_figures run_never $good [control_waves run {0 {}}]]
    list [dict get $figures wake_run_ns] [dict get $figures wake_sequence_ok] [dict get $figures wake_word_ok]
} -result {9999 0 0}
test "RUN held high from the start never rises, so it gives 9999 ns" {
    dict get [control_figures run_stuck $good [control_waves run {1 {}}]] wake_run_ns
} -result 9999
test "one latched bit that differs from the word gives wake_word_ok 0" {
    dict get [control_figures bit_wrong $good [control_waves trim2 {0 {}}]] wake_word_ok
} -result 0
test "a parity flag where none is due gives wake_word_ok 0" {
    dict get [control_figures flag_wrong $good [control_waves parity_error {0 {401 1}}]] wake_word_ok
} -result 0
test "a second read where one is due gives wake_word_ok 0" {
    dict get [control_figures two_reads $good [control_waves rom_en {0 {250 1 300 0 350 1 400 0}}]] wake_word_ok
} -result 0
test "a preset of 104 ns still counts as one period" {
    dict get [control_figures preset_104 $good [control_waves cmfb_preset {0 {397.5 1 501.5 0}}]] wake_sequence_ok
} -result 1
test "a preset of 106 ns does not count as one period" {
    dict get [control_figures preset_106 $good [control_waves cmfb_preset {0 {395.5 1 501.5 0}}]] wake_sequence_ok
} -result 0
test "a preset that ends 6 ns before RUN rises is not a whole sequence" {
    dict get [control_figures preset_early $good [control_waves cmfb_preset {0 {395.5 1 495.5 0}}]] wake_sequence_ok
} -result 0
test "a trim bit that flips for 2 ns while PD is high fails presets_held" {
    dict get [control_figures preset_flip $good [control_waves trim0 {0 {50 1 52 0 401 1}}]] presets_held
} -result 0
test "a read while PD is high fails presets_held" {
    dict get [control_figures pd_read $good [control_waves rom_en {0 {40 1 60 0 350 1 400 0}}]] presets_held
} -result 0
test "a code from GAIN that does not reach the code outputs fails gain_select_ok" {
    dict get [control_figures select_wrong $good [control_waves code1 {0 {401 1 612 0}}]] gain_select_ok
} -result 0
test "two reads of a parity case are counted as 2" {
    set case [control_case kind parity word 0x8045 reads 2 error 1]
    set waves [control_waves rom_en {0 {250 1 300 0 350 1 400 0}} parity_error {0 {401 1}} \
        trim0 {0 {}} trim1 {0 {}} trim2 {0 {}} trim3 {1 {}} word1 {0 {}} code1 {0 {612 1 662 0}}]
    control_figures parity_two [list $case] $waves
} -result {presets_held 1 parity_reads 2 parity_sequence_ok 1 gain_select_ok 1}
test "three reads of a parity case are counted as 3" {
    set case [control_case kind parity word 0x8045 reads 2 error 1]
    set waves [control_waves rom_en {0 {150 1 200 0 250 1 300 0 350 1 400 0}} parity_error {0 {401 1}} \
        trim0 {0 {}} trim1 {0 {}} trim2 {0 {}} trim3 {1 {}} word1 {0 {}} code1 {0 {612 1 662 0}}]
    lrange [control_figures parity_three [list $case] $waves] 0 5
} -result {presets_held 1 parity_reads 3 parity_sequence_ok 0}
test "a stopped-clock case prints stopped_clock_ok" {
    lrange [control_figures stopped [list [control_case kind stopped]] [control_waves]] 2 3
} -result {stopped_clock_ok 1}
test "a case of no known kind is refused" {pga::control_measure [list [control_case kind other]] 610} -error "*of no known kind"

# A missing output or a check after the end of the run must leave failing figures and an error
test "a missing RUN output leaves failing figures and an ngspice error" {
    lassign [control_run run_missing [control_measure_deck $good [dict remove [control_waves] run]]] status errors figures
    list [expr {$errors > 0}] [dict get $figures presets_held] [dict get $figures wake_word_ok] [dict get $figures wake_run_ns] [dict get $figures wake_sequence_ok]
} -result {1 0 0 9999 0}
test "a check after the end of the run leaves wake_word_ok 0 and an ngspice error" {
    lassign [control_run check_late [control_measure_deck [list [control_case check 800]] [control_waves]]] status errors figures
    list [expr {$errors > 0}] [dict get $figures wake_word_ok]
} -result {1 0}
