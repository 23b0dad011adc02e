namespace eval field {
    variable names {line middle end}
    variable distance 10.0
    variable difference 10.0

    # The line field is ln(r0 / r) with r0 this many times the distance from
    # the source to the far edge, so that it stays positive over the block.
    variable reach 2.0
}

# Reads a placement file: a header line "block WIDTH HEIGHT", an optional
# "origin X Y" line with the block's lower-left corner in the layout, and
# then one "NAME X Y" line a device, in um from that corner, with the hot
# edge at y = HEIGHT.  Returns {width height places origin}, places a dict
# of name -> {x y} in the file's order and origin {0.0 0.0} when not given.
proc field::read {path} {
    if {[catch {open $path r} handle]} {
        error "field: cannot read '$path'"
    }
    set text [::read $handle]
    close $handle

    set width ""
    set origin ""
    set places [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name x y]
                || ![number $x] || ![number $y]} {
            error "field: line $number of '$path' is not 'NAME X Y': '$line'"
        }
        if {$width eq ""} {
            if {$name ne "block"} {
                error "field: '$path' does not begin with 'block WIDTH HEIGHT'"
            }
            if {!($x > 0 && $y > 0)} {
                error "field: the block of '$path' is $x by $y um"
            }
            lassign [list $x $y] width height
            continue
        }
        if {$name eq "origin"} {
            if {$origin ne "" || [dict size $places]} {
                error "field: line $number of '$path' gives an origin after the devices or a second one"
            }
            set origin [list [expr {double($x)}] [expr {double($y)}]]
            continue
        }
        if {$name eq "block" || [dict exists $places $name]} {
            error "field: $name appears twice in '$path'"
        }
        if {$x < 0 || $x > $width || $y < 0 || $y > $height} {
            error "field: $name at ($x, $y) in '$path' lies outside the block of $width by $height um"
        }
        dict set places $name [list [expr {double($x)}] [expr {double($y)}]]
    }
    if {$width eq ""} {
        error "field: '$path' does not begin with 'block WIDTH HEIGHT'"
    }
    if {![dict size $places]} {
        error "field: '$path' places no device"
    }
    if {$origin eq ""} {
        set origin {0.0 0.0}
    }
    return [list [expr {double($width)}] [expr {double($height)}] $places $origin]
}

# a finite decimal number
proc field::number {value} {
    return [expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] && abs($value) != Inf}]
}

# Unscaled rise of every device: the source lies distance um above the hot
# edge, a line along it for the line field, a point over its middle or over
# its left end for the others.
proc field::shape {name places width height distance} {
    variable reach
    if {!($distance > 0)} {
        error "field: the source must lie outside the hot edge, not $distance um from it"
    }
    set source_y [expr {$height + $distance}]
    switch -- $name {
        line {
            set far [expr {$reach * $source_y}]
        }
        middle {
            set source_x [expr {$width / 2.0}]
        }
        end {
            set source_x 0.0
        }
        default {
            variable names
            error "field: no field '$name', only [join $names {, }]"
        }
    }
    set result [dict create]
    dict for {device place} $places {
        lassign $place x y
        if {$name eq "line"} {
            dict set result $device [expr {log($far / ($source_y - $y))}]
        } else {
            dict set result $device [expr {1.0 / hypot($x - $source_x, $y - $source_y)}]
        }
    }
    return $result
}

# Scales a shape so that the mean of the Q1 units lies difference K above
# the mean of the Q2 units.
proc field::scale {name shape q1 q2 difference} {
    set means {}
    foreach side {Q1 Q2} units [list $q1 $q2] other [list $q2 $q1] {
        if {![llength $units]} {
            error "field: no $side units"
        }
        if {[llength [lsort -unique $units]] != [llength $units]} {
            error "field: a $side unit is listed twice"
        }
        set sum 0.0
        foreach unit $units {
            if {![dict exists $shape $unit]} {
                error "field: $side unit $unit has no placement"
            }
            if {$unit in $other} {
                error "field: $unit is both a Q1 and a Q2 unit"
            }
            set sum [expr {$sum + [dict get $shape $unit]}]
        }
        lappend means [expr {$sum / [llength $units]}]
    }
    lassign $means q1_mean q2_mean
    if {!($q1_mean > $q2_mean)} {
        error "field: the $name field does not heat Q1 more than Q2 ([format %.6g $q1_mean] against [format %.6g $q2_mean])"
    }
    set factor [expr {$difference / ($q1_mean - $q2_mean)}]
    return [dict map {device rise} $shape {
        expr {$factor * $rise}
    }]
}

# Rise of every device in K under one field.
proc field::rises {name places width height distance q1 q2} {
    variable difference
    return [scale $name [shape $name $places $width $height $distance] $q1 $q2 $difference]
}

proc field::line {places width height distance q1 q2} {
    return [rises line $places $width $height $distance $q1 $q2]
}

proc field::middle {places width height distance q1 q2} {
    return [rises middle $places $width $height $distance $q1 $q2]
}

proc field::end {places width height distance q1 q2} {
    return [rises end $places $width $height $distance $q1 $q2]
}

# The field with the largest absolute value of one figure, from a list of
# field and value pairs, as {field value}.  A tie goes to the field that
# sorts first, so that the order of the list does not matter.
proc field::worst {results} {
    if {![llength $results] || [llength $results] % 2} {
        error "field: '$results' is not a list of field and value pairs"
    }
    set seen [dict create]
    foreach {name value} $results {
        if {[dict exists $seen $name]} {
            error "field: $name is given twice"
        }
        if {![number $value]} {
            error "field: $name has no value but '$value'"
        }
        dict set seen $name $value
    }
    set best ""
    foreach name [lsort [dict keys $seen]] {
        set value [dict get $seen $name]
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}

# Q1 and Q2 units of a placement, by glob patterns of their names
proc field::units {places pattern} {
    set units [dict keys $places $pattern]
    if {![llength $units]} {
        error "field: no device matches '$pattern'"
    }
    return $units
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 4}} {
        puts stderr "usage: tclsh benches/field.tcl PLACEMENTS FIELD ?Q1_PATTERN Q2_PATTERN?"
        exit 2
    }
    lassign $argv path name q1_pattern q2_pattern
    if {[llength $argv] == 2} {
        lassign {xq1_* xq2_*} q1_pattern q2_pattern
    }
    if {[catch {
        lassign [field::read $path] width height places
        set q1 [field::units $places $q1_pattern]
        set q2 [field::units $places $q2_pattern]
        field::rises $name $places $width $height $field::distance $q1 $q2
    } result]} {
        puts stderr $result
        exit 1
    }
    dict for {device rise} $result {
        puts "$device [format %.6f $rise]"
    }
}
