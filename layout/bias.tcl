namespace eval bias {}

# The sets of a grid of columns x rows: set {i j} holds the four slots
# i columns and j rows out from the grid's centre, one in each quadrant, so
# that the set is mirrored about both axes. Slots are {column row}, from the
# lower left, in the order (-x, +y), (+x, -y), (+x, +y), (-x, -y).
proc bias::slots {set columns rows} {
    lassign $set i j
    set left [expr {$columns / 2 - 1 - $i}]
    set right [expr {$columns / 2 + $i}]
    set lower [expr {$rows / 2 - 1 - $j}]
    set upper [expr {$rows / 2 + $j}]
    return [list [list $left $upper] [list $right $lower] [list $right $upper] [list $left $lower]]
}

proc bias::moment {set offsets} {
    lassign $set i j
    lassign $offsets xs ys
    return [list [expr {[lindex $xs $i] ** 2}] [expr {[lindex $ys $j] ** 2}]]
}

# distance of the mean second moments of SETS from TARGET
proc bias::distance {sets target offsets} {
    set sx 0.0
    set sy 0.0
    foreach set $sets {
        lassign [moment $set $offsets] mx my
        set sx [expr {$sx + $mx}]
        set sy [expr {$sy + $my}]
    }
    lassign $target tx ty
    set count [llength $sets]
    return [expr {abs($sx / $count - $tx) + abs($sy / $count - $ty)}]
}

# COUNT sets from FREE, one at a time, each the one that brings the mean
# second moments nearest TARGET; a tie goes to the set listed first.
proc bias::pick {free count target offsets} {
    set taken {}
    for {set step 0} {$step < $count} {incr step} {
        set best ""
        foreach set $free {
            set cost [distance [concat $taken [list $set]] $target $offsets]
            if {$best eq "" || $cost < [lindex $best 1] - 1e-9} {
                set best [list $set $cost]
            }
        }
        if {$best eq ""} {
            error "bias: the grid has too few sets"
        }
        lappend taken [lindex $best 0]
        set free [lsearch -all -inline -not -exact $free [lindex $best 0]]
    }
    return [list $taken $free]
}

# Places the bias group on a grid of columns x rows of unit slots, and
# returns a dict of slot -> device; each device of four units has four
# slots, and a slot left out holds a dummy.
#
# DIODE and REFERENCE are two devices of four units that share the sets {a b}
# and {b a}. The diode takes the falling diagonal of the first and the
# rising one of the second, and the reference the other two, so that both
# have the same mean and second moments and no cross moment.
# MATCHED is a list of groups whose devices each take one set and whose
# mean second moments are brought to the diode's: the tail's devices, and
# the offset stack's positions, whose chain carries the harmonic mean of
# their currents. OTHERS take the sets nearest the diode's moments that are
# left. OFFSETS are two lists, the distances in um of the columns and of the
# rows from the grid's centre, from the innermost out.
proc bias::plan {columns rows diode reference matched others offsets} {
    if {$columns % 2 || $rows % 2 || $columns < 4 || $rows < 4} {
        error "bias: a grid of $columns x $rows slots is not even along both axes"
    }
    lassign $offsets xs ys
    if {[llength $xs] != $columns / 2 || [llength $ys] != $rows / 2} {
        error "bias: the offsets give [llength $xs] columns and [llength $ys] rows a side, and the grid has [expr {$columns / 2}] and [expr {$rows / 2}]"
    }
    set all {}
    for {set i 0} {$i < $columns / 2} {incr i} {
        for {set j 0} {$j < $rows / 2} {incr j} {
            lappend all [list $i $j]
        }
    }
    set needed [expr {2 + [llength $others]}]
    foreach group $matched {
        incr needed [llength $group]
    }
    if {$needed > [llength $all]} {
        error "bias: the group needs $needed sets of four units, and a grid of $columns x $rows holds [llength $all]"
    }

    # the diagonal pair whose matched groups come nearest the diode
    set best ""
    foreach first $all {
        lassign $first a b
        set second [list $b $a]
        if {$a == $b || $second ni $all} {
            continue
        }
        set free [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $all $first] $second]
        set target [lmap x [moment $first $offsets] y [moment $second $offsets] {expr {($x + $y) / 2.0}}]
        set cost 0.0
        set picked {}
        foreach group $matched {
            lassign [pick $free [llength $group] $target $offsets] taken free
            set cost [expr {max($cost, [distance $taken $target $offsets])}]
            lappend picked $taken
        }
        if {$best eq "" || $cost < [lindex $best 0] - 1e-9} {
            set best [list $cost $first $second $picked $free $target]
        }
    }
    if {$best eq ""} {
        error "bias: a grid of $columns x $rows has no two sets {a b} and {b a}"
    }
    lassign $best cost first second picked free target

    set placed [dict create]
    foreach set [list $first $second] owners [list [list $diode $reference] [list $reference $diode]] {
        lassign [slots $set $columns $rows] one two three four
        lassign $owners falling rising
        foreach slot [list $one $two] {
            dict set placed $slot $falling
        }
        foreach slot [list $three $four] {
            dict set placed $slot $rising
        }
    }
    lassign [pick $free [llength $others] $target $offsets] taken free
    foreach group [concat $matched [list $others]] sets [concat $picked [list $taken]] {
        foreach device $group set $sets {
            foreach slot [slots $set $columns $rows] {
                dict set placed $slot $device
            }
        }
    }
    return $placed
}
