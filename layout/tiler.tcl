set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells netlist.tcl]
source [file join $root layout quad.tcl]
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
    variable offset_row 8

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
        bottom $bottom top $height capped $capped terminals $terminals quads $quads]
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

# floorplan, bottom to top: Q2 at the cold edge, Q1 at the hot edge
set resistors {}
set pair 0
foreach first [tiler::named xre1_*] second [tiler::named xre2_*] {
    if {$pair % 2} {
        lappend resistors $second $first
    } else {
        lappend resistors $first $second
    }
    incr pair
}
tiler::row quad [tiler::named xq2_*] up
tiler::row res [concat $resistors [tiler::named xrxa*] [tiler::named xrxb*]]
tiler::row nmos [concat [tiler::named xmtail*] xmbias [tiler::named xmx*]]
tiler::row nmos {xm3a xm3b}
foreach chunk [lreverse [tiler::chunks [tiler::named xmos*] $tiler::offset_row]] {
    tiler::row nmos $chunk
}
tiler::row nmos [concat [tiler::named xmft*] xmf1 xmf2]
tiler::row pmos {xm2a xm2b}
tiler::row pmos {xm1b xm1a xmf3 xmf4}
tiler::row quad [tiler::named xq1_*] down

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
tiler::ports {VDD VSS IBIAS BLEED VOUT} $spots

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
