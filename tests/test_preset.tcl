# CMFB preset run: figures, the error of the first amplify phase and its 5 mV bound, on made-up run outputs

source [file join $::root analysis preset.tcl]

set cases [file join $::root tests cases]
set good [preset::figures [read_text [file join $cases preset_run.out]]]

# Figures of a run output
test "a run output gives its six figures" {dict size $good} -result 6
test "a garbled figure fails" {preset::figures [read_text [file join $cases preset_garbled.out]]} \
    -error "preset: 'ocm_first_mv = -1.2.3' is not 'ocm_first_mv = number'"
test "a run output without the settled common mode fails" {preset::figures [read_text [file join $cases preset_missing.out]]} \
    -error "preset: the run gives no ocm_settled_mv"
test "a run output with a figure twice fails" {preset::figures [read_text [file join $cases preset_twice.out]]} \
    -error "preset: the run gives ocm_first_mv twice"
test "an empty run output fails" {preset::figures ""} -error "preset: the run gives no preset_end_ns"

# Error of the first amplify phase: first less settled
test "the first phase's error is its common mode less the settled one" {format %.4f [preset::error_mv $good]} -result 1.2000
test "a first amplify phase that starts before the preset ends fails" {
    preset::error_mv [dict replace $good first_start_ns 399.9]
} -error "preset: the first amplify phase starts at 399.9 ns, before the preset ends at 400.0 ns"
test "a run whose common mode still moves 0.6 mV a cycle at its end fails" {
    preset::error_mv [dict replace $good ocm_before_mv -3.0]
} -error "preset: the output common mode still moves by more than 0.5 mV a cycle at the end of the run"

# The 5 mV bound, on both sides
test "4.9 mV and -4.9 mV are within 5 mV" {list [preset::within 4.9] [preset::within -4.9]} -result {1 1}
test "5.1 mV and -5.1 mV are outside 5 mV" {list [preset::within 5.1] [preset::within -5.1]} -result {0 0}
test "a garbled error fails" {preset::within 5.x} -error "preset: '5.x' is not a number"

# Deck and copies
test "a netlist folder without the top cell fails" {preset::deck [file join $::scratch none] 0} -error "preset: no top-cell netlist pga.spice in *"
test "the deck releases PD at 20 ns and sets the code from GAIN" {
    set deck [preset::deck [file join $::root pga spice] 5]
    list [regexp {Vpd pd 0 pwl\(0 \{vdd\} 20n \{vdd\} 20.2n 0\)} $deck] [regexp -all -inline {Vg\d g\d 0 \S+} $deck]
} -result {1 {{Vg0 g0 0 1.5} {Vg1 g1 0 0.0} {Vg2 g2 0 1.5}}}
test "a missing patch fails" {preset::patched [file join $cases none.patch] [file join $::scratch preset_copy]} -error "preset: cannot read *none.patch"
