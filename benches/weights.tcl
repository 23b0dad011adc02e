namespace eval weights {
    variable bits 10
}

# Reads a weight file of "segment K AMPERES" and "bit B AMPERES" lines and
# returns {segments LIST bits LIST}, segment 1 and bit 0 first. Every
# segment and bit of one 10-bit segmented DAC must be there once, with a
# positive current, or the file is refused.
proc weights::read {path} {
    variable bits
    if {[catch {open $path r} handle]} {
        error "weights: cannot read '$path'"
    }
    set text [::read $handle]
    close $handle

    set found [dict create segment {} bit {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(segment|bit)\s+(\d+)\s+(\S+)\s*$} $line -> kind index value]
                || ![string is double -strict $value]} {
            error "weights: line $number of '$path' is not 'segment K AMPERES' or 'bit B AMPERES': '$line'"
        }
        if {!($value > 0) || $value == Inf} {
            error "weights: $kind $index in '$path' carries $value A, which is not a positive current"
        }
        set index [scan $index %d]
        if {[dict exists $found $kind $index]} {
            error "weights: $kind $index appears twice in '$path'"
        }
        dict set found $kind $index $value
    }

    set binary [dict size [dict get $found bit]]
    set segments [dict size [dict get $found segment]]
    if {$binary == 0 && $segments == 0} {
        error "weights: '$path' holds no weights"
    }
    if {$binary < 1 || $binary >= $bits} {
        error "weights: '$path' has $binary binary bits, and a segmented $bits-bit DAC has 1 to [expr {$bits - 1}]"
    }
    set expected [expr {(1 << ($bits - $binary)) - 1}]
    set result [dict create segments {} bits {}]
    for {set index 0} {$index < $binary} {incr index} {
        if {![dict exists $found bit $index]} {
            error "weights: '$path' lacks bit $index"
        }
        dict lappend result bits [dict get $found bit $index]
    }
    for {set index 1} {$index <= $expected} {incr index} {
        if {![dict exists $found segment $index]} {
            error "weights: '$path' lacks segment $index of the $expected that $binary binary bits need"
        }
        dict lappend result segments [dict get $found segment $index]
    }
    if {$segments != $expected} {
        error "weights: '$path' has $segments segments, and $binary binary bits need $expected"
    }
    return $result
}

# current of every code, 0 to 1023, with segments switched on in order
proc weights::levels {weights} {
    variable bits
    set segments [dict get $weights segments]
    set binary [llength [dict get $weights bits]]
    set levels {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set level 0.0
        foreach weight [lrange $segments 0 [expr {($code >> $binary) - 1}]] {
            set level [expr {$level + $weight}]
        }
        set bit 0
        foreach weight [dict get $weights bits] {
            if {($code >> $bit) & 1} {
                set level [expr {$level + $weight}]
            }
            incr bit
        }
        lappend levels $level
    }
    return $levels
}

# DNL and INL against the end-point LSB. carry_max_lsb is the largest
# positive step error, which spends the margin of the step row.
proc weights::figures {weights} {
    set levels [levels $weights]
    set top [expr {[llength $levels] - 1}]
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / $top}]
    set dnl_min Inf
    set carry_max -Inf
    set inl_max -1.0
    for {set code 1} {$code <= $top} {incr code} {
        set dnl [expr {([lindex $levels $code] - [lindex $levels $code-1]) / $lsb - 1}]
        if {$dnl < $dnl_min} {
            set dnl_min $dnl
            set dnl_code $code
        }
        if {$dnl > $carry_max} {
            set carry_max $dnl
            set carry_code $code
        }
        set inl [expr {abs(([lindex $levels $code] - [lindex $levels 0]) / $lsb - $code)}]
        if {$inl > $inl_max} {
            set inl_max $inl
            set inl_code $code
        }
    }
    return [dict create lsb $lsb dnl_min_lsb $dnl_min dnl_min_code $dnl_code \
        inl_max_lsb $inl_max inl_max_code $inl_code \
        carry_max_lsb $carry_max carry_max_code $carry_code]
}

# A weight file as the bench writes it, from probe currents keyed by group
# (sNN for a segment, bNN for a binary bit).
proc weights::write {path currents} {
    set lines {}
    dict for {group current} $currents {
        if {![regexp {^(s|b)(\d+)$} $group -> kind index]} {
            error "weights: '$group' names no segment or bit"
        }
        lappend lines "[expr {$kind eq {s} ? {segment} : {bit}}] $index [format %.9e $current]"
    }
    set handle [open $path w]
    puts $handle [join [lsort -dictionary $lines] \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/weights.tcl WEIGHTS"
        exit 2
    }
    if {[catch {weights::figures [weights::read [lindex $argv 0]]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [expr {[string match *code $name] ? $value : [format %.10g $value]}]"
    }
}
