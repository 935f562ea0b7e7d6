# Row ends and centroids of the pair and mirror placements

source [file join $::root prims check.tcl]
check::kit $::root sky130
foreach part {draw rows pair mirror} {
    source [file join $::root prims $part.tcl]
}

# Give each device its stress sum 1/(SA+L/2) + 1/(SB+L/2) over its fingers, its count of
# end source regions and its slot centroid. Every strip is one diffusion with a dummy
# gate at each end, and slot k of it holds gates 2k+1 and 2k+2. Pair strips are rows
# stacked at one x, and mirror strips are single slots side by side.
proc stress {strips l side_by_side} {
    set sd [tech::r sd_length]
    set pitch [expr {$l + $sd}]
    if {![llength $strips]} {
        error "stress: no strip"
    }
    set figures [dict create]
    set row 0
    foreach strip $strips {
        set slots [llength $strip]
        if {!$slots} {
            error "stress: strip $row has no slot"
        }
        set gates [expr {2 * $slots + 2}]
        set slot 0
        foreach device $strip {
            if {![string is integer -strict $device] || $device < 0} {
                error "stress: '$device' is not a device"
            }
            foreach gate [list [expr {2 * $slot + 1}] [expr {2 * $slot + 2}]] {
                set sa [expr {$sd + $gate * $pitch}]
                set sb [expr {$sd + ($gates - 1 - $gate) * $pitch}]
                dict set figures $device lod [expr {[dict_value $figures $device lod] + 1.0 / ($sa + $l / 2) + 1.0 / ($sb + $l / 2)}]
            }
            set ends [expr {($slot == 0) + ($slot == $slots - 1)}]
            dict set figures $device ends [expr {[dict_value $figures $device ends] + $ends}]
            set x [expr {$side_by_side ? $row : $slot}]
            set y [expr {$side_by_side ? 0 : $row}]
            dict set figures $device x [expr {[dict_value $figures $device x] + $x}]
            dict set figures $device y [expr {[dict_value $figures $device y] + $y}]
            dict set figures $device slots [expr {[dict_value $figures $device slots] + 1}]
            incr slot
        }
        incr row
    }
    return $figures
}

proc dict_value {figures device key} {
    if {[dict exists $figures $device $key]} {
        return [dict get $figures $device $key]
    }
    return 0
}

# Hold every device to the first per unit of its size, and give the first difference found
proc balance {strips l side_by_side sizes} {
    set figures [stress $strips $l $side_by_side]
    if {[llength [dict keys $figures]] != [llength $sizes]} {
        error "balance: [llength $sizes] sizes for devices [lsort [dict keys $figures]]"
    }
    set first ""
    for {set device 0} {$device < [llength $sizes]} {incr device} {
        if {![dict exists $figures $device]} {
            error "balance: device $device has no slot"
        }
        set size [lindex $sizes $device]
        set unit [dict create \
            lod [expr {[dict get $figures $device lod] / $size}] \
            ends [expr {double([dict get $figures $device ends]) / $size}] \
            x [expr {double([dict get $figures $device x]) / [dict get $figures $device slots]}] \
            y [expr {double([dict get $figures $device y]) / [dict get $figures $device slots]}]]
        if {$first eq ""} {
            set first $unit
            continue
        }
        foreach key {lod ends x y} {
            set want [dict get $first $key]
            set have [dict get $unit $key]
            if {abs($have - $want) > 1e-9 * max(1.0, abs($want))} {
                return "device $device has $key [format %.6g $have] a unit, device 0 [format %.6g $want]"
            }
        }
    }
    return ""
}

# Write a plan as letters, one string a strip
proc letters {strips} {
    return [join [lmap strip $strips {string map {0 A 1 B 2 C 3 D 4 E 5 F} [join $strip ""]}] /]
}

# Read strips written as letters
proc strips {text} {
    return [lmap strip [split $text /] {lmap letter [split $strip ""] {expr {[scan $letter %c] - 65}}}]
}

# Check the figures against a hand calculation
test "one slot alone at L 0.5 um has stress 2/1.33 + 2/2.12 = 2.4472 a um" {
    format %.4f [dict get [stress {{0}} 0.5 1] 0 lod]
} -result 2.4472
test "one slot alone has both end sources" {dict get [stress {{0}} 0.5 1] 0 ends} -result 2
test "A B B A gives A both row ends" {
    set figures [stress [strips ABBA] 0.5 0]
    list [dict get $figures 0 ends] [dict get $figures 1 ends]
} -result {2 0}

# Catch the placements that the probe found unbalanced, in both orders
test "B A A B is caught" {balance [strips BAAB] 0.5 0 {2 2}} -result "device 1 has lod 1.5341 a unit, device 0 1.02602"
test "A B B A is caught" {balance [strips ABBA] 0.5 0 {2 2}} -result "device 1 has lod 1.02602 a unit, device 0 1.5341"
test "B A B A A B A B is caught" {string match "device 1 has lod *" [balance [strips BABAABAB] 0.35 0 {4 4}]} -result 1
test "a one-row mirror B A B of 1:2 is caught" {string match "device 1 has lod *" [balance [strips BAB] 0.5 0 {1 2}]} -result 1
test "A B B A B A A B balances" {balance [strips ABBABAAB] 0.35 0 {4 4}} -result ""
test "A B as one mirror slot each is off centre" {balance [strips A/B] 0.5 1 {1 1}} -result "device 1 has x 1 a unit, device 0 0"

# Refuse missing and garbled plans
test "an empty plan fails" {balance {} 0.5 0 {1 1}} -error "stress: no strip"
test "an empty strip fails" {balance {{0 1} {}} 0.5 0 {1 1}} -error "stress: strip 1 has no slot"
test "a garbled device fails" {balance {{0 x}} 0.5 0 {1 1}} -error "stress: 'x' is not a device"
test "a device without a slot fails" {balance {{0 2}} 0.5 0 {1 1 1}} -error "balance: 3 sizes for devices 0 2"

# Place every project set
set sets [check::read_sets [file join $::root prims sets.txt]]
set placed 0
dict for {cell params} $sets {
    set generator [dict get $params generator]
    if {$generator eq "pair"} {
        set rows [dict get $params rows]
        set plan [pair::plan $rows [expr {[dict get $params nf] / $rows}]]
        set sizes {1 1}
        set side_by_side 0
    } elseif {$generator eq "mirror"} {
        set sizes [dict get $params ratios]
        set plan [mirror::plan [check::mirror_slots $cell $sizes]]
        set side_by_side 1
    } else {
        continue
    }
    test "$cell ([letters $plan]) gives every device its share of stress, row ends and centroid" \
        [list balance $plan [dict get $params l] $side_by_side $sizes]
    incr placed
}
test "the project has pairs and mirrors to place" {expr {$placed >= 7}} -result 1

# Place every pair that the checks accept
test "every one-row pair of 8 to 64 slots balances" {
    set misses {}
    for {set nf 8} {$nf <= 64} {incr nf 4} {
        check::params pair_t [list generator pair type nfet w 1.0 l 0.35 nf $nf rows 1]
        set result [balance [pair::plan 1 $nf] 0.35 0 {1 1}]
        if {$result ne ""} {lappend misses "$nf: $result"}
    }
    set misses
} -result {}
test "every two-row pair of 4 to 64 slots balances" {
    set misses {}
    for {set nf 4} {$nf <= 64} {incr nf 4} {
        check::params pair_t [list generator pair type nfet w 1.0 l 0.35 nf $nf rows 2]
        set result [balance [pair::plan 2 [expr {$nf / 2}]] 0.35 0 {1 1}]
        if {$result ne ""} {lappend misses "$nf: $result"}
    }
    set misses
} -result {}
test "one row of 8 slots is A B B A B A A B" {letters [pair::plan 1 8]} -result ABBABAAB
test "two rows of 2 slots cross as A B over B A" {letters [pair::plan 2 2]} -result AB/BA

# Refuse one-row pairs that cannot give each device one end
set pair {generator pair type pfet w 2.0 l 0.5 nf 4 rows 1}
test "a one-row pair of 4 slots is refused" {check::params pair_t $pair} \
    -error "pair_t: nf: 4 slots in one row cannot give each device one row end about the centre (use rows 2, or nf 8 or more)"
test "a one-row pair of 8 slots is accepted" {check::params pair_t [dict replace $pair nf 8]}
test "a two-row pair of 4 slots is accepted" {check::params pair_t [dict replace $pair rows 2]}
test "the pair generator refuses 4 slots in one row" {pair::plan 1 4} \
    -error "pair: 4 slots in one row cannot give each device one row end about the centre"

# Double or refuse mirror lists that cannot sit about the centre
set mirror {generator mirror type nfet w 1.0 l 0.5 ratios {1 2}}
test "a mirror of 1:2 keeps its slots" {check::mirror_slots mirror_t {1 2}} -result {1 2}
test "a mirror of 1:1 is doubled" {check::mirror_slots mirror_t {1 1}} -result {2 2}
test "a mirror of 1:3 is doubled" {check::mirror_slots mirror_t {1 3}} -result {2 6}
test "a mirror of 3:1 is doubled" {check::mirror_slots mirror_t {3 1}} -result {6 2}
test "a mirror of 1:1 doubled has both centroids on the centre" {
    set plan [mirror::plan [check::mirror_slots mirror_t {1 1}]]
    list [letters $plan] [balance $plan 0.5 1 {1 1}]
} -result {B/A/A/B {}}
test "a mirror of 1:3 doubled has both centroids on the centre" {
    set plan [mirror::plan [check::mirror_slots mirror_t {1 3}]]
    list [letters $plan] [balance $plan 0.5 1 {1 3}]
} -result {B/B/B/A/A/B/B/B {}}
test "a mirror of 1:15:16, doubled to 64 slots, is accepted" {check::params mirror_t [dict replace $mirror ratios {1 15 16}]}
test "a mirror of 1:1:16:16, doubled to 68 slots, is refused" {check::params mirror_t [dict replace $mirror ratios {1 1 16 16}]} \
    -error "mirror_t: ratios: {1 1 16 16} has 2 odd ratios, which cannot all sit about the centre, and doubled to {2 2 32 32} it takes 68 slots, more than 64"
test "the mirror generator refuses 1:3 undoubled" {mirror::plan {1 3}} \
    -error "mirror: ratios {1 3} cannot be placed about the centre of the row"
test "the check says that it doubles a mirror of 1:3" {
    set script [scratch_file placement_note.tcl [join [list \
        "source [list [file join $::root prims check.tcl]]" \
        "check::kit [list $::root] sky130" \
        "check::params mirror_t {[dict replace $mirror ratios {1 3}]}"] \n]]
    run tclsh $script
} -result {0 {check: mirror_t: ratios: {1 3} cannot sit about the centre with more than one odd ratio, so it is drawn as {2 6}}}
