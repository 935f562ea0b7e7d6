# Parameter checks

source [file join $::root prims check.tcl]
check::kit $::root sky130

set mos {generator mos type nfet w 1.0 l 0.35 nf 2 dummies 1}
set mim {generator mim_array unit 5.0 groups {1 1 2} rows 2 cols 2}
set ring {generator guard_ring type p box {4.0 3.5} width 0.34 pitch 0.5 device {type nfet w 1.0 l 0.35 nf 2 dummies 1}}
set switch {generator switch wn 1.0 wp 2.0 l 0.35 nf 2}

# Limits and one step past them
test "L of 0.35 um is accepted" {check::params mos_t [dict replace $mos l 0.35]}
test "L of 0.34 um is refused" {check::params mos_t [dict replace $mos l 0.34]} \
    -error "mos_t: l: 0.34 is under the least allowed value 0.35"
test "W of 0.42 um is accepted" {check::params mos_t [dict replace $mos w 0.42]}
test "W of 0.41 um is refused" {check::params mos_t [dict replace $mos w 0.41]} \
    -error "mos_t: w: 0.41 is under the least allowed value 0.42"
test "switch L of 0.345 um is refused" {check::params switch_t [dict replace $switch l 0.345]} \
    -error "switch_t: l: 0.345 is under*"
test "switch wp of 0.415 um is refused" {check::params switch_t [dict replace $switch wp 0.415]} \
    -error "switch_t: wp: 0.415 is under*"
test "W off the grid is refused" {check::params mos_t [dict replace $mos w 1.0025]} \
    -error "mos_t: w: 1.0025 is off the 0.005 um grid"
test "64 fingers are accepted" {check::params mos_t [dict replace $mos nf 64]}
test "65 fingers are refused" {check::params mos_t [dict replace $mos nf 65]} -error "mos_t: nf: 65 is outside 1 to 64"
test "a fractional finger count is refused" {check::params mos_t [dict replace $mos nf 2.5]} \
    -error "mos_t: nf: '2.5' is not a whole number"
test "an unknown type is refused" {check::params mos_t [dict replace $mos type xfet]} \
    -error "mos_t: type: unknown type 'xfet'*"
test "a missing key is refused" {check::params mos_t [dict remove $mos nf]} -error "mos_t: nf: missing"
test "an unknown key is refused" {check::params mos_t [dict replace $mos fingers 2]} \
    -error "mos_t: fingers: unknown parameter of mos"
test "a tap key is refused, because every mos cell has its tap" {check::params mos_t [dict replace $mos tap 0]} \
    -error "mos_t: tap: unknown parameter of mos"
test "an unknown generator is refused" {check::params mos_t [dict replace $mos generator fet]} \
    -error "mos_t: generator: unknown generator 'fet'"
test "a cell named for another generator is refused" {check::params switch_t $mos} \
    -error "switch_t: generator: a mos cell is named mos_SET"

# MIM array groups and unit size
test "groups that fill the array are accepted" {check::params mim_array_t $mim}
test "groups one unit short are refused" {check::params mim_array_t [dict replace $mim groups {1 1 1}]} \
    -error "mim_array_t: groups: the groups hold 3 units but the array has 4"
test "groups one unit over are refused" {check::params mim_array_t [dict replace $mim groups {1 1 3}]} \
    -error "mim_array_t: groups: the groups hold 5 units but the array has 4"
test "a zero group is refused" {check::params mim_array_t [dict replace $mim groups {0 2 2}]} \
    -error "mim_array_t: groups: '0' is not a positive whole number"
test "a unit of 3.0 um is accepted" {check::params mim_array_t [dict replace $mim unit 3.0]}
test "a unit of 2.995 um is refused" {check::params mim_array_t [dict replace $mim unit 2.995]} \
    -error "mim_array_t: unit: 2.995 is under the least allowed value 3.0"
test "a unit of 30.005 um is refused" {check::params mim_array_t [dict replace $mim unit 30.005]} \
    -error "mim_array_t: unit: 30.005 is over the largest unit 30.0"

# Guard rings
test "a ring pitch of 0.36 um is accepted" {check::params guard_ring_t [dict replace $ring pitch 0.36]}
test "a ring pitch of 0.355 um is refused" {check::params guard_ring_t [dict replace $ring pitch 0.355]} \
    -error "guard_ring_t: pitch: 0.355 is under the least allowed value 0.36"
test "a ring width of 0.335 um is refused" {check::params guard_ring_t [dict replace $ring width 0.335]} \
    -error "guard_ring_t: width: 0.335 is under the least allowed value 0.34"
test "a p ring around a pfet is refused" \
    {check::params guard_ring_t [dict replace $ring device {type pfet w 1.0 l 0.35 nf 2 dummies 1}]} \
    -error "guard_ring_t: device: a p ring takes an nfet"
test "a ring without a device is refused" {check::params guard_ring_t [dict remove $ring device]} \
    -error "guard_ring_t: device: missing"
test "a ring box off the grid is refused" {check::params guard_ring_t [dict replace $ring box {4.0 3.5025}]} \
    -error "guard_ring_t: box: 3.5025 is off the 0.005 um grid"
test "a ring device with L of 0.34 um is refused" \
    {check::params guard_ring_t [dict replace $ring device {type nfet w 1.0 l 0.34 nf 2 dummies 1}]} \
    -error "guard_ring_t: l: 0.34 is under*"

# Parameter files and kits
test "the project's own sets all pass" {
    set count 0
    dict for {cell params} [check::read_sets [file join $::root prims sets.txt]] {
        check::params $cell $params
        incr count
    }
    expr {$count >= 12}
} -result 1
test "a garbled parameter file is refused" {check::read_sets [file join $::root tests cases garbled_sets.txt]} \
    -error "sets: * is not a list of cell names and parameter lists"
test "an odd parameter list is refused" {check::read_sets [file join $::root tests cases odd_sets.txt]} \
    -error "mos_odd: parameters are not a list of names and values"
test "a cell given twice is refused" {check::read_sets [file join $::root tests cases twice_sets.txt]} \
    -error "sets: cell mos_twice is given twice"
test "an empty parameter file is refused" {check::read_sets [scratch_file empty_sets.txt "# nothing\n"]} \
    -error "sets: * holds no parameter set"
test "a missing parameter file is refused" {check::read_sets [file join $::scratch no_such_file.txt]} \
    -error "sets: cannot read *"
test "the kit nokit is refused" {check::kit $::root nokit} \
    -error "kit: no technology file for kit 'nokit'*"

# Pair and mirror
set pair {generator pair type nfet w 1.0 l 0.35 nf 8 rows 2}
set mirror {generator mirror type nfet w 1.0 l 0.5 ratios {1 2 4 8}}
test "a pair of 4 fingers in two rows is accepted" {check::params pair_t [dict replace $pair nf 4 rows 2]}
test "a pair of 6 fingers is refused" {check::params pair_t [dict replace $pair nf 6]} \
    -error "pair_t: nf: 6 is not a multiple of 4*"
test "a pair of 3 rows is refused" {check::params pair_t [dict replace $pair rows 3]} \
    -error "pair_t: rows: 3 is outside 1 to 2"
test "a pair with L of 0.34 um is refused" {check::params pair_t [dict replace $pair l 0.34]} \
    -error "pair_t: l: 0.34 is under*"
test "a mirror ratio of 16 is accepted" {check::params mirror_t [dict replace $mirror ratios {1 16}]}
test "a mirror ratio of 17 is refused" {check::params mirror_t [dict replace $mirror ratios {1 17}]} \
    -error "mirror_t: ratios: '17' is not a whole number from 1 to 16"
test "a mirror without an output is refused" {check::params mirror_t [dict replace $mirror ratios {1}]} \
    -error "mirror_t: ratios: '1' is not a reference and one to five outputs"
test "mirror ratios of 65 slots are refused" {check::params mirror_t [dict replace $mirror ratios {16 16 16 16 1}]} \
    -error "mirror_t: ratios: the ratios add up to 65 slots, more than 64"
test "mirror ratios of 64 slots are accepted" {check::params mirror_t [dict replace $mirror ratios {16 16 16 16}]}
