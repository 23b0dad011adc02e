namespace eval draw {
    variable program layout
    variable wire 0.3
    variable widest 28.0
    variable layers {metal1 metal2 metal3 metal4 metal5}
    variable vias {via1 via2 via3 via4}
}

proc draw::fail {message} {
    variable program
    puts stderr "$program: $message"
    exit 1
}

proc draw::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# The centre is snapped first: a 0.2 um cut square that straddles the grid
# comes out 0.195 um wide, and Magic then writes no cut in it.
proc draw::square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stacked vias from one metal level up to another.  The pads are 0.4 um
# square, because a lone 0.3 um pad is below the minimum metal area.
proc draw::via {x y from to} {
    variable layers
    variable vias
    for {set level $from} {$level <= $to} {incr level} {
        square [lindex $layers [expr {$level - 1}]] $x $y 0.2
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $vias [expr {$level - 1}]] $x $y 0.1
    }
}

# horizontal or vertical wire between two points, covering both ends
proc draw::strap {layer x1 y1 x2 y2 {width ""}} {
    variable wire
    if {$width eq ""} {
        set width $wire
    }
    set half [expr {$width / 2.0}]
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] x1 y1 x2 y2
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# instances of a schematic as name -> {model nets w l}, sizes in um
proc draw::instances {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![string match x* $line]} {
            continue
        }
        set nets {}
        set w 0
        set l 0
        foreach token [lrange $line 1 end] {
            if {[regexp {^(w|l)=([0-9.eE+-]+)u$} $token -> key value]} {
                set $key $value
            } elseif {[string match *=* $token]} {
                fail "cannot read '$token' of [lindex $line 0]"
            } else {
                lappend nets $token
            }
        }
        dict set result [lindex $line 0] [list [lindex $nets end] [lrange $nets 0 end-1] $w $l]
    }
    return $result
}

proc draw::extent {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# label centres of a cell, relative to its lower-left corner
proc draw::labels {def names} {
    set here [cellname list window]
    load $def
    select top cell
    lassign [box values] left bottom
    set result [dict create]
    foreach name $names {
        box $left $bottom $left $bottom
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 == $left && $y1 == $bottom} {
            fail "cell $def has no label $name"
        }
        dict set result $name [list [expr {($x1 + $x2) / 2.0 - $left}] [expr {($y1 + $y2) / 2.0 - $bottom}]]
    }
    select clear
    load $here
    return $result
}

proc draw::generate {name model w l x lift} {
    variable widest
    box $x $lift $x $lift
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            # The kit's generator loops without end on a finger whose width
            # and length both pass this.
            if {min($w, $l) > $widest} {
                fail "$name is $w um wide and $l um long, and the kit's generator draws no finger with both over $widest um"
            }
            magic::gencell sg13g2::$model $name w $w l $l nf 1 m 1 guard 0 botc 0
            set pins {D G S}
        }
        rppd {
            magic::gencell sg13g2::rppd $name w $w l $l m 1 nx 1 guard 0 bar 0
            set pins {R1 R2}
        }
        default {
            fail "no generator for $name ($model)"
        }
    }
    select cell $name
    move to $x $lift
    select clear
    return [labels [instance list celldef $name] $pins]
}

# Left-edge track assignment for one channel.  Intervals are {net xmin
# xmax}; two nets share a track when gap separates them.
proc draw::assign {intervals gap} {
    set ends {}
    set result [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net xmin xmax
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $gap > $xmin} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $xmax
        } else {
            lset ends $track $xmax
        }
        dict set result $net $track
    }
    return [list [llength $ends] $result]
}

# Draws the 0.2 um tracks of a channel from bottom, each net's span {low
# high} on its track, and returns net -> track height.
proc draw::tracks {layer spans tracks bottom pitch} {
    set heights [dict create]
    dict for {net track} $tracks {
        set y [expr {$bottom + 0.5 + $track * $pitch}]
        dict set heights $net $y
        lassign [dict get $spans $net] low high
        rect $layer [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
    }
    return $heights
}

# Reads the sizing file named by the environment, or fails with its message.
proc draw::sizing {} {
    global env
    foreach name {SIZING OUT} {
        if {![info exists env($name)]} {
            fail "set $name in the environment"
        }
    }
    if {[catch {sizing::read $env(SIZING)} values]} {
        puts stderr $values
        exit 1
    }
    return $values
}
