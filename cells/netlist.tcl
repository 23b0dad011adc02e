source [file join [file dirname [info script]] sizing.tcl]

proc um {value} {
    return "[format %g $value]u"
}

proc device {name drain gate source bulk model w l} {
    return "x$name $drain $gate $source $bulk $model w=[um $w] l=[um $l]"
}

# A chain of equal devices or resistor segments from one node to another.
# Each segment is its own instance, so that the layout can match it one to one.
proc chain {prefix inner from to count make} {
    set lines {}
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${inner}$index"}]
        lappend lines [{*}$make ${prefix}$index $node $next]
        set node $next
    }
    return $lines
}

# Equal fingers of one device in parallel, named NAME_1 to NAME_COUNT.
proc fingers {name drain gate source bulk count size} {
    lassign $size model w l
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [device ${name}_$index $drain $gate $source $bulk $model $w $l]
    }
    return $lines
}

proc rppd_segment {size name first second} {
    lassign $size w l
    return "x$name $first $second VSS rppd w=[um $w] l=[um $l]"
}

# Every device with its gate on IBIAS, each made of bias_units equal units
# in parallel, named NAME_1 to NAME_bias_units. The tiler lays them out as one
# common-centroid group beside the diode, whose units are the same, and
# their currents leave the group on TAIL, C1, VB, FT, PREF and DUMP.
proc bias_lines {values} {
    dict with values {}
    set unit [list sg13_hv_nmos $nmos_w $nmos_l]
    set lines [list "* bias group"]
    lappend lines {*}[fingers mbias IBIAS IBIAS VSS VSS $bias_units $unit]
    foreach {name count drain} [list mtail $tail_units TAIL mx $base_units VB mft $follower_tail_units FT \
            mrn 1 PREF mdb $dump_units DUMP] {
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines {*}[fingers $name$index $drain IBIAS VSS VSS $bias_units $unit]
        }
    }

    # the offset sink on the Q1 collector, offset_stack positions in series
    set node C1
    for {set index 1} {$index <= $offset_stack} {incr index} {
        set next [expr {$index == $offset_stack ? "VSS" : "OS$index"}]
        lappend lines {*}[fingers mos$index $node IBIAS $next VSS $bias_units $unit]
        set node $next
    }
    return $lines
}

proc core_lines {values} {
    dict with values {}
    set nmos [list $nmos_w $nmos_l]
    set quads [expr {$units_per_side / $units_per_quad}]

    set lines [bias_lines $values]

    lappend lines "* emitter degeneration"
    set re [list $re_w $re_l]
    lappend lines {*}[chain re1_ RE1_ E1 TAIL $re_segments [list rppd_segment $re]]
    lappend lines {*}[chain re2_ RE2_ E2 TAIL $re_segments [list rppd_segment $re]]

    lappend lines "* transducers, Q1 at the hot edge"
    for {set index 1} {$index <= $quads} {incr index} {
        lappend lines "xq1_$index C1 VB E1 VSS dtmon_quad"
    }
    for {set index 1} {$index <= $quads} {incr index} {
        lappend lines "xq2_$index BLEED VB E2 VSS dtmon_quad"
    }

    # Each mirror device is split into equal fingers, each its own instance,
    # so that the tiler can lay every pair out as a common-centroid group.
    lappend lines "* load mirrors"
    set pmos [list sg13_hv_pmos [expr {double($pmos_w) / $mirror_fingers}] $pmos_l]
    set mirror_nmos [list sg13_hv_nmos [expr {double($mirror_nmos_w) / $mirror_nmos_fingers}] $mirror_nmos_l]
    lappend lines {*}[fingers m1a C1 C1 VDD VDD $mirror_fingers $pmos]
    lappend lines {*}[fingers m1b OUT C1 VDD VDD $mirror_fingers $pmos]
    lappend lines {*}[fingers m2a BLEED BLEED VDD VDD $mirror_fingers $pmos]
    lappend lines {*}[fingers m2b N3 BLEED VDD VDD $mirror_fingers $pmos]
    lappend lines {*}[fingers m3a N3 N3 VSS VSS $mirror_nmos_fingers $mirror_nmos]
    lappend lines {*}[fingers m3b OUT N3 VSS VSS $mirror_nmos_fingers $mirror_nmos]

    # Both collectors feed the base node through equal drops, so the base
    # sits V_X below the collectors. The sink's current keeps both load
    # diodes on while the pair is still off in a supply ramp, which holds
    # VCE near V_X + VBE there too.
    lappend lines "* base reference, V_X below the collectors"
    set rx [list $rx_w $rx_l]
    lappend lines {*}[chain rxa XA C1 VB $rx_segments [list rppd_segment $rx]]
    lappend lines {*}[chain rxb XB BLEED VB $rx_segments [list rppd_segment $rx]]
    return $lines
}

# The non-inverting input sits on the diode side of the load mirror, and
# VOUT feeds back to the other input.
proc follower_lines {values} {
    dict with values {}
    set lines [list "* output follower, OUT to VOUT"]
    lappend lines [device mf1 FD OUT FT VSS sg13_hv_nmos $follower_input_w $follower_input_l]
    lappend lines [device mf2 VOUT VOUT FT VSS sg13_hv_nmos $follower_input_w $follower_input_l]
    lappend lines [device mf3 FD FD VDD VDD sg13_hv_pmos $follower_load_w $follower_load_l]
    lappend lines [device mf4 VOUT FD VDD VDD sg13_hv_pmos $follower_load_w $follower_load_l]
    return $lines
}

proc front_netlist {values} {
    set cell [dict get $values front_cell]
    set lines [list ".subckt $cell VDD VSS IBIAS BLEED VOUT PREF DUMP"]
    lappend lines {*}[core_lines $values] {*}[follower_lines $values] ".ends $cell"
    return [join $lines \n]
}

proc leaf {name} {
    set handle [open [file join [file dirname [info script]] $name.spice] r]
    set text [read $handle]
    close $handle
    return [string trimright $text]
}

# Writes the netlist of one cell for a netlister run as a script: usage
# cells/SCRIPT SIZING OUTPUT, with the cell named by the sizing file's key.
proc write_cell {script arguments key compose} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh cells/$script SIZING OUTPUT"
        exit 2
    }
    lassign $arguments sizing_path output
    if {[catch {sizing::read $sizing_path} values]} {
        puts stderr $values
        exit 1
    }
    set text "* [dict get $values $key], written by cells/$script from $sizing_path\n"
    append text [{*}$compose $values] \n
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

proc front_text {values} {
    return "[leaf dtmon_quad]\n\n[front_netlist $values]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    write_cell netlist.tcl $argv front_cell front_text
}
