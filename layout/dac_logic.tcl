namespace eval logic {
    namespace path ::draw
    variable track_pitch 0.5
    variable track_gap 0.8
    variable margin 1.0
    variable trunk_pitch 0.6
    variable widths
    variable used {}
}

proc logic::nets_of {parts name} {
    variable used
    if {![dict exists $parts $name]} {
        fail "the schematic has no $name"
    }
    lappend used $name
    return [lindex [dict get $parts $name] 1]
}

# Leaf kind, pin nets and devices of a gate whose devices are named prefix
# + role, as {kind nets devices}, devices a dict of role -> instance.
proc logic::gate {parts prefix} {
    set roles [lsort [lmap name [dict keys $parts ${prefix}*] {string range $name [string length $prefix] end}]]
    set devices [dict create]
    foreach role $roles {
        dict set devices $role $prefix$role
    }
    switch -- $roles {
        {n p} {
            lassign [nets_of $parts ${prefix}n] drain gate
            nets_of $parts ${prefix}p
            return [list inverter [dict create A $gate Y $drain] $devices]
        }
        {n1 n2 p1 p2} {
            lassign [nets_of $parts ${prefix}n1] drain a source
            set b [lindex [nets_of $parts ${prefix}n2] 1]
            nets_of $parts ${prefix}p1
            nets_of $parts ${prefix}p2
            set kind [expr {$source eq "VSS" ? "nor" : "nand"}]
            return [list $kind [dict create A $a B $b Y $drain] $devices]
        }
        {n1 n2 n3 p1 p2 p3} {
            lassign [nets_of $parts ${prefix}n1] drain a
            set b [lindex [nets_of $parts ${prefix}n2] 1]
            set c [lindex [nets_of $parts ${prefix}n3] 1]
            foreach role {p1 p2 p3} {
                nets_of $parts $prefix$role
            }
            return [list aoi [dict create A $a B $b C $c Y $drain] $devices]
        }
    }
    fail "cannot read the gate $prefix from its devices [join $roles {, }]"
}

proc logic::switches {parts bleed dump} {
    lassign [nets_of $parts $bleed] - on d
    set off [lindex [nets_of $parts $dump] 1]
    return [list switches [dict create ON $on OFF $off D $d] [dict create bleed $bleed dump $dump]]
}

# Slices of the binary bits and the segments, then the code buffers and
# decoder gates, as lists of {kind nets devices}.
proc logic::items {parts values} {
    set bits {}
    for {set bit 0} {$bit < [dict get $values dac_binary_bits]} {incr bit} {
        lappend bits [list [gate $parts xmbi${bit}a] [gate $parts xmbi${bit}b] [switches $parts xmbl$bit xmbd$bit]]
    }
    set segments {}
    for {set k 1} {$k <= [dict get $values dac_segments]} {incr k} {
        lappend segments [list [gate $parts xmg${k}a] [gate $parts xmg${k}b] [switches $parts xmsl$k xmsd$k]]
    }
    set prefixes {}
    foreach name [dict keys $parts] {
        if {[regexp {^(xm(?:ci|row|col)[0-9_]+[ab])[np][0-9]?$} $name -> prefix] && $prefix ni $prefixes} {
            lappend prefixes $prefix
        }
    }
    set decoder {}
    foreach prefix [lsort -dictionary $prefixes] {
        lappend decoder [gate $parts $prefix]
    }
    return [list $bits $segments $decoder]
}

proc logic::width {kind} {
    variable widths
    return [dict get $widths $kind]
}

# Places a row of leaves from x, at height y when given, and returns its
# items {kind x nets devices} and where it ends.
proc logic::place_row {cell entries x {y ""}} {
    set placed {}
    foreach entry $entries {
        lassign $entry kind nets devices
        if {$y ne ""} {
            box $x $y $x $y
            getcell ${cell}_$kind child 0 0
        }
        lappend placed [list $kind $x $nets $devices]
        set x [expr {$x + [width $kind]}]
    }
    return [list $placed $x]
}

# terminals of a placed row: {net x} at the top of each pin stack, and the
# metal4 lines {net x} of its switch pairs
proc logic::terminals {cell placed} {
    set pins {}
    set lines {}
    foreach item $placed {
        lassign $item kind x nets
        foreach pin [dict get $leaves::pins ${cell}_$kind] {
            lassign $pin name offset
            set net [dict get $nets $name]
            if {$name eq "D"} {
                lappend lines [list $net [expr {$x + $offset}]]
            } else {
                lappend pins [list $net [expr {$x + $offset}]]
            }
        }
    }
    return [list $pins $lines]
}

# Tracks of one channel.  ends gives, for nets that leave the channel, the
# x of the trunk, spine or port they run to.  Returns {count tracks spans}.
proc logic::plan {pins ends} {
    variable track_gap
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high count
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}] [incr count]]
        } else {
            dict set spans $net [list $x $x 1]
        }
    }
    set intervals {}
    dict for {net span} $spans {
        lassign $span low high count
        if {[dict exists $ends $net]} {
            set end [dict get $ends $net]
            set low [expr {min($low, $end)}]
            set high [expr {max($high, $end)}]
        } elseif {$count < 2} {
            fail "net $net has a single pin in its channel"
        }
        dict set spans $net [list $low $high]
        lappend intervals [list $net $low $high]
    }
    lassign [assign $intervals $track_gap] count tracks
    return [list $count $tracks $spans]
}

# Draws a channel from bottom: its metal2 tracks and the metal3 drops of
# its pins, which rise from rise_from.  Returns net -> track height.
proc logic::channel {pins tracks spans bottom rise_from} {
    variable track_pitch
    set heights [draw::tracks metal2 $spans $tracks $bottom $track_pitch]
    foreach pin $pins {
        lassign $pin net x
        set y [dict get $heights $net]
        rect metal3 [expr {$x - 0.13}] $rise_from [expr {$x + 0.13}] [expr {$y + 0.15}]
        square via2 $x $y 0.1
    }
    return $heights
}

proc logic::height {count} {
    variable track_pitch
    return [expr {1.0 + $count * $track_pitch}]
}
