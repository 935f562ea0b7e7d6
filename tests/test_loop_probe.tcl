# The loop bench's double-injection probe on a macromodel whose loop gain is known

source [file join $::root pga netlist.tcl]

# Two-stage macromodel on each side, fed back through a resistive divider, broken at each output; sign -1 makes the feedback negative
proc probe_deck {sign} {
    set lines [list "* loop probe on a known loop"]
    foreach side {p n} other {n p} {
        lappend lines "G1$side 0 a$side in$side 0 1m" "R1$side a$side 0 1meg" "C1$side a$side 0 1p" \
            "G2$side 0 mid$side a$side 0 [expr {$sign * 1}]m" "R2$side mid$side 0 100k" "C2$side mid$side 0 2p" \
            "Rf$side net$side in$side 10k" "Rg$side in$side 0 10k"
    }
    lappend lines "Vbp netp midp dc 0 ac 0" "Vbn netn midn dc 0 ac 0" "Ibp 0 midp dc 0 ac 0" "Ibn 0 midn dc 0 ac 0"
    lappend lines ".control" "set units = degrees"
    lappend lines {*}[pga::probe_run dm "Vbp Vbn" "Ibp Ibn" "v(netp) - v(netn)" "v(midp) - v(midn)" "(i(vbp) - i(vbn)) / 2" 0.5 pm_deg]

    # Exact loop gain of one side, with the divider loading the output
    lappend lines "  let s = j(2 * pi * frequency)" \
        "  let tloop = 0.5 * 1m * 1meg / (1 + s * 1u) * 1m / (1 / 100k + s * 2p + 1 / 20k)" {*}[pga::margin_lines] \
        "  echo \"exact_pm_deg = \$&margin\"" ".endc" ".end"
    return [join $lines \n]
}

proc probe_margins {sign} {
    set dir [file join $::scratch probe]
    file mkdir $dir
    set deck [scratch_file probe/probe.sp [probe_deck $sign]]
    scratch_file probe/.spiceinit "set num_threads=1\n"
    set here [pwd]
    cd $dir
    lassign [run ngspice -b $deck] status output
    cd $here
    if {![regexp {pm_deg = (\S+)} $output -> probe] || ![regexp {exact_pm_deg = (\S+)} $output -> exact]} {
        error "probe: ngspice gave no margin: [string range $output end-400 end]"
    }
    puts "test: probe [format %.3f $probe] deg, exact [format %.3f $exact] deg"
    return [list $probe $exact]
}

test "the probe reads the exact margin of a known loop within 0.1 degree" {
    lassign [probe_margins -1] probe exact
    expr {abs($probe - $exact) < 0.1}
} -result 1
test "a loop with its feedback turned positive gives no matching margin" {
    catch {probe_margins 1} result
    expr {[llength $result] == 2 && abs([lindex $result 0] - [lindex $result 1]) < 0.1}
} -result 0
