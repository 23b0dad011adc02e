set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells netlist.tcl]
source [file join $root layout quad.tcl]
source [file join $root layout bias.tcl]
source [file join $root layout draw.tcl]

set draw::program tiler

namespace eval tiler {
    namespace path ::draw
    variable wire 0.3
    variable pitch 0.8
    variable gap 1.0
    variable margin 1.0
    variable row_space 2.0
    variable tap_height 0.36
    variable tap_reach 1.5
    variable well_surround 0.62
    variable tap_span 15.0
    variable bias_rows 8
    # Pitches of the bias group's rows within a pair and between pairs, for
    # its moments before the router sets the rows' heights. They are those of
    # the built group of pa_aging, which the tiler prints.
    variable bias_pair_pitch 7.4
    variable bias_channel_pitch 21.4
    # the narrower emitter trunk, and the via stacks at each of its ends
    variable trunk_width 2.0
    variable trunk_vias 3

    variable parts
    variable rows {}
}

# Turns a resistor upside down, so that a series chain keeps its joints on
# one side of the row; R1 then lies at the bottom.
proc tiler::turn {name pins} {
    lassign [extent $name] x1 y1 x2 y2
    select cell $name
    upsidedown
    select clear
    set result [dict create]
    dict for {pin position} $pins {
        lassign $position px py
        dict set result $pin [list $px [expr {$y2 - $y1 - $py}]]
    }
    return $result
}

proc tiler::place_quad {name x lift} {
    box $x $lift $x $lift
    getcell $quad::cell child 0 0 parent $x $lift
    identify $name
    select clear
    return [labels $quad::cell {C B E VSS}]
}

# A row of instances from x = 0, moved into place later.  Rows start apart,
# because Magic refuses an instance on an exact copy of itself.
# Each terminal is {net x y direction level}, relative to the row, and
# goes up or down on metal3 to a channel of its own row.
proc tiler::row {kind names {direction up}} {
    variable parts
    variable rows
    variable gap
    variable pitch
    variable tap_height
    variable tap_reach
    variable tap_span

    set pin_nets [dict create D 0 G 1 S 2 R1 0 R2 1 C 0 B 1 E 2 VSS 3]
    set lift [expr {1000.0 * ([llength $rows] + 1)}]
    set x 0.0
    set height 0.0
    set placed {}
    set terminals {}
    set shared ""
    set emitter {}
    set high {}
    set low {}
    foreach name $names {
        lassign [dict get $parts $name] model nets w l
        switch -- $model {
            sg13_hv_nmos {set bulk VSS}
            sg13_hv_pmos {set bulk VDD}
            default {set bulk ""}
        }
        if {$bulk ne "" && [lindex $nets 3] ne $bulk} {
            fail "$name has its bulk on [lindex $nets 3], but its row ties it to $bulk"
        }
        # the quad's straps run across the whole cell on metal2, with metal3 free above
        if {$model eq $quad::cell} {
            set pins [place_quad $name $x $lift]
            if {$shared ne "" && $shared ne $nets} {
                fail "the quads of one row share their straps, and $name has other nets"
            }
        } else {
            set pins [generate $name $model $w $l $x $lift]
        }
        if {$model eq "rppd"} {
            lassign $nets top bottom
            if {$top in $low || $bottom in $high} {
                set pins [turn $name $pins]
                lassign $nets bottom top
            }
            lappend high $top
            lappend low $bottom
        }
        lassign [extent $name] x1 y1 x2 y2
        set y1 [expr {$y1 - $lift}]
        set y2 [expr {$y2 - $lift}]
        set height [expr {max($height, $y2)}]
        set index 0
        dict for {pin position} $pins {
            lassign $position px py
            set where [expr {$model eq "rppd" && 2 * $py < $y2 - $y1 ? "down" : $direction}]
            set net [lindex $nets [dict get $pin_nets $pin]]
            if {$model ne $quad::cell} {
                lappend terminals [list $net [expr {$x1 + $px}] [expr {$y1 + $py}] $where 2]
            } elseif {$pin eq "E"} {
                # the emitter strap leaves at the row's right end, to a trunk of its own
                set emitter [list $net [expr {$y1 + $py}]]
            } elseif {$shared eq ""} {
                lappend terminals [list $net [expr {$x1 + 1.0 + $index * $pitch}] [expr {$y1 + $py}] $where 2]
            }
            incr index
        }
        if {$model eq $quad::cell} {
            set shared $nets
        }
        lappend placed [list $name $x1 $y1 $x2 $y2]
        set x [expr {$x2 + $gap}]
    }

    set bottom 0.0
    set capped 0
    if {$kind in {nmos pmos}} {
        set bottom [expr {-$tap_height - 0.5}]
        set supply [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
        lappend terminals [list $supply [expr {-$tap_reach + 0.5}] [expr {$bottom + $tap_height / 2.0}] $direction 1]

        # A second tap along the top keeps every part of a wide PMOS within
        # the 20 um of a well tie that the latch-up rule LU.a allows.
        if {$kind eq "pmos" && $height > $tap_span} {
            set capped 1
            set height [expr {$height + 0.5 + $tap_height}]
        }
    }
    set quads [expr {$kind eq "quad" ? [labels $quad::cell {C B E VSS}] : {}}]
    lappend rows [dict create kind $kind lift $lift placed $placed width [expr {$x - $gap}] \
        bottom $bottom top $height capped $capped terminals $terminals quads $quads \
        shapes {} entries {}]
    if {$emitter ne ""} {
        lassign $emitter net ye
        lset rows end [dict replace [lindex $rows end] entries [dict create $net [list [expr {$x - $gap}] $ye]]]
    }
    return [expr {[llength $rows] - 1}]
}

# The two fingers lists of a matched pair in two rows, A B B A over B A A B
# (repeated for more fingers): every column holds one finger of each device
# and each row half of each, so that both have the same centroid, and the
# first and second moments along both axes agree for a multiple of four.
proc tiler::interleave {first second} {
    set count [llength $first]
    if {$count != [llength $second] || $count % 2} {
        fail "a common-centroid pair needs two equal, even counts of fingers, not [llength $first] and [llength $second]"
    }
    set top {}
    set bottom {}
    for {set column 0} {$column < $count} {incr column} {
        set pair [list [lindex $first $column] [lindex $second $column]]
        if {$column % 4 in {1 2}} {
            set pair [lreverse $pair]
        }
        lappend top [lindex $pair 0]
        lappend bottom [lindex $pair 1]
    }
    return [list $top $bottom]
}

# The degeneration resistors as one common-centroid group: the segments of
# the first chain and of the second in two rows, A B B A over B A A B, each
# column holding one segment of each chain.  The wiring of the second chain
# is the mirror image of the first's about the axis between the rows, so both
# chains have the same wire and via resistance: joints within a row run on
# metal1 at the outer heads, joints across the rows cross in the gap, one
# chain on metal1 and the other on metal2, alternating so that each chain has
# as many of each.  The kit's rppd has both metals on its heads, so no wire
# of the group needs a via of its own.  Each chain enters at the outer head
# of the rightmost column (the emitter trunks lie right of the cell) and
# leaves at the outer head of the leftmost; the two tail wires meet on the
# axis, where the one terminal of the tail net lies.  right is the x of the
# group's right edge.
proc tiler::resistor_group {first second right} {
    variable parts
    variable rows

    set count [llength $first]
    if {$count != [llength $second] || $count % 4} {
        fail "the resistor group needs two chains of a multiple of four segments, not [llength $first] and [llength $second]"
    }
    set column_gap 1.5
    set row_gap 2.4
    set lift [expr {1000.0 * ([llength $rows] + 1)}]

    lassign [dict get $parts [lindex $first 0]] model nets w l
    set pitch [expr {$w + $column_gap}]
    set x0 [expr {$right - ($count - 1) * $pitch - $w}]

    # chain index of each column: column c holds segment count - c
    set placed {}
    set pads [dict create]
    set height 0.0
    foreach level {bottom top} {
        for {set column 0} {$column < $count} {incr column} {
            set first_on_top [expr {$column % 4 in {0 3}}]
            set chain [expr {($level eq "top") == $first_on_top ? "first" : "second"}]
            set name [lindex [set $chain] [expr {$count - 1 - $column}]]
            lassign [dict get $parts $name] model nets w l
            if {$model ne "rppd"} {
                fail "$name in the resistor group is a $model"
            }
            set x [expr {$x0 + $column * $pitch}]
            set y [expr {$level eq "top" ? $lift + $height + $row_gap : $lift}]
            set pins [generate $name $model $w $l $x $y]
            if {$level eq "top"} {
                # upside down, so that the top row is the bottom row's mirror image
                set pins [turn $name $pins]
            }
            lassign [extent $name] x1 y1 x2 y2
            set y1 [expr {$y1 - $lift}]
            set y2 [expr {$y2 - $lift}]
            if {$level eq "bottom"} {
                set height [expr {max($height, $y2)}]
            }
            set ys {}
            dict for {pin position} $pins {
                lassign $position px py
                lappend ys [expr {$y1 + $py}]
            }
            set ys [lsort -real $ys]
            set px [expr {$x1 + [lindex [dict values $pins] 0 0]}]
            # outer and inner pad of the segment: away from the axis and towards it
            if {$level eq "bottom"} {
                dict set pads $chain,$column [list $px [lindex $ys 0] [lindex $ys 1]]
            } else {
                dict set pads $chain,$column [list $px [lindex $ys 1] [lindex $ys 0]]
            }
            lappend placed [list $name $x1 $y1 $x2 $y2]
        }
    }
    set axis [expr {$height + $row_gap / 2.0}]
    set top [expr {2 * $height + $row_gap}]

    set shapes {}
    set entries [dict create]
    set tail_net [lindex [dict get $parts [lindex $first end]] 1 1]
    set left [expr {$x0 - 1.5}]
    foreach chain {first second} {
        set names [set $chain]
        set entry_net [lindex [dict get $parts [lindex $names 0]] 1 0]
        if {[lindex [dict get $parts [lindex $names end]] 1 1] ne $tail_net} {
            fail "the two chains of the resistor group end on different nets"
        }
        # entry at the outer end of the rightmost column
        lassign [dict get $pads $chain,[expr {$count - 1}]] px outer inner
        dict set entries $entry_net [list $px $outer]
        for {set column [expr {$count - 1}]} {$column > 0} {incr column -1} {
            set next [expr {$column - 1}]
            lassign [dict get $pads $chain,$column] xa outer_a inner_a
            lassign [dict get $pads $chain,$next] xb outer_b inner_b
            if {$column % 2} {
                # across the rows, through the gap
                set pair [expr {$next / 2}]
                set layer [expr {($pair % 2 == 0) == ($chain eq "first") ? "metal1" : "metal2"}]
                lappend shapes [list strap $layer $xa $inner_a $xa $axis] \
                    [list strap $layer $xa $axis $xb $axis] \
                    [list strap $layer $xb $axis $xb $inner_b]
            } else {
                # within the row, at the outer ends
                lappend shapes [list strap metal1 $xa $outer_a $xb $outer_b]
            }
        }
        # to the tail, from the outer end of the leftmost column to the axis
        lassign [dict get $pads $chain,0] px outer inner
        lappend shapes [list strap metal2 $px $outer $left $outer] \
            [list strap metal2 $left $outer $left $axis]
    }
    set terminals [list [list $tail_net $left $axis up 2]]
    lappend rows [dict create kind group lift $lift placed $placed width $right \
        bottom -0.5 top [expr {$top + 0.5}] capped 0 terminals $terminals quads {} \
        shapes $shapes entries $entries]
    return [expr {[llength $rows] - 1}]
}

# Dummy fingers for the row ends of a group, shaped as its finger model and
# shorted to the row's supply; layout only, as the quads' dummies are.
proc tiler::dummies {key model count} {
    variable parts
    lassign [dict get $parts $model] device nets w l
    set supply [expr {$device eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        dict set parts dummy_${key}_$index [list $device [lrepeat 4 $supply] $w $l]
        lappend names dummy_${key}_$index
    }
    return $names
}

# The bias group's rows, bottom to top: every device on the IBIAS gate line
# as sets of four units placed by bias::plan, with a dummy unit at both ends
# of every row and in every slot that the plan leaves free. Rows face each
# other in pairs, the lower one's channel below it and the upper one's
# above, so that two rows share no channel.
proc tiler::bias_group {} {
    variable parts
    variable bias_rows
    variable bias_pair_pitch
    variable bias_channel_pitch
    variable gap

    set devices [dict create]
    foreach name [named xm*_*] {
        lassign [dict get $parts $name] model nets
        if {[lindex $nets 1] ne "IBIAS"} {
            continue
        }
        regexp {^(.*)_[0-9]+$} $name -> device
        dict lappend devices $device $name
    }
    dict for {device units} $devices {
        if {[llength $units] != 4} {
            fail "the bias group places devices of four units, and $device has [llength $units]"
        }
    }
    foreach device {xmbias xmrn1} {
        if {![dict exists $devices $device]} {
            fail "the bias group has no $device"
        }
    }
    set tail [lsort -dictionary [dict keys $devices xmtail*]]
    set stack [lsort -dictionary [dict keys $devices xmos*]]
    set others {}
    foreach device [lsort -dictionary [dict keys $devices]] {
        if {$device ni [concat xmbias xmrn1 $tail $stack]} {
            lappend others $device
        }
    }

    set unit [lindex [dict get $devices xmbias] 0]
    lassign [dict get $parts $unit] model nets w l
    set sets [expr {2 + [llength $tail] + [llength $stack] + [llength $others]}]
    set columns [expr {2 * int(ceil($sets / ($bias_rows / 2.0)))}]
    # a unit's drawn length is its channel and its two contact strips
    set column_pitch [expr {$l + 0.68 + $gap}]
    set xs {}
    for {set i 0} {$i < $columns / 2} {incr i} {
        lappend xs [expr {($i + 0.5) * $column_pitch}]
    }
    set ys {}
    set y [expr {$bias_channel_pitch / 2.0}]
    for {set j 0} {$j < $bias_rows / 2} {incr j} {
        lappend ys $y
        set y [expr {$y + ($j % 2 ? $bias_channel_pitch : $bias_pair_pitch)}]
    }
    if {[catch {bias::plan $columns $bias_rows xmbias xmrn1 [list $tail $stack] $others [list $xs $ys]} placed]} {
        fail $placed
    }

    set spare [expr {$columns * $bias_rows + 2 * $bias_rows - 4 * $sets}]
    set dummies [dummies bias $unit $spare]
    set made {}
    for {set row 0} {$row < $bias_rows} {incr row} {
        set names [list [lindex $dummies 0]]
        set dummies [lrange $dummies 1 end]
        for {set column 0} {$column < $columns} {incr column} {
            if {[dict exists $placed [list $column $row]]} {
                set device [dict get $placed [list $column $row]]
                lappend names [lindex [dict get $devices $device] 0]
                dict set devices $device [lrange [dict get $devices $device] 1 end]
            } else {
                lappend names [lindex $dummies 0]
                set dummies [lrange $dummies 1 end]
            }
        }
        lappend names [lindex $dummies 0]
        set dummies [lrange $dummies 1 end]
        lappend made [row nmos $names [expr {$row % 2 ? "up" : "down"}]]
    }
    return $made
}

proc tiler::chunks {items size} {
    set result {}
    for {set i 0} {$i < [llength $items]} {incr i $size} {
        lappend result [lrange $items $i [expr {$i + $size - 1}]]
    }
    return $result
}

proc tiler::named {pattern} {
    variable parts
    return [lsort -dictionary [dict keys $parts $pattern]]
}


proc tiler::route {} {
    variable rows
    variable pitch
    variable margin
    variable row_space

    # channels and global nets
    set spans [dict create]
    set channels_of [dict create]
    set left 0.0
    set index 0
    foreach row $rows {
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x y direction
            set key $index,$direction
            if {[dict exists $spans $key $net]} {
                lassign [dict get $spans $key $net] xmin xmax
                dict set spans $key $net [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
            } else {
                dict set spans $key $net [list $x $x]
            }
            dict lappend channels_of $net $key
            set left [expr {min($left, $x)}]
        }
        incr index
    }
    set trunk_x [dict create]
    set count 0
    foreach net [lsort [dict keys $channels_of]] {
        if {[llength [lsort -unique [dict get $channels_of $net]]] > 1} {
            dict set trunk_x $net [expr {$left - 1.5 - $count * $pitch}]
            incr count
        }
    }

    set assigned [dict create]
    set heights [dict create]
    dict for {key nets} $spans {
        set intervals {}
        dict for {net span} $nets {
            lassign $span xmin xmax
            if {[dict exists $trunk_x $net]} {
                set xmin [dict get $trunk_x $net]
            } elseif {$xmin == $xmax} {
                fail "net $net has a single terminal"
            }
            dict set spans $key $net [list $xmin $xmax]
            lappend intervals [list $net $xmin $xmax]
        }
        lassign [assign $intervals $pitch] count tracks
        dict set assigned $key $tracks
        dict set heights $key [expr {$count ? 2 * $margin + $count * $pitch : 0.0}]
    }

    # rows stacked bottom to top, each between its own channels
    set bases {}
    set y 0.0
    set previous 0.0
    set index 0
    foreach row $rows {
        set below [expr {[dict exists $heights $index,down] ? [dict get $heights $index,down] : 0.0}]
        if {$index > 0} {
            set y [expr {$y + max($row_space, $previous + $below)}]
        }
        set base [expr {$y - [dict get $row bottom]}]
        lappend bases $base
        set y [expr {$base + [dict get $row top]}]
        set previous [expr {[dict exists $heights $index,up] ? [dict get $heights $index,up] : 0.0}]
        incr index
    }

    # tracks
    set track_y [dict create]
    set spots [dict create]
    dict for {key tracks} $assigned {
        lassign [split $key ,] index direction
        set row [lindex $rows $index]
        set base [lindex $bases $index]
        dict for {net track} $tracks {
            if {$direction eq "up"} {
                set ty [expr {$base + [dict get $row top] + $margin + ($track + 0.5) * $pitch}]
            } else {
                set ty [expr {$base + [dict get $row bottom] - $margin - ($track + 0.5) * $pitch}]
            }
            dict set track_y $key $net $ty
            lassign [dict get $spans $key $net] xmin xmax
            strap metal2 $xmin $ty $xmax $ty
            if {[dict exists $trunk_x $net]} {
                via [dict get $trunk_x $net] $ty 2 3
            } else {
                dict set spots $net [list $xmin $ty metal2]
            }
        }
    }

    # drops from terminals to tracks
    set index 0
    foreach row $rows {
        set base [lindex $bases $index]
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x y direction level
            set y [expr {$y + $base}]
            set ty [dict get $track_y $index,$direction $net]
            via $x $y $level 3
            strap metal3 $x $y $x $ty
            via $x $ty 2 3
        }
        incr index
    }

    # trunks between channels
    dict for {net x} $trunk_x {
        set ys {}
        foreach key [lsort -unique [dict get $channels_of $net]] {
            lappend ys [dict get $track_y $key $net]
        }
        set ys [lsort -real $ys]
        strap metal3 $x [lindex $ys 0] $x [lindex $ys end]
        dict set spots $net [list $x [lindex $ys 0] metal3]
    }

    return [list $bases $spots]
}

# moves each row to its height and draws its taps, well and strap bridges
proc tiler::finish_rows {bases} {
    variable rows
    variable tap_height
    variable tap_reach
    variable well_surround
    variable wire

    set index 0
    foreach row $rows {
        set base [lindex $bases $index]
        foreach item [dict get $row placed] {
            select cell [lindex $item 0]
            move n [expr {$base - [dict get $row lift]}]
            select clear
        }
        set width [dict get $row width]
        set kind [dict get $row kind]
        if {$kind in {nmos pmos}} {
            set y1 [expr {$base + [dict get $row bottom]}]
            set x1 [expr {-$tap_reach}]
            set taps [list $y1]
            set well_top [expr {$base + [dict get $row top]}]
            if {[dict get $row capped]} {
                set y2 [expr {$well_top - $tap_height}]
                lappend taps $y2
                set well_top [expr {$well_top + $well_surround}]
                rect metal1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x1 + 0.44}] [expr {$y2 + $tap_height - 0.04}]
            }
            if {$kind eq "nmos"} {
                set diffusion hvpsd
                set contact hvpsc
            } else {
                set diffusion hvnsd
                set contact hvnsc
                rect nwell [expr {$x1 - $well_surround}] [expr {$y1 - $well_surround}] \
                    [expr {$width + $well_surround}] $well_top
            }
            foreach ya $taps {
                set yb [expr {$ya + $tap_height}]
                rect $diffusion $x1 $ya $width $yb
                rect metal1 [expr {$x1 + 0.04}] [expr {$ya + 0.04}] [expr {$width - 0.04}] [expr {$yb - 0.04}]
                rect $contact [expr {$x1 + 0.1}] [expr {$ya + 0.1}] [expr {$width - 0.1}] [expr {$yb - 0.1}]
            }
        }
        foreach shape [dict get $row shapes] {
            switch -- [lindex $shape 0] {
                via {
                    lassign $shape - x y from to
                    via $x [expr {$y + $base}] $from $to
                }
                strap {
                    lassign $shape - layer xa ya xb yb
                    strap $layer $xa [expr {$ya + $base}] $xb [expr {$yb + $base}]
                }
            }
        }
        if {$kind eq "quad"} {
            set placed [dict get $row placed]
            for {set i 1} {$i < [llength $placed]} {incr i} {
                set xa [lindex $placed [expr {$i - 1}] 3]
                set xb [lindex $placed $i 1]
                dict for {pin position} [dict get $row quads] {
                    set py [expr {$base + [lindex $position 1]}]
                    rect metal2 $xa [expr {$py - $wire / 2.0}] $xb [expr {$py + $wire / 2.0}]
                }
            }
        }
        incr index
    }
}

# The emitter of each transducer row reaches its resistor chain on a metal3
# trunk right of the cell.  The two trunks are of one layer with the same via
# stacks, and each is as wide as its length asks, so that both have the same
# resistance however far the resistor group sits from either row.
proc tiler::emitters {bases} {
    variable rows
    variable trunk_width
    variable trunk_vias

    set ends [dict create]
    set right 0.0
    set index 0
    foreach row $rows {
        set base [lindex $bases $index]
        set right [expr {max($right, [dict get $row width])}]
        dict for {net position} [dict get $row entries] {
            lassign $position x y
            dict lappend ends $net [list $x [expr {$y + $base}] [dict get $row kind]]
        }
        incr index
    }
    set lengths [dict create]
    dict for {net points} $ends {
        if {[llength $points] != 2} {
            fail "emitter net $net has [llength $points] ends, not a transducer row and a resistor chain"
        }
        dict set lengths $net [expr {abs([lindex $points 0 1] - [lindex $points 1 1])}]
    }
    if {[dict size $lengths] == 0} {
        return {}
    }
    set shortest [tcl::mathfunc::min {*}[dict values $lengths]]
    set widths [dict create]
    dict for {net length} $lengths {
        dict set widths $net [expr {[snap [expr {$trunk_width * $length / $shortest / 2.0}]] * 2.0}]
    }
    set widest [tcl::mathfunc::max {*}[dict values $widths]]
    set x [snap [expr {$right + 1.5 + $widest / 2.0}]]
    set stack [expr {($trunk_vias - 1) * 0.5}]
    set report {}
    dict for {net points} $ends {
        foreach point $points {
            lassign $point xe ye kind
            set width [expr {$kind eq "quad" ? $quad::strap_width : 0.5}]
            if {$kind eq "quad"} {
                # The extraction puts all emitters of a net at one point, the
                # place of the label that names the net; this label sets that
                # point at the middle of each transducer row alike.
                box [snap [expr {$xe / 2.0}]] [snap $ye] [snap [expr {$xe / 2.0}]] [snap $ye]
                label $net c metal2
            }
            strap metal2 $xe $ye [expr {$x + $stack / 2.0}] $ye $width
            for {set i 0} {$i < $trunk_vias} {incr i} {
                via [expr {$x - $stack / 2.0 + $i * 0.5}] $ye 2 3
            }
        }
        strap metal3 $x [lindex $points 0 1] $x [lindex $points 1 1] [dict get $widths $net]
        lappend report "$net [format %.2f [dict get $lengths $net]] um x [format %.2f [dict get $widths $net]] um"
    }
    puts "tiler: emitter trunks at x = $x: [join $report {, }]"
    return $x
}

# Writes the centre of every placed instance, in um in the cell, one
# "name x y" line each, for tests and for benches that need positions.
proc tiler::placement {bases path} {
    variable rows
    set lines {}
    foreach row $rows base $bases {
        foreach item [dict get $row placed] {
            lassign $item name x1 y1 x2 y2
            lappend lines [format "%s %.4f %.4f" $name [expr {($x1 + $x2) / 2.0}] \
                [expr {$base + ($y1 + $y2) / 2.0}]]
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join [lsort -dictionary $lines] \n]
    close $handle
}

proc tiler::ports {names spots} {
    set number 1
    foreach name $names {
        if {![dict exists $spots $name]} {
            fail "port $name has no wire"
        }
        lassign [dict get $spots $name] x y layer
        box [snap $x] [snap $y] [snap $x] [snap $y]
        label $name c $layer
        port make $number
        incr number
    }
}

# sizing and schematic
if {![info exists env(PYTHON_EXE)]} {
    draw::fail "set PYTHON_EXE in the environment"
}
set values [draw::sizing]
set tiler::parts [draw::instances [front_netlist $values]]
set cell [dict get $values front_cell]

# fixed seed, so that a rebuild gives the same cell names
random seed 1

# leaf and top cell
quad::draw
cellname create $cell
load $cell
box 0 0 0 0

# Floorplan, bottom to top: Q2 at the cold edge, Q1 at the hot edge.  Each
# matched pair is a common-centroid group of two rows.  A field from the hot
# edge is steepest and most curved near Q1, where the higher orders that a
# group leaves are largest, so the follower and the tall base-reference row
# lie next to Q1 and the mirror groups below them.  The bias group and then
# the resistor group sit next to Q2, where the field is weakest and
# flattest, since every kelvin on R_E moves the reading.  The rows are made
# first and stacked in floorplan order.
set made [dict create]
dict set made q2 [tiler::row quad [tiler::named xq2_*] up]
dict set made q1 [tiler::row quad [tiler::named xq1_*] down]
# The base-reference chains, interleaved A B B A along their row, which lies
# next to Q1 and so in the steepest part of a field from the hot edge.
set chains {}
foreach first [tiler::named xrxa*] second [tiler::named xrxb*] {
    if {[llength $chains] % 4} {
        lappend chains $second $first
    } else {
        lappend chains $first $second
    }
}
dict set made rx [tiler::row res $chains]
dict set made bias [tiler::bias_group]
# each mirror group with a dummy finger at both ends of both rows
# Each mirror group with a dummy finger at both ends of both rows. The M2
# group's rows lie between the M1 group's, each row facing its neighbour
# outside the group, so that all four load devices share one centroid. The
# collector voltages follow M1a's and M2a's gate-source voltages, and their
# difference drives a difference of the base-reference chains' currents into
# OUT, about 25 mK of reading for each kelvin between the two diodes.
foreach {key first second tail directions} {m3 xm3a_* xm3b_* {} {down up} m2 xm2a_* xm2b_* {} {up down}
        m1 xm1a_* xm1b_* {xmf3 xmf4} {down up}} {
    lassign [tiler::interleave [tiler::named $first] [tiler::named $second]] top bottom
    set kind [expr {$key eq "m3" ? "nmos" : "pmos"}]
    lassign [tiler::dummies $key [lindex $top 0] 4] d1 d2 d3 d4
    lassign $directions lower upper
    dict set made ${key}_bottom [tiler::row $kind [concat $d1 $bottom $d2] $lower]
    dict set made ${key}_top [tiler::row $kind [concat $d3 $top $d4 $tail] $upper]
}
dict set made follower [tiler::row nmos {xmf1 xmf2}]
set right 0.0
foreach row $tiler::rows {
    set right [expr {max($right, [dict get $row width])}]
}
dict set made re [tiler::resistor_group [tiler::named xre1_*] [tiler::named xre2_*] $right]
set order [concat [dict get $made q2] [dict get $made bias] [dict get $made re] \
    [dict get $made m3_bottom] [dict get $made m3_top] \
    [dict get $made m1_bottom] [dict get $made m2_bottom] [dict get $made m2_top] [dict get $made m1_top] \
    [dict get $made follower] \
    [dict get $made rx] [dict get $made q1]]
set tiler::rows [lmap index $order {lindex $tiler::rows $index}]

set placed {}
foreach row $tiler::rows {
    foreach item [dict get $row placed] {
        lappend placed [lindex $item 0]
    }
}
set missing {}
foreach name [dict keys $tiler::parts] {
    if {$name ni $placed} {
        lappend missing $name
    }
}
if {[llength $missing]} {
    draw::fail "the floorplan leaves out [join $missing {, }]"
}

lassign [tiler::route] bases spots
tiler::finish_rows $bases
tiler::emitters $bases
tiler::ports {VDD VSS IBIAS BLEED VOUT PREF DUMP} $spots
tiler::placement $bases [file rootname $env(OUT)].placement

select top cell
puts "tiler: $cell [box width] x [box height] um"
file mkdir [file dirname $env(OUT)]
gds write $env(OUT)

# Magic writes rppd without EXTBlock, which the kit's rules need to see it
if {[catch {exec $env(PYTHON_EXE) [file join $root layout extblock.py] $env(OUT)} message]} {
    draw::fail "adding EXTBlock: $message"
}
puts $message
quit -noprompt
