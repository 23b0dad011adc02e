namespace eval probes {
    variable decoder {^(code|cn|cp|row|col|rowl|coll|on|off|onb|offb)[0-9]+(_[0-9]+)?n?$|^m(g|row|col|ci|bi)[0-9].*$}
}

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

# The netlist of a reduced DAC without its decoder, and the switch gates
# that the decoder drove, each {NODE SIDE KIND INDEX} with SIDE on or off,
# KIND empty for a segment and b for a binary bit. Every device whose
# terminals all lie on decoder nets or supplies goes. On the extracted DAC
# the decoder's 2,350 devices took 24 of the 27 Newton iterations of a warm
# operating point, half the parse time, and a full gmin stepping at every
# change of code. A decoder net left on another device is an error.
proc probes::strip_gates {text} {
    variable decoder
    set lines {}
    set gates [dict create]
    set left [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[xX]*} [lindex $words 0]] || [llength $words] < 6} {
            lappend lines $line
            continue
        }
        set nets [lmap word [lrange $words 1 4] {net $word}]
        set outside 0
        foreach name $nets {
            if {![regexp $decoder $name] && $name ni {vdd vss}} {
                set outside 1
            }
        }
        if {!$outside} {
            continue
        }
        if {[regexp {^(on|off)(b?)([0-9]+)$} [lindex $nets 1] -> side kind index]} {
            dict set gates [lindex $words 2] [list [lindex $words 2] $side $kind [scan $index %d]]
        } else {
            foreach name $nets {
                if {[regexp $decoder $name]} {
                    dict set left $name [lindex $words 0]
                }
            }
        }
        lappend lines $line
    }
    if {[dict size $left]} {
        set name [lindex [dict keys $left] 0]
        error "probes: [dict get $left $name] keeps decoder net $name, which is no switch gate"
    }
    if {![dict size $gates]} {
        error "probes: the netlist has no segment and bit switches"
    }
    return [list [join $lines \n] [dict values $gates]]
}

# segments and binary bits that the switch gates name
proc probes::extent {gates} {
    set segments 0
    set binary 0
    foreach gate $gates {
        lassign $gate node side kind index
        if {$kind eq ""} {
            set segments [expr {max($segments, $index)}]
        } else {
            set binary [expr {max($binary, $index + 1)}]
        }
    }
    if {!$segments || !$binary} {
        error "probes: the switches name $segments segments and $binary binary bits"
    }
    return [list $segments $binary]
}

# The netlist without its decoder, with each switch gate tied inside its
# cell to the rail that the decoder gives it at the code.
proc probes::strip {text code} {
    lassign [strip_gates $text] text gates
    lassign [extent $gates] segments binary
    if {$code < 0 || $code >= (($segments + 1) << $binary)} {
        error "probes: code $code lies outside the DAC's $binary binary bits and $segments segments"
    }
    set lines [split $text \n]
    set ends [lsearch -regexp -all $lines {(?i)^\s*\.ends\M}]
    if {[llength $ends] != 1} {
        error "probes: the DAC to strip must be the netlist's one cell, and it holds [llength $ends]"
    }
    set ties {}
    foreach gate $gates {
        lassign $gate node side kind index
        set on [expr {$kind eq "" ? $index <= ($code >> $binary) : ($code >> $index) & 1}]
        lappend ties "vtie_$node $node [expr {($side eq "on") == $on ? "vdd" : "vss"}] 0"
    }

    # The ties go in name order. In the order of their switches, each KLU
    # factorisation of the extracted DAC took seven times as long.
    return [join [linsert $lines [lindex $ends 0] {*}[lsort $ties]] \n]
}

# The netlist for operating points alone. Capacitors go, and every net but
# those that carry a unit's current or set its gate is merged into one node,
# so that only the resistance of those nets stays. VSS, VDD and the decoder's
# nets then lose theirs, which on the first extracted DAC moved the DNL and
# INL by under 1e-5 LSB and every unit alike by 0.12 %, and cut the time of
# a run from 347 s to 43 s.
proc probes::reduce {text kept} {
    set text [string map {"\n+" " "} $text]
    lassign [joins $text] aliases dropped
    set lines {}
    foreach line [split $text \n] {
        set first [string tolower [string index [string trimleft $line] 0]]
        if {$first eq "c" && [regexp {^\s*\S+\s+\S+\s+\S+\s+\S} $line]} {
            continue
        }
        if {$first ni {r x}} {
            lappend lines $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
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
            if {[dict exists $aliases [string tolower $node]]} {
                set node [dict get $aliases [string tolower $node]]
                lset words $index $node
            }
            if {![regexp $kept [net $node]]} {
                lset words $index [net $node]
            }
        }
        if {$first eq "r" && ([lindex $words 1] eq [lindex $words 2]
                || [dict exists $dropped [string tolower [lindex $words 0]]])} {
            continue
        }
        lappend lines [join $words]
    }
    return [join $lines \n]
}

# Pieces of one net that a resistor of under FLOOR ohms joins. Returns
# {ALIASES DROPPED}: ALIASES a dict of a joined piece's name in lower case
# and the name of the piece that stands for it, DROPPED a dict whose keys
# are the joining resistors' names in lower case. The extraction writes a
# piece of no resistance as 1 mOhm, and on the whole block three such
# pieces on BLEED, C1 and VB put conductances of 1,000 S beside the 1e-12 S
# of gmin. Newton then stopped wherever round-off let it, up to 0.1 mV away
# on the gate lines, and a sweep carried that state on after a fallback
# (dac testbench note, Second states). A net is never joined to another.
proc probes::joins {text {floor 0.01}} {
    set parent [dict create]
    set names [dict create]
    set dropped [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([rR]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]
                || ![string is double -strict $value] || $value >= $floor || [net $a] ne [net $b]} {
            continue
        }
        foreach piece [list $a $b] {
            if {![dict exists $names [string tolower $piece]]} {
                dict set names [string tolower $piece] $piece
            }
        }
        set a [root $parent [string tolower $a]]
        set b [root $parent [string tolower $b]]
        # the bare net name, which may be a port, stands for the pieces
        if {$b eq [net $b]} {
            lassign [list $b $a] a b
        }
        if {$a ne $b} {
            dict set parent $b $a
        }
        dict set dropped [string tolower $name] 1
    }
    set aliases [dict create]
    foreach key [dict keys $parent] {
        dict set aliases $key [dict get $names [root $parent $key]]
    }
    return [list $aliases $dropped]
}

proc probes::root {parent key} {
    while {[dict exists $parent $key]} {
        set key [dict get $parent $key]
    }
    return $key
}

# Weights from an operating point's VECTORS, a dict of vector name and
# values as raw::read returns it, each weight the sum of its two switch
# currents. Returns {WEIGHTS BLEED}, a dict of group and current and the
# sum of the BLEED switches' currents.
proc probes::currents {vectors probes} {
    set currents [dict create]
    set bleed 0.0
    foreach probe $probes {
        lassign $probe source group side
        set name [string tolower "i(v.xdut.$source)"]
        if {![dict exists $vectors $name] || [llength [dict get $vectors $name]] != 1
                || ![string is double -strict [dict get $vectors $name]]} {
            error "the deck wrote no current for the $side switch of $group"
        }
        set current [dict get $vectors $name]
        if {![dict exists $currents $group]} {
            dict set currents $group 0.0
        }
        dict set currents $group [expr {[dict get $currents $group] + abs($current)}]
        if {$side eq "bleed"} {
            set bleed [expr {$bleed + abs($current)}]
        }
    }
    return [list $currents $bleed]
}
