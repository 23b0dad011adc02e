namespace eval quad {
    variable cell dtmon_quad

    # npn13G2 units share their substrate-tie rings at this pitch
    variable pitch_x 5.8
    variable pitch_y 6.21

    # kit cell extent about its centre, from its pSD ring
    variable unit_left 3.35
    variable unit_bottom 3.33
    variable unit_top 3.78

    variable ring_gap 0.05
    variable ring_width 0.32

    # Abutted quads put their ring contacts twice this apart (Cnt.b).
    variable contact_edge 0.09
    variable strap_width 0.5
}

proc quad::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc quad::pin {name index x y} {
    box values $x $y $x $y
    label $name c metal2
    port make $index
}

proc quad::snap {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

proc quad::width {} {
    variable pitch_x
    variable unit_left
    variable ring_gap
    variable ring_width
    return [snap [expr {2 * ($unit_left + $ring_gap + $ring_width) + 3 * $pitch_x}]]
}

proc quad::height {} {
    variable pitch_y
    variable unit_bottom
    variable unit_top
    variable ring_gap
    variable ring_width
    return [snap [expr {$unit_bottom + $unit_top + 2 * ($ring_gap + $ring_width) + 3 * $pitch_y}]]
}

# Centre of the free band between unit rows row and row + 1, measured from
# the cell's lower-left corner. The band runs from the collector bar of the
# lower unit (top 1.25 above its centre) to the base bar of the upper unit
# (bottom 1.26 below its centre).
proc quad::channel {row} {
    variable unit_bottom
    variable ring_gap
    variable ring_width
    variable pitch_y
    set y0 [expr {$unit_bottom + $ring_gap + $ring_width}]
    return [snap [expr {$y0 + $row * $pitch_y + (1.25 + $pitch_y - 1.26) / 2.0}]]
}

# centre lines of the metal2 port straps
proc quad::strap_heights {} {
    variable ring_width
    set vss_low [expr {$ring_width + 0.3}]
    set vss_high [expr {[height] - $ring_width - 0.3}]
    return [dict create VSS [list [snap $vss_low] [snap $vss_high]] \
        B [channel 0] E [channel 1] C [channel 2]]
}

proc quad::draw {} {
    variable cell
    variable pitch_x
    variable pitch_y
    variable unit_left
    variable unit_bottom
    variable ring_gap
    variable ring_width
    variable strap_width
    variable contact_edge

    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        return $cell
    }

    set previous [cellname list window]
    set previous_units [units]
    units microns
    set previous_box [box values]

    # The kit cells must keep their own GDS, so they are read read-only.
    if {[lsearch -exact [cellname list allcells] npn13G2] < 0} {
        gds readonly true
        gds rescale false
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }

    cellname create $cell
    load $cell

    set width [width]
    set height [height]
    set ring $ring_width
    set x0 [expr {$unit_left + $ring_gap + $ring_width}]
    set y0 [expr {$unit_bottom + $ring_gap + $ring_width}]
    for {set i 0} {$i < 4} {incr i} {
        set x($i) [expr {$x0 + $i * $pitch_x}]
        set y($i) [expr {$y0 + $i * $pitch_y}]
    }

    # units, the inner two by two are the transducer
    # Kit terminals about a unit's centre: base bar on metal1 at x +-0.975,
    # y -1.26 to -1.02, collector bar on metal1 at x +-0.925, y 1.01 to 1.25,
    # emitter on metal2 at x +-0.925, y -0.785 to 0.77.
    for {set j 0} {$j < 4} {incr j} {
        for {set i 0} {$i < 4} {incr i} {
            getcell npn13G2 child 0 0 parent $x($i) $y($j)
        }
    }

    # guard ring
    set outer $contact_edge
    set inner [expr {$ring - $contact_edge - 0.16}]
    foreach {x1 y1 x2 y2} [list \
            0 0 $width $ring \
            0 [expr {$height - $ring}] $width $height \
            0 0 $ring $height \
            [expr {$width - $ring}] 0 $width $height] {
        rect psd $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list \
            $outer $outer [expr {$width - $outer}] [expr {$ring - $inner}] \
            $outer [expr {$height - $ring + $inner}] [expr {$width - $outer}] [expr {$height - $outer}] \
            $outer $outer [expr {$ring - $inner}] [expr {$height - $outer}] \
            [expr {$width - $ring + $inner}] $outer [expr {$width - $outer}] [expr {$height - $outer}]] {
        rect psc $x1 $y1 $x2 $y2
    }

    # VSS straps sit on metal1 bands inside the ring, because the ring's
    # contacts leave no room for via1 on the ring itself.
    set heights [strap_heights]
    foreach yv [dict get $heights VSS] {
        rect m1 $ring [expr {$yv - 0.3}] [expr {$width - $ring}] [expr {$yv + 0.3}]
        rect m2 0 [expr {$yv - 0.3}] $width [expr {$yv + 0.3}]
    }

    # dummies, with C, B and E shorted on metal1 and tied to the ring
    for {set j 0} {$j < 4} {incr j} {
        for {set i 0} {$i < 4} {incr i} {
            if {$i in {1 2} && $j in {1 2}} {
                continue
            }
            set cx $x($i)
            set cy $y($j)
            rect m1 [expr {$cx - 0.975}] [expr {$cy - 1.26}] [expr {$cx + 0.975}] [expr {$cy + 1.25}]
            if {$j == 0} {
                rect m1 [expr {$cx - 0.5}] $ring [expr {$cx + 0.5}] $cy
            } elseif {$j == 3} {
                rect m1 [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] [expr {$height - $ring}]
            } elseif {$i == 0} {
                rect m1 $ring [expr {$cy - 0.5}] $cx [expr {$cy + 0.5}]
            } else {
                rect m1 $cx [expr {$cy - 0.5}] [expr {$width - $ring}] [expr {$cy + 0.5}]
            }
        }
    }

    set half [expr {$strap_width / 2.0}]
    set left_channel [expr {($x(0) + $x(1)) / 2.0}]
    set right_channel [expr {($x(2) + $x(3)) / 2.0}]

    # base: lower bar on its strap, upper bar down the left channel
    set yb [dict get $heights B]
    rect m1 [expr {$left_channel - $half}] [expr {$yb - $half}] [expr {$x(2) + 0.5}] [expr {$yb + $half}]
    foreach i {1 2} {
        rect m1 [expr {$x($i) - 0.3}] $yb [expr {$x($i) + 0.3}] [expr {$y(1) - 1.02}]
    }
    rect m1 [expr {$left_channel - $half}] $yb [expr {$left_channel + $half}] [expr {$y(2) - 1.02}]
    rect m1 [expr {$left_channel - $half}] [expr {$y(2) - 1.5}] [expr {$x(2) + 0.975}] [expr {$y(2) - 1.02}]
    rect m2 0 [expr {$yb - $half}] $width [expr {$yb + $half}]

    # collector: upper bar on its strap, lower bar up the right channel
    set yc [dict get $heights C]
    rect m1 [expr {$x(1) - 0.5}] [expr {$yc - $half}] [expr {$right_channel + $half}] [expr {$yc + $half}]
    foreach i {1 2} {
        rect m1 [expr {$x($i) - 0.3}] [expr {$y(2) + 1.01}] [expr {$x($i) + 0.3}] $yc
    }
    rect m1 [expr {$right_channel - $half}] [expr {$y(1) + 1.01}] [expr {$right_channel + $half}] $yc
    rect m1 [expr {$x(1) - 0.925}] [expr {$y(1) + 1.01}] [expr {$right_channel + $half}] [expr {$y(1) + 1.5}]
    rect m2 0 [expr {$yc - $half}] $width [expr {$yc + $half}]

    # emitter: metal2 from pad to pad across the middle strap
    set ye [dict get $heights E]
    foreach i {1 2} {
        rect m2 [expr {$x($i) - 0.5}] $y(1) [expr {$x($i) + 0.5}] $y(2)
    }
    rect m2 0 [expr {$ye - $half}] $width [expr {$ye + $half}]

    # vias, painted last so that no metal paint covers them
    foreach i {1 2} {
        foreach yv [list $yb $yc] {
            rect via1 [expr {$x($i) - 0.305}] [expr {$yv - 0.1}] [expr {$x($i) + 0.305}] [expr {$yv + 0.1}]
        }
    }
    foreach yv [dict get $heights VSS] {
        rect via1 [expr {$ring + 0.2}] [expr {$yv - 0.1}] [expr {$width - $ring - 0.2}] [expr {$yv + 0.1}]
    }

    set label_x 1.0
    pin C 1 $label_x $yc
    pin B 2 $label_x $yb
    pin E 3 $label_x $ye
    pin VSS 4 $label_x [lindex [dict get $heights VSS] 0]

    select clear
    load $previous
    box values {*}$previous_box
    units {*}$previous_units
    return $cell
}

if {[info exists ::env(QUAD_OUT)]} {
    quad::draw
    load $quad::cell
    gds write $::env(QUAD_OUT)
    quit -noprompt
}
