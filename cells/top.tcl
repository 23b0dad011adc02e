source [file join [file dirname [info script]] dac.tcl]

namespace eval top {}

# The ports of one subcircuit, read from its .subckt line in text.
proc top::ports_of {text cell} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "top: no subcircuit $cell in its netlister's text"
}

proc top::ports {values} {
    set codes [lsearch -all -inline [dac::ports $values] CODE*]
    return [list VDD VSS IBIAS VOUT {*}$codes]
}

# The whole block: one front end and one DAC, each port on the top net of
# its own name. BLEED, PREF and DUMP join them inside the block.
proc top::netlist {values front_text dac_text} {
    set cell [dict get $values top_cell]
    set front [dict get $values front_cell]
    set dac [dict get $values dac_cell]
    set front_ports [ports_of $front_text $front]
    set dac_ports [ports_of $dac_text $dac]
    foreach port [ports $values] {
        if {$port ni $front_ports && $port ni $dac_ports} {
            error "top: port $port of $cell is on neither $front nor $dac"
        }
    }
    set lines [list ".subckt $cell [join [ports $values]]"]
    lappend lines "xfront [join $front_ports] $front"
    lappend lines "xdac [join $dac_ports] $dac"
    lappend lines ".ends $cell"
    return [join $lines \n]
}

proc top::text {values} {
    set front [front_netlist $values]
    set dac [dac::netlist $values]
    return "[leaf dtmon_quad]\n\n$front\n\n$dac\n\n[netlist $values $front $dac]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    write_cell top.tcl $argv top_cell top::text
}
