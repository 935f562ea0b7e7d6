# Top cell wiring: the nets that the loop bench drives from sources join the right pins of the control, the phase
# generator, the decoder and the analog cells in the netlist that xschem writes

source [file join $::root pga netlist.tcl]

# Pins of every instance of one subcircuit of a netlist text, as instance {cell C pins {port net ...}}
proc top_pins {text cell} {
    regsub -all {\n\+} $text { } text
    set found [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $cell\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\.ends} $line]} {
            return $found
        }
        if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set sub [lindex $words end]
            if {![dict exists $pga::ports $sub]} {
                error "top: X$name places $sub, which has no port list"
            }
            set ports [dict get $pga::ports $sub]
            set nets [lrange $words 0 end-1]
            if {[llength $ports] != [llength $nets]} {
                error "top: X$name of $sub has [llength $nets] nets for [llength $ports] ports"
            }
            set pins {}
            foreach port $ports net $nets {
                lappend pins $port $net
            }
            dict set found $name [dict create cell $sub pins $pins]
        }
    }
    error "top: no .subckt $cell ended in the netlist"
}

# Links that must share a net, as {instance port instance port}, written out from the plan of the top cell
proc top_links {} {
    set links {}
    foreach bit {0 1 2 3} {
        lappend links [list control TRIM$bit bias TRIM$bit]
    }
    foreach bit {0 1 2} {
        lappend links [list control CODE$bit decoder CODE$bit]
    }
    foreach bit {0 1 2 3} {
        lappend links [list control ROW$bit rom ROW$bit]
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend links [list control BITLINE$bit rom BITLINE$bit]
    }
    lappend links {control ROM_PREB rom PREB} {control ROM_EN rom EN} {control RUN phases RUN} \
        {control CMFB_PRESET cmfb1 PRESET} {control CMFB_PRESET cmfb2 PRESET} {control CLK phases CLK} {control PD bias PD} {control PD core PD}
    foreach phase {PH1 PH1B} {
        foreach cell {core cmfb1 cmfb2 network} {
            lappend links [list phases $phase $cell $phase]
        }
    }
    lappend links {phases PH1E network PH1E} {phases PH1EB network PH1EB} {phases PH2 decoder PH2} {phases PH2B decoder PH2B} \
        {decoder PF0 cmfb1 PH2} {decoder PFB0 cmfb1 PH2B} {decoder PF0 cmfb2 PH2} {decoder PFB0 cmfb2 PH2B} \
        {decoder GMF bias GMF} {decoder GMFB bias GMFB}
    foreach group {0 1 2 3 4 5} {
        lappend links [list decoder PF$group network PF$group] [list decoder PFB$group network PFB$group]
    }
    foreach group {1 2 3 4 5} {
        lappend links [list decoder PS$group network PS$group] [list decoder PSB$group network PSB$group]
    }
    foreach unit {2 3 4 5 6} {
        lappend links [list decoder EN$unit core EN$unit] [list decoder ENB$unit core ENB$unit]
    }
    foreach group {2 3 4 5} {
        lappend links [list decoder CC$group core CC$group] [list decoder CCB$group core CCB$group]
    }
    return $links
}

# Links whose two pins are on different nets
proc top_broken {instances links} {
    set broken {}
    foreach link $links {
        lassign $link a pa b pb
        foreach name [list $a $b] {
            if {![dict exists $instances $name]} {
                error "top: no instance $name in the top cell"
            }
        }
        set na [dict get $instances $a pins $pa]
        set nb [dict get $instances $b pins $pb]
        if {$na ne $nb} {
            lappend broken "$a.$pa=$na $b.$pb=$nb"
        }
    }
    return $broken
}

set netlist [read_text [file join $::root pga spice pga.spice]]
set top [top_pins $netlist pga]

test "every planned link of the top cell shares a net" {top_broken $top [top_links]} -result {}
test "TRIM1 and TRIM2 swapped at the bias break both links" {
    set swapped [string map {" TRIM1 TRIM2 " " TRIM2 TRIM1 "} $netlist]
    top_broken [top_pins $swapped pga] [top_links]
} -result {{control.TRIM1=TRIM1 bias.TRIM1=TRIM2} {control.TRIM2=TRIM2 bias.TRIM2=TRIM1}}
test "CODE0 and CODE2 swapped at the decoder break both links" {
    set decoder [dict get $top decoder pins]
    set pins [dict replace $decoder CODE0 [dict get $decoder CODE2] CODE2 [dict get $decoder CODE0]]
    top_broken [dict replace $top decoder [dict create cell pga_decoder pins $pins]] [top_links]
} -result {{control.CODE0=CODE0 decoder.CODE0=CODE2} {control.CODE2=CODE2 decoder.CODE2=CODE0}}
test "a link to an instance that the top cell lacks fails" {top_broken $top {{control RUN nowhere RUN}}} -error "top: no instance nowhere in the top cell"
test "an instance with one net too few fails" {
    top_pins [string map {" CMFB_PRESET VDD VSS pga_cmfb2" " VDD VSS pga_cmfb2"} $netlist] pga
} -error "top: Xcmfb2 of pga_cmfb2 has 11 nets for 12 ports"
test "a netlist cut inside the top cell fails" {
    top_pins [string range $netlist 0 [string first "Xbias" $netlist]] pga
} -error "top: no .subckt pga ended in the netlist"
