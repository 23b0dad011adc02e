set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells top.tcl]
source [file join $root layout draw.tcl]

set draw::program top

# The whole block from the front end's and the DAC's GDS: the front end on
# top, its Q1 edge the block's hot edge, the DAC below it beyond Q2, centred.
# The nets that join them run on metal4 along a strip between the two cells
# and on metal5 up and down to their pins, so that no wire of one net lies on
# the same metal as a crossing wire of another.
namespace eval top {
    namespace path ::draw
    variable levels {metal1 1 metal2 2 metal3 3 metal4 4 metal5 5}

    # strip to each cell, and between two wires of the strip or two risers
    variable gap 2.0
    variable space 1.5

    # least distance between top-level metal of two nets, and between a wire
    # and a subcell's metal on its level
    variable clearance 0.5

    # width of each net's wires, in the strip's order from the DAC up
    variable wires {VOUT 0.5 VDD 3.0 IBIAS 0.5 PREF 0.5 VSS 6.0 DUMP 0.5 BLEED 0.4}

    # widest metal4 stub from a front-end pin to its riser
    variable stub 2.0

    # front-end pins that drop straight down on metal5 rather than by a
    # riser beside the cell, for a short wire
    variable direct {BLEED}

    variable enclosure 0.05
    variable shapes {}
}

# Runs layout/pins.py on one subcell's GDS: every cell name it holds, the
# cell's extent, and each pin's metal, label point and rectangle of metal.
proc top::pins {path cell names} {
    global env root
    if {![file readable $path]} {
        fail "cannot read $path, the GDS of $cell: build it first"
    }
    if {[catch {exec $env(PYTHON_EXE) [file join $root layout pins.py] $path $cell {*}$names} output]} {
        fail "reading the pins of $cell: $output"
    }
    set cells {}
    set pins [dict create]
    foreach line [split $output \n] {
        switch -- [lindex $line 0] {
            cell {lappend cells [lindex $line 1]}
            bbox {set bbox [lrange $line 1 4]}
            pin {dict set pins [lindex $line 1] [lrange $line 2 end]}
        }
    }
    return [list $cells $bbox $pins]
}

# Moves a pin {layer x y x1 y1 x2 y2} by dx, dy.
proc top::moved {pin dx dy} {
    lassign $pin layer x y x1 y1 x2 y2
    return [list $layer [expr {$x + $dx}] [expr {$y + $dy}] \
        [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# kinds: wire (checked against other nets and the subcells), pin (on the
# metal of a subcell's own pin, a copy of it or a pad that reaches at most
# 0.2 um from its label as the cells' own pads do, not checked), via (inside
# its pads)
proc top::add {kind net layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $kind $net $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
}

proc top::level {layer} {
    variable levels
    return [dict get $levels $layer]
}

proc top::cuts {length} {
    return [expr {$length < 0.29 - 1e-9 ? 0 : int(($length - 0.29) / 0.41 + 1e-9) + 1}]
}

# Vias in the overlap of two rectangles, as an array that Magic cuts.
proc top::junction {net via a b} {
    variable enclosure
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1) + $enclosure}]
    set y1 [expr {max($ay1, $by1) + $enclosure}]
    set x2 [expr {min($ax2, $bx2) - $enclosure}]
    set y2 [expr {min($ay2, $by2) - $enclosure}]
    if {$x2 - $x1 < 0.2 - 1e-9 || $y2 - $y1 < 0.2 - 1e-9} {
        fail "the wires of $net overlap too little for a $via cut"
    }
    add via $net $via $x1 $y1 $x2 $y2
}

# Stacked vias from a pin's metal up to level to, as an array over the
# pin's rectangle where it holds a cut, else one cut on 0.4 um pads as
# draw::via does. Returns the pad on the top level.
proc top::stack {net pin to} {
    variable enclosure
    lassign $pin layer x y x1 y1 x2 y2
    set from [level $layer]
    if {[cuts [expr {$x2 - $x1}]] && [cuts [expr {$y2 - $y1}]]} {
        set pad [list $x1 $y1 $x2 $y2]
        if {($x2 - $x1) * ($y2 - $y1) < 0.16} {
            set pad [list [expr {min($x1, $x - 0.2)}] [expr {min($y1, $y - 0.2)}] \
                [expr {max($x2, $x + 0.2)}] [expr {max($y2, $y + 0.2)}]]
        }
        set cut [list [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] \
            [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]]
        add pin $net $layer $x1 $y1 $x2 $y2
    } else {
        set pad [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
        set cut [list [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
        add pin $net $layer {*}$pad
    }
    for {set index [expr {$from + 1}]} {$index <= $to} {incr index} {
        add wire $net metal$index {*}$pad
        add via $net via[expr {$index - 1}] {*}$cut
    }
    return $pad
}

# Whether two rectangles share room for a via cut with its enclosure.
proc top::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) - max($ax1, $bx1) >= 0.3 - 1e-9 && min($ay2, $by2) - max($ay1, $by1) >= 0.3 - 1e-9}]
}

# Distance between two rectangles, 0 where they touch or overlap.
proc top::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# Fails where a wire comes near metal of another net on its level: another
# top-level wire, or any metal of a subcell, whose pins the wires meet only
# through the vias of their stacks.
proc top::check {} {
    variable shapes
    variable clearance
    set wires [lmap shape $shapes {expr {[lindex $shape 0] eq "wire" ? $shape : [continue]}}]
    for {set i 0} {$i < [llength $wires]} {incr i} {
        lassign [lindex $wires $i] - net layer
        set box [lrange [lindex $wires $i] 3 6]
        for {set j [expr {$i + 1}]} {$j < [llength $wires]} {incr j} {
            lassign [lindex $wires $j] - other other_layer
            if {$other ne $net && $other_layer eq $layer && [distance $box [lrange [lindex $wires $j] 3 6]] < $clearance} {
                fail "the $layer wires of $net and $other come within $clearance um near [join $box {, }]"
            }
        }
    }
    select top cell
    expand
    foreach wire $wires {
        lassign $wire - net layer x1 y1 x2 y2
        # a subcell's vias count as the metals they join
        set level [level $layer]
        set types [list $layer via$level]
        if {$level > 1} {
            lappend types via[expr {$level - 1}]
        }
        select clear
        box [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]
        select area [join $types ,]
        set found [lindex [what -list] 0]
        select clear
        if {[llength $found]} {
            fail "the $layer wire of $net at [join [list $x1 $y1 $x2 $y2] {, }] runs into a subcell's [join $found {, }]"
        }
    }
}

proc top::draw_shapes {} {
    variable shapes
    foreach shape $shapes {
        lassign $shape - - layer x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        magic::paint $layer
    }
}

# Top-level pins: each a label on metal of the top cell, numbered in the
# order of the schematic's ports.
proc top::label_ports {names spots} {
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

# Reads one subcell's placement file: {width height origin places}, with
# the DAC's header "block WIDTH HEIGHT" giving positions from the cell's
# lower-left corner, or without it positions in the cell's own coordinates.
proc top::placed {path} {
    if {[catch {open $path r} handle]} {
        draw::fail "cannot read $path, the placement file of a subcell: build it first"
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header {}
    if {[lindex $lines 0 0] eq "block"} {
        set header [lrange [lindex $lines 0] 1 2]
        set lines [lrange $lines 1 end]
    }
    set places {}
    foreach line $lines {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            draw::fail "$path holds the line '$line', and a placement is 'NAME X Y'"
        }
        lappend places $line
    }
    return [list $header $places]
}

# Writes the whole block's placement file: "block WIDTH HEIGHT", "origin X
# Y" (the block's lower-left corner in the top cell) and one line an
# instance, INSTANCE.NAME and its centre from that corner, in um.
proc top::placement {path box parts} {
    lassign $box x1 y1 x2 y2
    set lines [list [format "block %.4f %.4f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]] \
        [format "origin %.4f %.4f" $x1 $y1]]
    foreach {instance file dx dy} $parts {
        foreach place [lindex [placed $file] 1] {
            lassign $place name x y
            lappend lines [format "%s.%s %.4f %.4f" $instance $name \
                [expr {$x + $dx - $x1}] [expr {$y + $dy - $y1}]]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# sizing, schematic and the subcells' pins
foreach name {PYTHON_EXE FRONT_GDS DAC_GDS} {
    if {![info exists env($name)]} {
        draw::fail "set $name in the environment"
    }
}
set values [draw::sizing]
set cell [dict get $values top_cell]
set front [dict get $values front_cell]
set dac [dict get $values dac_cell]
set front_ports [top::ports_of [front_netlist $values] $front]
set dac_ports [top::ports_of [dac::netlist $values] $dac]
set ports [top::ports $values]
set joined [lmap net $front_ports {expr {$net in $dac_ports ? $net : [continue]}}]
set inner [lmap net $dac_ports {expr {$net in $joined || $net in $ports ? $net : [continue]}}]
lassign [top::pins $env(FRONT_GDS) $front $front_ports] front_cells front_box front_pins
lassign [top::pins $env(DAC_GDS) $dac $inner] dac_cells dac_box dac_pins

# Magic merges a cell that both files hold into one, with a warning only,
# so a name that both use fails here.
set clash [lmap name $front_cells {expr {$name in $dac_cells ? $name : [continue]}}]
if {[llength $clash]} {
    draw::fail "$env(FRONT_GDS) and $env(DAC_GDS) both hold [join $clash {, }]; Magic would merge them into one cell"
}
if {$cell in $front_cells || $cell in $dac_cells} {
    draw::fail "the top cell's name $cell is taken by a cell of its subcells' GDS"
}

# floorplan: the DAC at the origin, the strip above it, the front end above
# the strip, centred on the DAC
lassign $dac_box dx1 dy1 dx2 dy2
lassign $front_box fx1 fy1 fx2 fy2
set strip {}
set tracks [dict create]
set y [expr {$dy2 + $top::gap}]
dict for {net width} $top::wires {
    if {$net in $joined || ($net in $ports && $net in $front_ports)} {
        dict set tracks $net [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + $top::space}]
    }
}
foreach net [concat $joined [lmap net $ports {expr {$net in $front_ports ? $net : [continue]}}]] {
    if {![dict exists $tracks $net]} {
        draw::fail "net $net has no wire width in top::wires"
    }
}
set ox [draw::snap [expr {(($dx1 + $dx2) - ($fx1 + $fx2)) / 2.0}]]
set oy [draw::snap [expr {$y - $top::space + $top::gap - $fy1}]]
set left [expr {min($dx1, $fx1 + $ox)}]
dict for {net pin} $front_pins {
    dict set front_pins $net [top::moved $pin $ox $oy]
}

# risers beside the front end's left edge, in the strip's order from the top
# outward
set riser_x [dict create]
set x [expr {$fx1 + $ox - $top::gap}]
foreach net [lreverse [dict keys $tracks]] {
    if {$net in $front_ports && $net ni $top::direct} {
        set width [dict get $top::wires $net]
        dict set riser_x $net [expr {$x - $width / 2.0}]
        set x [expr {$x - $width - $top::space}]
    }
}
set left [expr {min($left, $x)}]

# each net of the strip: its ends on the front end and the DAC, each a
# metal5 drop {x width low high} from its pad to the strip, then the strip's
# wire between them, out to the block's left edge for a port
set spots [dict create]
dict for {net ty} $tracks {
    set width [dict get $top::wires $net]
    set half [expr {$width / 2.0}]
    set drops {}
    if {$net in $front_ports} {
        set pin [dict get $front_pins $net]
        lassign $pin layer px py
        if {$net in $top::direct} {
            lassign [top::stack $net $pin 5] x1 y1 x2 y2
            lappend drops [list [expr {($x1 + $x2) / 2.0}] [expr {min($width, max($x2 - $x1, 0.4))}] \
                [expr {$ty - $half}] $y2]
        } else {
            lassign [top::stack $net $pin 4] x1 y1 x2 y2
            set rx [dict get $riser_x $net]
            set sw [expr {min($width, $top::stub)}]
            top::add wire $net metal4 [expr {$rx - $half}] [expr {$py - $sw / 2.0}] $x2 [expr {$py + $sw / 2.0}]
            lappend drops [list $rx $width [expr {$ty - $half}] [expr {$py + $sw / 2.0}]]
        }
    }
    if {$net in $dac_ports} {
        lassign [top::stack $net [dict get $dac_pins $net] 5] x1 y1 x2 y2
        lappend drops [list [expr {($x1 + $x2) / 2.0}] [expr {min($width, max($x2 - $x1, 0.4))}] \
            $y1 [expr {$ty + $half}]]
    }
    set xs {}
    foreach drop $drops {
        lassign $drop vx vw low high
        top::add wire $net metal5 [expr {$vx - $vw / 2.0}] $low [expr {$vx + $vw / 2.0}] $high
        lappend xs [expr {$vx - $vw / 2.0}] [expr {$vx + $vw / 2.0}]
    }
    if {$net in $ports} {
        lappend xs $left
        dict set spots $net [list [expr {$left + 0.2}] $ty metal4]
    }
    set xs [lsort -real $xs]
    top::add wire $net metal4 [lindex $xs 0] [expr {$ty - $half}] [lindex $xs end] [expr {$ty + $half}]
    set track [lrange [lindex $top::shapes end] 3 6]

    # a via4 array wherever a metal5 drop of the net meets one of its metal4 wires
    foreach shape $top::shapes {
        lassign $shape kind owner layer
        if {$kind ne "wire" || $owner ne $net || $layer ne "metal5"} {
            continue
        }
        foreach other $top::shapes {
            lassign $other other_kind other_owner other_layer
            if {$other_kind eq "wire" && $other_owner eq $net && $other_layer eq "metal4" \
                    && [top::overlaps [lrange $shape 3 6] [lrange $other 3 6]]} {
                top::junction $net via4 [lrange $shape 3 6] [lrange $other 3 6]
            }
        }
    }
}

# the DAC's code pins, labelled on a copy of their own metal
foreach net $ports {
    if {$net ni $front_ports && $net ni $joined} {
        lassign [dict get $dac_pins $net] layer px py x1 y1 x2 y2
        top::add pin $net $layer $x1 $y1 $x2 $y2
        dict set spots $net [list $px $py $layer]
    }
}

# the subcells are read only, so that Magic writes them as their files hold them
gds readonly true
gds read $env(FRONT_GDS)
gds read $env(DAC_GDS)
cellname create $cell
load $cell
box 0 0 0 0
getcell $dac child 0 0 parent 0 0
identify xdac
select clear
box $ox $oy $ox $oy
getcell $front child 0 0 parent $ox $oy
identify xfront
select clear

top::check
top::draw_shapes
top::label_ports $ports $spots

select top cell
lassign [box values] x1 y1 x2 y2
set bleed 0.0
foreach shape $top::shapes {
    lassign $shape kind net layer sx1 sy1 sx2 sy2
    if {$kind eq "wire" && $net eq "BLEED"} {
        set bleed [expr {$bleed + max($sx2 - $sx1, $sy2 - $sy1)}]
    }
}
puts [format "top: %s %.1f x %.1f um, %.3f mm2; front end at %.3f, %.3f; BLEED wire about %.0f um" \
    $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}] $ox $oy $bleed]
# placement of every device, for the gradient testbench
# The DAC's file gives positions from the DAC's lower-left corner, and the
# front end's file positions in the front end's own coordinates.
set dac_places [file rootname $env(DAC_GDS)].places
lassign [top::placed $dac_places] dac_header
if {[llength $dac_header] != 2
        || abs([lindex $dac_header 0] - ($dx2 - $dx1)) > 0.01
        || abs([lindex $dac_header 1] - ($dy2 - $dy1)) > 0.01} {
    draw::fail "$dac_places gives the block '$dac_header', and the DAC's GDS measures [expr {$dx2 - $dx1}] by [expr {$dy2 - $dy1}] um"
}
file mkdir [file dirname $env(OUT)]
top::placement [file rootname $env(OUT)].places [list $x1 $y1 $x2 $y2] \
    [list xdac $dac_places $dx1 $dy1 xfront [file rootname $env(FRONT_GDS)].placement $ox $oy]
gds write $env(OUT)

# Magic writes rppd without EXTBlock, which the kit's rules need to see it
if {[catch {exec $env(PYTHON_EXE) [file join $root layout extblock.py] $env(OUT)} message]} {
    draw::fail "adding EXTBlock: $message"
}
puts $message
quit -noprompt
