namespace eval place {
    # width over height of the array with its ring, kept wide because y
    # will point from the hot edge to the cold edge
    variable aspect 6.0
}

# Rows and columns of the inner array: odd counts, so that one slot sits at
# the centre, and the row count whose array comes closest to the aspect.
proc place::shape {units pitch_x pitch_y most_rows} {
    variable aspect
    set best {}
    for {set rows 1} {$rows <= $most_rows} {incr rows 2} {
        set columns [expr {int(ceil(double($units) / $rows))}]
        if {$columns % 2 == 0} {
            incr columns
        }
        set ratio [expr {($columns + 2) * $pitch_x / (($rows + 2) * $pitch_y)}]
        set score [expr {abs(log($ratio / $aspect))}]
        if {$best eq "" || $score < [lindex $best 2]} {
            set best [list $rows $columns $score]
        }
    }
    return [lrange $best 0 1]
}

# Squared offsets of a group of pairs, each over the array's mean square
proc place::spread {pairs} {
    variable a
    variable b
    set sa 0.0
    set sb 0.0
    foreach pair $pairs {
        set sa [expr {$sa + [dict get $a $pair]}]
        set sb [expr {$sb + [dict get $b $pair]}]
    }
    set count [llength $pairs]
    return [list [expr {$sa / $count}] [expr {$sb / $count}]]
}

proc place::deviation {pairs} {
    lassign [spread $pairs] sa sb
    return [expr {max(abs($sa - 1.0), abs($sb - 1.0))}]
}

# Completes a group of size pairs from its first ones, each time taking the
# free pair that brings the group's mean square nearest to the array's.
proc place::complete {group size free} {
    variable a
    variable b
    variable rows_of
    while {[llength $group] < $size} {
        lassign [spread $group] sa sb
        set have [llength $group]
        set left [expr {$size - $have - 1}]
        set want_a [expr {$size - $sa * $have - $left}]
        set want_b [expr {$size - $sb * $have - $left}]
        set best ""
        set best_error Inf
        set distances {}
        foreach {row row_b} $rows_of {
            lappend distances $row [expr {abs($row_b - $want_b)}]
        }
        foreach {row row_b} [lsort -stride 2 -real -index 1 $distances] {
            if {$row_b >= $best_error} {
                break
            }
            foreach pair [dict get $free $row] {
                set error [expr {max(abs([dict get $a $pair] - $want_a), $row_b)}]
                if {$error < $best_error} {
                    set best $pair
                    set best_error $error
                }
            }
        }
        if {$best eq ""} {
            return ""
        }
        lappend group $best
        set free [take $free $best]
    }
    return [list $group $free]
}

proc place::take {free pair} {
    set row [lindex $pair 1]
    set members [dict get $free $row]
    dict set free $row [lreplace $members [set at [lsearch -exact $members $pair]] $at]
    return $free
}

# One attempt at a given tolerance: segments are built hardest pair first,
# and a pair that finds no partners within the tolerance goes to the
# reference diode instead.  Returns {segments reference} or "".
proc place::attempt {order free tolerance segments size reference} {
    set built {}
    set diode {}
    foreach pair $order {
        if {[llength $built] == $segments} {
            break
        }
        set row [lindex $pair 1]
        if {[lsearch -exact [dict get $free $row] $pair] < 0} {
            continue
        }
        set free [take $free $pair]
        set result [complete [list $pair] $size $free]
        if {$result ne "" && [deviation [lindex $result 0]] <= $tolerance} {
            lassign $result group free
            lappend built $group
        } else {
            lappend diode $pair
            if {[llength $diode] > $reference} {
                return ""
            }
        }
    }
    if {[llength $built] < $segments} {
        return ""
    }
    dict for {row members} $free {
        lappend diode {*}$members
    }
    return [list $built $diode]
}

# Slots are {column row} about the centre.  Every group is a set of
# point-symmetric pairs {x y} and {-x -y}, so each has its mean at the
# centre.  Bit 0 takes the centre and bit b > 0 the pairs nearest the
# array's spread.  Each segment starts from the free pair farthest from
# that spread and takes the partners that bring its mean squares of x and
# y nearest the array's; the tolerance is the least that a bisection finds
# for all segments, and pairs that meet it with no partner go to the
# reference diode, which also takes what is left.  The most outlying pairs
# beyond the count needed stay dummies.
proc place::assign {rows columns segments segment_units binary reference_units} {
    variable a
    variable b
    variable rows_of
    set half_x [expr {($columns - 1) / 2}]
    set half_y [expr {($rows - 1) / 2}]
    set pairs {}
    for {set y 0} {$y <= $half_y} {incr y} {
        for {set x [expr {-$half_x}]} {$x <= $half_x} {incr x} {
            if {$y > 0 || $x > 0} {
                lappend pairs [list $x $y]
            }
        }
    }
    set size [expr {$segment_units / 2}]
    set needed [expr {$segments * $size + $reference_units / 2 + (1 << ($binary - 1)) - 1}]
    if {[llength $pairs] < $needed} {
        error "the array of $rows by $columns slots is too small"
    }

    # outlying pairs stay dummies
    set outlying [lsort -real -decreasing -index 1 [lmap pair $pairs {
        lassign $pair x y
        list $pair [expr {($half_x ? double($x * $x) / ($half_x * $half_x) : 0) + ($half_y ? double($y * $y) / ($half_y * $half_y) : 0)}]
    }]]
    set spare [lmap item [lrange $outlying 0 [expr {[llength $pairs] - $needed - 1}]] {lindex $item 0}]
    set active [lmap item [lrange $outlying [llength $spare] end] {lindex $item 0}]

    # mean squares over the units that conduct
    set sum_x 0.0
    set sum_y 0.0
    foreach pair $active {
        lassign $pair x y
        set sum_x [expr {$sum_x + $x * $x}]
        set sum_y [expr {$sum_y + $y * $y}]
    }
    set mean_x [expr {max($sum_x / ([llength $active] + 0.5), 1e-9)}]
    set mean_y [expr {max($sum_y / ([llength $active] + 0.5), 1e-9)}]
    set a [dict create]
    set b [dict create]
    set rows_of {}
    foreach pair $active {
        lassign $pair x y
        dict set a $pair [expr {$x * $x / $mean_x}]
        dict set b $pair [expr {$y * $y / $mean_y}]
    }
    for {set y 0} {$y <= $half_y} {incr y} {
        lappend rows_of $y [expr {$y * $y / $mean_y}]
    }

    set free [dict create]
    for {set y 0} {$y <= $half_y} {incr y} {
        dict set free $y {}
    }
    foreach pair $active {
        dict lappend free [lindex $pair 1] $pair
    }

    # binary bits, nearest the array's spread
    set groups [dict create DB0 {}]
    set easy [lsort -real -index 1 [lmap pair $active {list $pair [deviation [list $pair]]}]]
    for {set bit 1} {$bit < $binary} {incr bit} {
        foreach item $easy {
            set pair [lindex $item 0]
            if {[lsearch -exact [dict get $free [lindex $pair 1]] $pair] >= 0} {
                break
            }
        }
        set result [complete [list $pair] [expr {1 << ($bit - 1)}] [take $free $pair]]
        lassign $result group free
        dict set groups DB$bit $group
    }

    # segments, by bisection on the tolerance
    set order {}
    dict for {row members} $free {
        foreach pair $members {
            lappend order [list $pair [deviation [list $pair]]]
        }
    }
    set order [lmap item [lsort -real -decreasing -index 1 [lsort -index 0 $order]] {lindex $item 0}]
    set low 0.0
    set high 4.0
    set found [attempt $order $free $high $segments $size [expr {$reference_units / 2}]]
    if {$found eq ""} {
        error "the array of $rows by $columns slots leaves no room to pair the segments"
    }
    for {set step 0} {$step < 10} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set result [attempt $order $free $middle $segments $size [expr {$reference_units / 2}]]
        if {$result eq ""} {
            set low $middle
        } else {
            set high $middle
            set found $result
        }
    }
    lassign $found built diode
    set index 1
    foreach group $built {
        dict set groups D$index $group
        incr index
    }
    dict set groups GDAC $diode
    return [list $groups $spare]
}

# Net of each slot, keyed {x y} about the centre; spare slots are absent.
proc place::slots {groups} {
    set result [dict create {0 0} DB0]
    dict for {net pairs} $groups {
        foreach pair $pairs {
            lassign $pair x y
            dict set result [list $x $y] $net
            dict set result [list [expr {-$x}] [expr {-$y}]] $net
        }
    }
    return $result
}

# The array's mean squares of x and y in um2, the largest deviation of a
# segment's from them as a fraction, and each group's deviations {x y}.
proc place::report {slots pitch_x pitch_y} {
    set sums [dict create]
    set all_x 0.0
    set all_y 0.0
    dict for {slot net} $slots {
        lassign $slot x y
        set xx [expr {($x * $pitch_x) ** 2}]
        set yy [expr {($y * $pitch_y) ** 2}]
        dict lappend sums $net [list $xx $yy]
        set all_x [expr {$all_x + $xx}]
        set all_y [expr {$all_y + $yy}]
    }
    set count [dict size $slots]
    set all_x [expr {$all_x / $count}]
    set all_y [expr {$all_y / $count}]
    set worst_x 0.0
    set worst_y 0.0
    set spreads [dict create]
    dict for {net items} $sums {
        set sx 0.0
        set sy 0.0
        foreach item $items {
            lassign $item xx yy
            set sx [expr {$sx + $xx}]
            set sy [expr {$sy + $yy}]
        }
        set sx [expr {$sx / [llength $items] / $all_x - 1.0}]
        set sy [expr {$sy / [llength $items] / $all_y - 1.0}]
        dict set spreads $net [list $sx $sy]
        if {[string match {D[0-9]*} $net]} {
            set worst_x [expr {max($worst_x, abs($sx))}]
            set worst_y [expr {max($worst_y, abs($sy))}]
        }
    }
    return [list $all_x $all_y $worst_x $worst_y $spreads]
}

# Device centres for the placement file, name -> {x y} in um.  A device
# that is given two positions is an error.
namespace eval place {
    variable centres [dict create]
}

proc place::centre {name x y} {
    variable centres
    if {[dict exists $centres $name]} {
        error "$name is placed twice, at [dict get $centres $name] and at $x $y"
    }
    dict set centres $name [list $x $y]
}

# Writes the placement file with the origin at the corner given, after
# checking that every instance of the schematic has one position and that
# only dummies have a position without an instance.
proc place::write {path instances left bottom width height} {
    variable centres
    set missing {}
    set known [dict create]
    foreach name $instances {
        dict set known $name {}
        if {![dict exists $centres $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        set more [expr {[llength $missing] > 10 ? " and [expr {[llength $missing] - 10}] more" : ""}]
        error "devices of the schematic without a position: [join [lrange $missing 0 9] {, }]$more"
    }
    set lines [list [format "block %.4f %.4f" $width $height]]
    dict for {name centre} $centres {
        if {![dict exists $known $name] && ![regexp {^dummy[0-9]+$} $name]} {
            error "$name has a position and is not in the schematic"
        }
        lassign $centre x y
        lappend lines [format "%s %.4f %.4f" $name [expr {$x - $left}] [expr {$y - $bottom}]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
