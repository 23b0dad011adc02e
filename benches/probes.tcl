namespace eval probes {}

proc probes::net {name} {
    return [lindex [split [string map {__ \x01} [string tolower $name]] \x01] 0]
}

# Puts a 0 V source in series with the segment-side terminal of every
# switch of the DAC cell, so that one operating point gives the current of
# every segment and bit. Returns {TEXT PROBES}, PROBES a list of
# {source group side} with group sK or bB and side bleed or dump. Magic may
# write a switch with drain and source exchanged, so the terminals are told
# apart by their nets.
proc probes::insert {text cell} {
    set cell [string tolower $cell]
    set text [string map {"\n+" " "} $text]
    set lines {}
    set probes {}
    set inside 0
    set seen [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
        } elseif {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || ![string match x* $first] || [llength $words] < 6
                || [string tolower [lindex $words 5]] ne "sg13_hv_nmos"} {
            lappend lines $line
            continue
        }
        lassign [lrange $words 1 4] drain gate source
        set group ""
        foreach outer [list $drain $source] inner [list $source $drain] position {3 1} {
            set side [net $outer]
            if {$side ni {bleed dump}} {
                continue
            }
            if {[regexp {^d(\d+)$} [net $inner] -> index]} {
                set group s$index
            } elseif {[regexp {^db(\d+)$} [net $inner] -> index]} {
                set group b$index
            } else {
                continue
            }
            set control [expr {$side eq "bleed" ? "on" : "off"}]
            set expected [expr {[string index $group 0] eq "s" ? "$control$index" : "${control}b$index"}]
            if {[net $gate] ne $expected} {
                error "probes: [lindex $words 0] joins [net $inner] to $side, and its gate is [net $gate], not $expected"
            }
            if {[dict exists $seen $group $side]} {
                error "probes: $group has two switches to $side, [dict get $seen $group $side] and [lindex $words 0]"
            }
            dict set seen $group $side [lindex $words 0]
            set source_name vprobe_${group}_$side
            lset words $position ${inner}_probe_$side
            lappend lines [join $words] "$source_name $inner ${inner}_probe_$side 0"
            lappend probes [list $source_name $group $side]
            break
        }
        if {$group eq ""} {
            lappend lines $line
        }
    }
    if {![llength $probes]} {
        error "probes: the netlist has no switch of $cell between a segment node and BLEED or DUMP"
    }
    dict for {group sides} $seen {
        if {[dict size $sides] != 2} {
            error "probes: $group has a switch to [dict keys $sides] only"
        }
    }
    return [list [join $lines \n] $probes]
}

# The netlist for operating points alone. Capacitors go, and every net but
# those that carry a unit's current or set its gate is merged into one node,
# so that only the resistance of those nets stays. VSS, VDD and the decoder's
# nets then lose theirs, which on the first extracted DAC moved the DNL and
# INL by under 1e-5 LSB and every unit alike by 0.12 %, and cut the time of
# a run from 347 s to 43 s.
proc probes::reduce {text kept} {
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first eq "c" && [llength $words] >= 4} {
            continue
        }
        if {$first ni {r x}} {
            lappend lines $line
            continue
        }
        set count 0
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            incr count
        }
        if {$first eq "x"} {
            incr count -1
        } else {
            set count 2
        }
        for {set index 1} {$index <= $count} {incr index} {
            set node [lindex $words $index]
            if {![regexp $kept [net $node]]} {
                lset words $index [net $node]
            }
        }
        if {$first eq "r" && [lindex $words 1] eq [lindex $words 2]} {
            continue
        }
        lappend lines [join $words]
    }
    return [join $lines \n]
}
