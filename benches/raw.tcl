namespace eval raw {}

# Vector name as a bench asks for it: lower case, with a branch current
# written i(SOURCE) whichever way ngspice named it.
proc raw::name {name} {
    set name [string tolower $name]
    if {[regexp {^(.*)#branch$} $name -> source]} {
        return "i($source)"
    }
    return $name
}

# Reads an ngspice raw file written with filetype=ascii and returns a dict
# of vector name and values. A file that is cut short, garbled or complex
# is refused.
proc raw::read {path} {
    if {[catch {open $path r} handle]} {
        error "raw: cannot read '$path'"
    }
    set text [::read $handle]
    close $handle

    foreach key {{No. Variables} {No. Points} Flags} {
        if {![regexp -line "^$key:\\s*(.*)\$" $text -> value]} {
            error "raw: '$path' has no '$key' line"
        }
        dict set header $key [string trim $value]
    }
    if {[dict get $header Flags] ne "real"} {
        error "raw: '$path' holds [dict get $header Flags] data, and only real data is read"
    }
    set variables [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $variables] || ![string is integer -strict $points]
            || $variables < 1 || $points < 1} {
        error "raw: '$path' gives $variables variables and $points points"
    }
    # The section lines are found first and the text between them taken by
    # index. A regular expression that captured the sections took 0.8 s on
    # the first sweep of a dac sample.
    if {![regexp -indices {\nVariables:[ \t\r]*\n} $text listed_line]
            || ![regexp -indices -start [lindex $listed_line 1] {\nValues:[ \t\r]*\n} $text values_line]} {
        error "raw: '$path' has no Variables and Values sections"
    }
    set listed [string range $text [lindex $listed_line 1]+1 [lindex $values_line 0]-1]
    set values [string range $text [lindex $values_line 1]+1 end]

    set names {}
    foreach line [split [string trim $listed] \n] {
        if {[llength $line] < 2 || [lindex $line 0] != [llength $names]} {
            error "raw: '$path' lists variable '[string trim $line]' out of order"
        }
        lappend names [name [lindex $line 1]]
    }
    if {[llength $names] != $variables} {
        error "raw: '$path' lists [llength $names] variables, and its header says $variables"
    }

    set words [regexp -all -inline {\S+} $values]
    if {[llength $words] != $points * ($variables + 1)} {
        error "raw: '$path' holds [llength $words] values, and $points points of $variables variables need [expr {$points * ($variables + 1)}]"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $position] != $point} {
            error "raw: point $point of '$path' is numbered '[lindex $words $position]'"
        }
        incr position
        foreach name $names {
            set value [lindex $words $position]
            if {![string is double -strict $value]} {
                error "raw: '$value' in '$path' is not a number"
            }
            dict lappend result $name $value
            incr position
        }
    }
    return $result
}

proc raw::vector {vectors name} {
    if {![dict exists $vectors $name]} {
        error "raw: no vector $name among [llength [dict keys $vectors]]"
    }
    return [dict get $vectors $name]
}

# The values of every vector at point INDEX, each as a vector of one point.
proc raw::point {vectors index} {
    return [dict map {name values} $vectors {
        if {$index < 0 || $index >= [llength $values]} {
            error "raw: no point $index in vector $name of [llength $values] points"
        }
        lindex $values $index
    }]
}
