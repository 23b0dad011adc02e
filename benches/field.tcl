# the quad leaf's size, for the end field's source
source [file join [file dirname [file dirname [file normalize [info script]]]] layout quad.tcl]

namespace eval field {
    variable names {line middle end}
    variable distance 10.0
    variable difference 10.0

    # The line field is ln(r0 / r), zero 1 mm from the source.
    variable r0 1000.0

    # reading of the transducers alone, its tolerance and the secant's steps
    variable tolerance 0.05
    variable steps 6

    # The guess of a reading weights each unit by exp(weight T). At 0.05
    # per kelvin it came within 0.2 K of the reference runs at tt on the
    # block of main c532670, where 0.068 guessed up to 3 K high. It only
    # places the reference runs' points.
    variable weight 0.05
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

# The x of the end field's source, level with the left edge of the Q1 quad
# nearest x = 0. QUADS holds the Q1 quads' centres and UNITS the Q1 units',
# each a dict of name -> {x y ...}, and SIZE the quad's width and height.
# Every unit must lie inside a quad and every quad hold a unit, so that a
# list of quads that is not Q1's is refused.
proc field::end_x {quads units size} {
    if {[llength $size] != 2 || ![number [lindex $size 0]] || ![number [lindex $size 1]]
            || !([lindex $size 0] > 0 && [lindex $size 1] > 0)} {
        error "field: '$size' is no quad width and height"
    }
    lassign $size width height
    foreach {kind places} [list quad $quads unit $units] {
        if {![dict size $places]} {
            error "field: the placement has no Q1 $kind"
        }
        dict for {name place} $places {
            if {[llength $place] < 2 || ![number [lindex $place 0]] || ![number [lindex $place 1]]} {
                error "field: Q1 $kind $name has the place '$place'"
            }
        }
    }

    set held [dict create]
    dict for {unit place} $units {
        lassign $place x y
        set inside 0
        dict for {quad centre} $quads {
            lassign $centre qx qy
            if {abs($x - $qx) <= $width / 2.0 && abs($y - $qy) <= $height / 2.0} {
                dict set held $quad 1
                set inside 1
            }
        }
        if {!$inside} {
            error "field: Q1 unit $unit at ([format %.3f $x], [format %.3f $y]) lies in no Q1 quad"
        }
    }
    dict for {quad centre} $quads {
        if {![dict exists $held $quad]} {
            error "field: Q1 quad $quad holds no Q1 unit"
        }
    }

    set left ""
    dict for {quad centre} $quads {
        set x [expr {[lindex $centre 0] - $width / 2.0}]
        if {$left eq "" || $x < $left} {
            set left $x
        }
    }
    return $left
}

# the quad leaf's width and height in um
proc field::quad_size {} {
    return [list [quad::width] [quad::height]]
}

# Unscaled rise of every device: the source lies distance um above the hot
# edge, a line along it for the line field and a point for the others,
# over the middle of the edge, at SOURCE_X for the end field (field::end_x)
# or over the block's left corner for the corner field. The corner field
# belongs to the thermal study, and the bench does not run it.
proc field::shape {name places width height distance {source_x ""}} {
    variable r0
    if {!($distance > 0)} {
        error "field: the source must lie outside the hot edge, not $distance um from it"
    }
    set source_y [expr {$height + $distance}]
    switch -- $name {
        line {}
        middle {
            set source_x [expr {$width / 2.0}]
        }
        end {
            if {![number $source_x]} {
                error "field: the end field's source has the x '$source_x'"
            }
        }
        corner {
            set source_x 0.0
        }
        default {
            variable names
            error "field: no field '$name', only [join $names {, }] and corner"
        }
    }
    set result [dict create]
    dict for {device place} $places {
        lassign $place x y
        if {$name eq "line"} {
            dict set result $device [expr {log($r0 / ($source_y - $y))}]
        } else {
            dict set result $device [expr {1.0 / hypot($x - $source_x, $y - $source_y)}]
        }
    }
    return $result
}

# The factor that puts the plain mean of a shape's Q1 units difference K
# above the mean of its Q2 units, where the secant starts.
proc field::factor {name shape q1 q2 difference} {
    lassign [means $shape $q1 $q2] q1_mean q2_mean
    if {!($q1_mean > $q2_mean)} {
        error "field: the $name field does not heat Q1 more than Q2 ([format %.6g $q1_mean] against [format %.6g $q2_mean])"
    }
    return [expr {$difference / ($q1_mean - $q2_mean)}]
}

# plain means of the Q1 and Q2 units of a shape or of the rises
proc field::means {values q1 q2} {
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
            if {![dict exists $values $unit]} {
                error "field: $side unit $unit has no placement"
            }
            if {$unit in $other} {
                error "field: $unit is both a Q1 and a Q2 unit"
            }
            set sum [expr {$sum + [dict get $values $unit]}]
        }
        lappend means [expr {$sum / [llength $units]}]
    }
    return $means
}

proc field::scale {shape factor} {
    if {![number $factor] || !($factor > 0)} {
        error "field: '$factor' is no factor"
    }
    return [dict map {device rise} $shape {
        expr {$factor * $rise}
    }]
}

# The difference that the transducers read of RISES, as a guess: each
# side's units at one VBE share their current by exp(weight T), so a side
# reads like ln(mean(exp(weight T))) / weight.
proc field::guess {rises q1 q2} {
    variable weight

    # field::means refuses missing or shared units
    means $rises $q1 $q2
    set sides {}
    foreach units [list $q1 $q2] {
        set sum 0.0
        foreach unit $units {
            set sum [expr {$sum + exp($weight * [dict get $rises $unit])}]
        }
        lappend sides [expr {log($sum / [llength $units]) / $weight}]
    }
    return [expr {[lindex $sides 0] - [lindex $sides 1]}]
}

# The factor at which READER, a command prefix that takes a factor and
# returns the reading there, reads TARGET within TOLERANCE, by secant steps
# from START. No field reads nothing, so the first step takes the line
# through the origin. Returns {factor reading steps}, and fails when the
# reading is not within TOLERANCE after LIMIT readings.
proc field::secant {reader start target tolerance limit} {
    foreach {name value} [list start $start target $target tolerance $tolerance] {
        if {![number $value]} {
            error "field: the secant's $name is '$value'"
        }
    }
    if {!($start > 0) || !($tolerance > 0)} {
        error "field: the secant needs a positive start and tolerance, not $start and $tolerance"
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "field: the secant's step count is '$limit'"
    }

    set last {0.0 0.0}
    set factor [expr {double($start)}]
    for {set step 1} {$step <= $limit} {incr step} {
        set reading [{*}$reader $factor]
        if {![number $reading]} {
            error "field: the reading at factor [format %.6g $factor] is '$reading'"
        }
        if {abs($reading - $target) <= $tolerance} {
            return [list $factor $reading $step]
        }
        lassign $last last_factor last_reading
        if {$reading == $last_reading} {
            error "field: factors [format %.6g $last_factor] and [format %.6g $factor] both read [format %.4f $reading] K"
        }
        set next [expr {$factor + ($target - $reading) * ($factor - $last_factor) / ($reading - $last_reading)}]
        if {!($next > 0) || $next == Inf} {
            error "field: the secant step from factor [format %.6g $factor], read [format %.4f $reading] K, goes to [format %.6g $next]"
        }
        set last [list $factor $reading]
        set factor $next
    }
    error "field: the reading is [format %.4f $reading] K after $limit steps, not within $tolerance K of $target K"
}

# Rise of every device in K under one field at the start factor.
proc field::rises {name places width height distance q1 q2 {source_x ""}} {
    variable difference
    set shape [shape $name $places $width $height $distance $source_x]
    return [scale $shape [factor $name $shape $q1 $q2 $difference]]
}

proc field::line {places width height distance q1 q2} {
    return [rises line $places $width $height $distance $q1 $q2]
}

proc field::middle {places width height distance q1 q2} {
    return [rises middle $places $width $height $distance $q1 $q2]
}

# The Q1 entries of a placement file name quads, which stand for their units.
proc field::end {places width height distance q1 q2} {
    set quads [dict filter $places script {name -} {expr {$name in $q1}}]
    return [rises end $places $width $height $distance $q1 $q2 [end_x $quads $quads [quad_size]]]
}

proc field::corner {places width height distance q1 q2} {
    return [rises corner $places $width $height $distance $q1 $q2]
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
        if {$name ni [concat $field::names corner]} {
            error "field: no field '$name', only [join $field::names {, }] and corner"
        }
        field::$name $places $width $height $field::distance $q1 $q2
    } result]} {
        puts stderr $result
        exit 1
    }
    dict for {device rise} $result {
        puts "$device [format %.6f $rise]"
    }
}
