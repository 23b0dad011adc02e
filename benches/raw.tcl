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
    # The sections are found by string search. A regular expression over the
    # whole text took 0.8 s on the first sweep of a dac sample.
    set listed_at [string first "\nVariables:" $text]
    set values_at [string first "\nValues:" $text [expr {$listed_at + 1}]]
    if {$listed_at < 0 || $values_at < 0
            || ![regexp {^[ \t\r]*\n(.*)$} [string range $text [expr {$listed_at + 11}] [expr {$values_at - 1}]] -> listed]
            || ![regexp -indices {^[ \t\r]*\n} [string range $text [expr {$values_at + 8}] end] blank]} {
        error "raw: '$path' has no Variables and Values sections"
    }
    set values [string range $text [expr {$values_at + 8 + [lindex $blank 1] + 1}] end]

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
