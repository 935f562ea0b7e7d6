# Layout generators in Magic

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set build [file join $::root prims build.tcl]

# Run the Magic build on a parameter file into a folder, returning status and build lines
proc build {kit sets dir {cells ""}} {
    set env_saved [array get ::env PIPLA_*]
    set ::env(PIPLA_KIT) $kit
    set ::env(PIPLA_SETS) $sets
    set ::env(PIPLA_OUT) $dir
    set ::env(PIPLA_CELLS) $cells
    lassign [run magic -dnull -noconsole -rcfile $::magicrc $::build] status output
    foreach name {PIPLA_KIT PIPLA_SETS PIPLA_OUT PIPLA_CELLS} {unset ::env($name)}
    array set ::env $env_saved
    return [list $status [join [lsearch -all -inline -glob [split $output \n] build:*] \n]]
}

set cases [file join $::root tests cases]
set dir [file join $::scratch gds]

test "every small set is drawn" {
    lassign [build sky130 [file join $cases small_sets.txt] $dir] status lines
    list $status [lsort [lmap path [glob -nocomplain -directory $dir *.gds] {file tail $path}]]
} -result {0 {guard_ring_t1.gds mim_array_t1.gds mirror_t1.gds mos_even2.gds mos_odd3.gds pair_t1.gds switch_t1.gds}}

test "L of 0.34 um stops the build and removes the old layout" {
    set bad [file join $::scratch gds_bad]
    file mkdir $bad
    close [open [file join $bad mos_short.gds] w]
    lassign [build sky130 [file join $cases bad_l_sets.txt] $bad] status lines
    list $status [string match "*mos_short: l: 0.34 is under the least allowed value 0.35*" $lines] \
        [glob -nocomplain -directory $bad *]
} -result {1 1 {}}

test "a box too small for its device names the box" {
    set bad [file join $::scratch gds_box]
    lassign [build sky130 [file join $cases small_box_sets.txt] $bad] status lines
    list $status [string match "*guard_ring_tight: box: the device needs an inner box of at least*" $lines] \
        [glob -nocomplain -directory $bad *]
} -result {1 1 {}}

test "the kit nokit stops the build" {
    lassign [build nokit [file join $cases small_sets.txt] [file join $::scratch gds_nokit]] status lines
    list $status [string match "*kit: no technology file for kit 'nokit'*" $lines]
} -result {1 1}

test "a garbled parameter file stops the build" {
    lassign [build sky130 [file join $cases garbled_sets.txt] [file join $::scratch gds_garbled]] status lines
    list $status [string match "*is not a list of cell names*" $lines]
} -result {1 1}
