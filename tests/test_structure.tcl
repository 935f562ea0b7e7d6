# Structure check of primitive cells

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set check [file join $::root rules structure.py]
set cases [file join $::scratch structure]
set sets [file join $::root tests cases structure_sets.txt]

# Draw the case layouts
lassign [run $python [file join $::root tests cases structure_cases.py] $cases] status output
puts $output
if {$status != 0} {
    error "the structure cases were not drawn"
}

# Run the check on the test sets, returning its status and every line that is not a pass, without the prefix
proc structure {args} {
    lassign [run $::python $::check --sets $::sets {*}$args] status output
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^structure: [^:]+: (.*)$} $line -> rest] && ![string match pass* $rest]} {
            lappend lines $rest
        }
    }
    return [list $status $lines]
}

proc case {name} {
    return [file join $::cases $name.gds]
}

# Copy a case layout under a new name with a sidecar of its own
proc sidecar_case {name source sidecar} {
    file copy -force [case $source] [case $name]
    scratch_file structure/$name.json $sidecar
    return [case $name]
}

# Check rings and end dummies
test "a closed ring with tied end gates passes" {
    structure [case ring_pass]
} -result {0 {}}
test "a ring cut on one side fails at the gap" {
    structure [case ring_cut]
} -result {1 {{ring: ring is not closed at (4.22, 0.5)}}}
test "diffusion outside the ring fails" {
    structure [case ring_outside]
} -result {1 {{ring: diffusion outside the ring at (5.55, 0.5)} {end_dummies: row has no gate at (5.55, 0.5)}}}
test "an untied right end gate fails" {
    structure [case ring_untied]
} -result {1 {{end_dummies: end gate is not a dummy at (2.375, 0.5)}}}
test "a dummy one finger in from the left end fails" {
    structure [case ring_inward]
} -result {1 {{end_dummies: end gate is not a dummy at (0.675, 0.5)}}}
test "an n ring in its n-well passes" {
    structure [case ring_n_pass]
} -result {0 {}}
test "an n ring outside the n-well of its pfet fails" {
    structure [case ring_n_dry]
} -result {1 {{ring: n ring tap outside the n-well at (1.525, 0.5)}}}
test "a p ring in an n-well fails" {
    structure [case ring_p_wet]
} -result {1 {{ring: p ring tap inside the n-well at (1.525, 0.5)} {ring: nfet diffusion inside the n-well at (1.525, 0.5)}}}
test "an nfet in an n ring fails" {
    structure [case ring_nfet_in_n]
} -result {1 {{ring: nfet diffusion in an n ring at (1.525, 0.5)} {ring: nfet diffusion inside the n-well at (1.525, 0.5)}}}
test "a sidecar that asks for an n ring round a p ring fails" {
    structure [sidecar_case ring_asked_n ring_pass {{"cell": "ring_pass", "matched": 1, "ring": "n", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0}}]
} -result {1 {{ring: ring is p+, but the sidecar asks for an n ring at (1.525, 0.5)}}}
test "the largest closed ring is taken with an empty ring to its left" {
    structure [case ring_extra_left]
} -result {0 {}}
test "the largest closed ring is taken with an empty ring to its right" {
    structure [case ring_extra_right]
} -result {0 {}}

# Check guard ring cells
test "a guard ring cell with its closed ring passes" {
    structure [case guard_pass]
} -result {0 {}}
test "a guard ring cell with its ring cut fails at the gap" {
    structure [case guard_cut]
} -result {1 {{ring: ring is not closed at (4.22, 0.5)}}}

# Check the two rings of a switch
test "a switch with a closed p ring and n ring passes" {
    structure [case switch_pass]
} -result {0 {}}
test "a switch with its p ring cut fails at the gap" {
    structure [case switch_p_cut]
} -result {1 {{ring: p ring is not closed at (3.37, 0.5)}}}
test "a switch with its n ring cut fails at the gap" {
    structure [case switch_n_cut]
} -result {1 {{ring: n ring is not closed at (10.57, 0.5)}}}
test "a switch with a 0.005 um slit in its n ring fails" {
    structure [case switch_n_slit]
} -result {1 {{ring: n ring is not closed at (10.57, 0.502)}}}
test "a switch with its pfet in the p ring fails" {
    structure [case switch_pfet_in_p]
} -result {1 {{ring: pfet diffusion outside the n ring at (5.3, 0.5)}}}
test "a switch with its n ring outside the n-well fails" {
    structure [case switch_n_dry]
} -result {1 {{ring: n ring tap outside the n-well at (8.3, 0.5)}}}

# Check the body tap of a transistor
test "an nfet with a contacted p tap passes" {
    structure [case mos_pass]
} -result {0 {}}
test "a pfet with a contacted n tap in its n-well passes" {
    structure [case mos_p_pass]
} -result {0 {}}
test "an nfet without a tap fails" {
    structure [case mos_no_tap]
} -result {1 {{body_tap: no contacted p+ body tap for the nfet at (1.1, 0.5)}}}
test "an nfet with an uncontacted tap fails" {
    structure [case mos_bare_tap]
} -result {1 {{body_tap: no contacted p+ body tap for the nfet at (1.1, 0.5)}}}
test "a pfet with its n tap in another n-well fails" {
    structure [case mos_p_apart]
} -result {1 {{body_tap: no contacted n+ body tap for the pfet at (1.1, 0.5)}}}

# Check dummy rows
test "a pair with dummy rows above and below passes" {
    structure [case pair_pass]
} -result {0 {}}
test "a pair without its upper dummy row fails at the active row" {
    structure [case pair_no_upper]
} -result {1 {{dummy_rows: no dummy row above at (1.95, 3.5)}}}
test "a pair without its lower dummy row fails at the active row" {
    structure [case pair_no_lower]
} -result {1 {{dummy_rows: no dummy row below at (1.95, 0.5)}}}

# Check the MIM dummy ring
test "a MIM grid with a ring of shorted units passes" {
    structure [case mim_pass]
} -result {0 {}}
test "a MIM grid without one outer dummy fails at its site" {
    structure [case mim_missing]
} -result {1 {{dummy_ring: missing unit at (9, 9)}}}
test "a MIM grid with one outer unit not shorted fails" {
    structure [case mim_open]
} -result {1 {{dummy_ring: outer unit is not a dummy at (5, 1)}}}

# Hold every cell to its type, and to more when its sidecar asks for more
test "a sidecar that gives a pair no dummy rows fails" {
    structure [sidecar_case pair_rows_less pair_pass {{"cell": "pair_pass", "matched": 1, "ring": "p", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0}}]
} -result {1 {{sidecar: dummy_rows 0 asks for less than a pair needs (2)}}}
test "a sidecar that gives a mirror no ring fails" {
    structure [sidecar_case ring_less ring_pass {{"cell": "ring_pass", "matched": 1, "ring": "none", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0}}]
} -result {1 {{sidecar: ring "none" asks for less than a mirror needs (a ring)}}}
test "a sidecar that calls a pair not matched fails" {
    structure [sidecar_case pair_unmatched pair_pass {{"cell": "pair_pass", "generator": "pair", "matched": 0}}]
} -result {1 {{sidecar: matched 0 asks for less than a pair needs (1)}}}
test "a pair without its upper dummy row fails even when its sidecar asks for none" {
    structure [sidecar_case pair_no_upper_less pair_no_upper {{"cell": "pair_no_upper", "matched": 1, "ring": "p", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0}}]
} -result {1 {{sidecar: dummy_rows 0 asks for less than a pair needs (2)} {dummy_rows: no dummy row above at (1.95, 3.5)}}}
test "a switch whose sidecar asks for nothing still needs both rings" {
    structure [sidecar_case switch_quiet switch_n_cut {{"cell": "switch_n_cut", "matched": 0}}]
} -result {1 {{ring: n ring is not closed at (10.57, 0.5)}}}
test "a sidecar that asks a mirror for dummy rows is honoured" {
    structure [sidecar_case ring_rows_more ring_pass {{"cell": "ring_pass", "matched": 1, "ring": "p", "end_dummies": 1, "dummy_rows": 2, "dummy_ring": 0}}]
} -result {1 {{dummy_rows: no dummy row below at (1.525, 0.5)} {dummy_rows: no dummy row above at (1.525, 0.5)}}}
test "a sidecar that asks a mirror for a dummy ring is honoured" {
    structure [sidecar_case no_capm ring_pass {{"cell": "ring_pass", "matched": 1, "ring": "p", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 1}}]
} -result {1 {{dummy_ring: no MIM units (capm) at (1.525, 0.5)}}}
test "a sidecar that asks a MIM grid for a ring is honoured" {
    structure [sidecar_case no_diffusion mim_pass {{"cell": "mim_pass", "matched": 1, "ring": "p", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 1}}]
} -result {1 {{ring: no device diffusion at (5.35, 5)}}}
test "a sidecar that asks a guard ring cell for end dummies it has passes" {
    structure [sidecar_case guard_more guard_pass {{"cell": "guard_pass", "matched": 0, "end_dummies": 1}}]
} -result {0 {}}

# Refuse missing and garbled inputs
test "an unknown generator type fails with the cell name" {
    lassign [run $python $check --sets $sets [case widget_cell]] status output
    list $status [string match "structure: widget_cell: error: widget_cell has generator type 'widget' in *" [lindex [split $output \n] 0]]
} -result {1 1}
test "a cell missing from the sets fails with its name" {
    lassign [run $python $check --sets $sets [case stray_cell]] status output
    list $status [string match "structure: stray_cell: error: stray_cell is not in *structure_sets.txt" [lindex [split $output \n] 0]]
} -result {1 1}
test "a sidecar that names another generator than the sets fails" {
    lassign [structure [sidecar_case other_generator ring_pass {{"cell": "ring_pass", "generator": "pair", "matched": 1, "ring": "p", "end_dummies": 1, "dummy_rows": 2, "dummy_ring": 0}}]] status lines
    list $status [string match {error: the sidecar names generator "pair", but *structure_sets.txt names mirror} [lindex $lines 0]]
} -result {1 1}
test "a missing sets file fails" {
    lassign [run $python $check --sets [file join $::scratch no_such_sets.txt] [case ring_pass]] status output
    list $status [string match "structure: ring_pass: error: cannot read the sets *no_such_sets.txt: sets: cannot read *" [lindex [split $output \n] 0]]
} -result {1 1}
test "a garbled sets file fails" {
    lassign [run $python $check --sets [file join $::root tests cases garbled_sets.txt] [case ring_pass]] status output
    list $status [string match "structure: ring_pass: error: cannot read the sets *garbled_sets.txt: *" [lindex [split $output \n] 0]]
} -result {1 1}
test "a missing layout fails" {
    lassign [structure [case no_such_cell]] status lines
    list $status [string match "error: no layout *no_such_cell.gds" [lindex $lines 0]]
} -result {1 1}
test "an unreadable layout fails" {
    scratch_file structure/unreadable.gds "not a layout\n"
    scratch_file structure/unreadable.json {{"cell": "unreadable", "matched": 0}}
    lassign [structure [case unreadable]] status lines
    list $status [string match "error: cannot read *unreadable.gds*" [lindex $lines 0]]
} -result {1 1}
test "a missing sidecar fails" {
    file copy -force [case ring_pass] [case lone]
    lassign [structure [case lone]] status lines
    list $status [string match "error: no sidecar *lone.json" [lindex $lines 0]]
} -result {1 1}
test "a garbled sidecar fails" {
    lassign [structure [sidecar_case garbled ring_pass {{"cell": "ring_pass", "matched": 1,}}]] status lines
    list $status [string match "error: cannot read sidecar *garbled.json*" [lindex $lines 0]]
} -result {1 1}
test "a sidecar without a kind fails" {
    lassign [structure [sidecar_case kindless ring_pass {{"cell": "ring_pass", "ring": "p"}}]] status lines
    list $status [string match "error: sidecar *kindless.json declares no kind*" [lindex $lines 0]]
} -result {1 1}
test "a matched sidecar without end_dummies fails" {
    lassign [structure [sidecar_case short ring_pass {{"cell": "ring_pass", "matched": 1, "ring": "p", "dummy_rows": 0, "dummy_ring": 0}}]] status lines
    list $status [string match "error: sidecar *short.json of a matched cell lacks end_dummies" [lindex $lines 0]]
} -result {1 1}
test "a top cell that the sidecar does not name fails" {
    structure [sidecar_case renamed ring_pass {{"cell": "pair_pass", "matched": 1, "ring": "p", "end_dummies": 1, "dummy_rows": 0, "dummy_ring": 0}}]
} -result {1 {{error: top cell is ring_pass, but the sidecar names pair_pass}}}
test "one failing cell among passing ones fails the run and is counted" {
    lassign [run $python $check --sets $sets [case ring_pass] [case ring_cut] [case mim_pass]] status output
    list $status [lsearch -inline -glob [split $output \n] "structure: * cells, *"]
} -result {1 {structure: 3 cells, 1 misses}}

# Check the cells that make built
test "every cell that make built passes" {
    set built [lsort [glob -nocomplain -directory [file join $::root build gds] *.gds]]
    if {![llength $built]} {
        error "no layouts in build/gds, run make first"
    }
    lassign [run $python $check {*}$built] status output
    set lines [split $output \n]
    list $status [lsearch -all -inline -not -glob [lrange $lines 0 end-1] "structure: *: pass*"] \
        [string match "structure: [llength $built] cells, 0 misses" [lindex $lines end]]
} -result {0 {} 1}
