namespace eval units {}

proc units::subcircuits {path} {
    set handle [open $path r]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set cells [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[string tolower [string index [string trimleft $line] 0]] ni {. x}} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {![string match *=* $word]} {
                    lappend ports $word
                }
            }
            dict set cells $name [list $ports {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match x* $first]} {
            set nets {}
            foreach word [lrange $words 1 end] {
                if {![string match *=* $word]} {
                    lappend nets $word
                }
            }
            lassign [dict get $cells $name] ports instances
            lappend instances [list $first [lrange $nets 0 end-1] [lindex $nets end]]
            dict set cells $name [list $ports $instances]
        }
    }
    return $cells
}

# A net's parasitic pieces are NET__something, so only the name before the
# first double underscore identifies it.
proc units::net {name} {
    return [lindex [split [string map {__ \x01} $name] \x01] 0]
}

proc units::walk {cells cell path nets} {
    set found {}
    lassign [dict get $cells $cell] ports instances
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    foreach instance $instances {
        lassign $instance name pins model
        set mapped {}
        foreach pin [lmap pin $pins {net $pin}] {
            lappend mapped [expr {[dict exists $map $pin] ? [dict get $map $pin] : "$path.$pin"}]
        }
        if {$model eq "npn13g2"} {
            if {[llength $pins] != 4} {
                error "units: $name in $cell has [llength $pins] nodes, and an npn13G2 has 4"
            }
            lappend found [list "q.$path.$name.qnpn13g2" {*}[lrange $mapped 0 2]]
        } elseif {[dict exists $cells $model]} {
            lappend found {*}[walk $cells $model "$path.$name" $mapped]
        }
    }
    return $found
}

# Units whose collector is BLEED belong to Q2, and the others to Q1, except
# dummies, whose collector, base and emitter are one net. BLEED is a port of
# the front end and an inner net of the whole block.
proc units::find {path cell instance} {
    set cells [subcircuits $path]
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        error "units: $path has no subcircuit $cell"
    }
    lassign [dict get $cells $cell] ports
    set q1 {}
    set q2 {}
    set collectors {}
    foreach unit [walk $cells $cell $instance $ports] {
        lassign $unit name collector base emitter
        if {$collector eq $base && $base eq $emitter} {
            continue
        }
        if {$collector eq "bleed" || [string match *.bleed $collector]} {
            lappend q2 $name
        } else {
            lappend q1 $name
            lappend collectors $collector
        }
    }
    if {![llength $q1] || [llength $q1] != [llength $q2]} {
        error "units: $cell in $path has [llength $q1] Q1 units and [llength $q2] Q2 units"
    }
    if {[llength [lsort -unique $collectors]] != 1} {
        error "units: the Q1 units of $cell in $path have collectors [lsort -unique $collectors]"
    }
    return [list [lsort -dictionary $q1] [lsort -dictionary $q2]]
}

proc units::lists {q1 q2} {
    set lines {}
    foreach side {q1 q2} names [list $q1 $q2] {
        lappend lines "set ${side}_units = ( [join $names] )"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/units.tcl NETLIST CELL INSTANCE"
        exit 2
    }
    if {[catch {units::find {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    puts [units::lists {*}$result]
}
