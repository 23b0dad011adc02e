set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells dac.tcl]
foreach part {draw dac_leaves dac_place dac_logic} {
    source [file join $root layout $part.tcl]
}
set draw::program dac

namespace eval dac {
    namespace path ::draw
    variable track_pitch 0.45
    variable track_gap 1.0
    variable channel_margin 1.0
}

# Lays the sinks out slot by slot, the ring of dummies around the rows and
# columns given.  Returns each drain as {net track_x jog_y sink_x}, and each
# sink as {net x y} at its lower left, net empty for a dummy.  The drains
# of a column take its tracks from the left, lowest row first.
proc dac::array {cell rows columns slots} {
    set width $leaves::sink_width
    set height $leaves::sink_height
    set half_x [expr {($columns - 1) / 2}]
    set half_y [expr {($rows - 1) / 2}]
    set kinds [dict create unit ${cell}_unit diode ${cell}_diode dummy ${cell}_dummy]
    set drains {}
    set sinks {}
    for {set column 0} {$column < $columns + 2} {incr column} {
        set track 0
        for {set row 0} {$row < $rows + 2} {incr row} {
            set key [list [expr {$column - 1 - $half_x}] [expr {$row - 1 - $half_y}]]
            set net [expr {[dict exists $slots $key] ? [dict get $slots $key] : ""}]
            if {$net eq ""} {
                set kind dummy
            } elseif {$net eq "GDAC"} {
                set kind diode
            } else {
                set kind unit
            }
            set x [expr {$column * $width}]
            set y [expr {$row * $height}]
            box $x $y $x $y
            getcell [dict get $kinds $kind] child 0 0
            lappend sinks [list $net $x $y]
            if {$kind eq "unit"} {
                if {$track >= [leaves::tracks]} {
                    fail "column $column holds more drains than the [leaves::tracks] tracks that a unit $leaves::unit_l um long has room for"
                }
                lappend drains [list $net [expr {$x + [leaves::track_x $track]}] [expr {$y + [leaves::jog_y]}] $x]
                incr track
            }
        }
    }
    return [list $drains $sinks]
}

# Drain jogs, their metal2 drops and the channel above the array, with a
# metal3 track for each group.  lines gives the x of each group's metal4
# line from its switch pair.  Returns {net -> track height, channel top}.
proc dac::channel {drains lines bottom} {
    variable track_pitch
    variable track_gap
    set spans [dict create]
    foreach drain $drains {
        lassign $drain net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net x} $lines {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set intervals {}
    dict for {net span} $spans {
        lappend intervals [list $net {*}$span]
    }
    lassign [assign $intervals $track_gap] count tracks
    set heights [draw::tracks metal3 $spans $tracks $bottom $track_pitch]
    foreach drain $drains {
        lassign $drain net x y left
        set top [dict get $heights $net]
        rect metal1 [expr {$left + $leaves::sink_x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]
        square via1 $x $y 0.1
        square via2 $x $top 0.1
    }
    return [list $heights [expr {$bottom + 1.0 + $count * $track_pitch}]]
}

# Array straps on the right: GDAC and VSS rails of every row meet metal2.
proc dac::straps {rows right} {
    set height $leaves::sink_height
    set gdac [expr {$right + 1.0}]
    set ground [expr {$right + 2.5}]
    set top [expr {($rows + 2) * $height}]
    rect metal2 [expr {$gdac - 0.3}] 0 [expr {$gdac + 0.3}] $top
    rect metal2 [expr {$ground - 0.3}] 0 [expr {$ground + 0.3}] $top
    for {set row 0} {$row < $rows + 2} {incr row} {
        set y [expr {$row * $height}]
        set rail [expr {$y + [leaves::rail_y]}]
        rect metal1 $right [expr {$rail - 0.15}] [expr {$gdac + 0.2}] [expr {$rail + 0.15}]
        via $gdac $rail 1 2
        rect metal1 $right [expr {$y + 0.03}] [expr {$ground + 0.2}] [expr {$y + 0.33}]
        via $ground [expr {$y + 0.18}] 1 2
    }
    return [list $gdac $ground]
}

# A shift of the lower row that keeps its metal4 pads off the metal4 lines
# of the row above, which pass over it.
proc dac::shift {upper lower} {
    for {set step 0} {$step < 20} {incr step} {
        set shift [expr {$step * 0.5}]
        set clear 1
        foreach line $upper {
            foreach pad $lower {
                if {abs([lindex $line 1] - [lindex $pad 1] - $shift) < 0.8} {
                    set clear 0
                    break
                }
            }
            if {!$clear} {
                break
            }
        }
        if {$clear} {
            return $shift
        }
    }
    fail "no shift of the lower logic row clears the metal4 lines of the upper one"
}

proc dac::label {name x y layer} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::label $name c $layer
}

set values [draw::sizing]
set parts [draw::instances [dac::netlist $values]]
set cell [dict get $values dac_cell]

# leaves
leaves::setup $values
foreach kind {unit diode dummy} {
    leaves::sink ${cell}_$kind $kind
}
set logic::widths [dict create]
foreach kind {inverter nand nor aoi switches} {
    if {$kind eq "switches"} {
        leaves::switches ${cell}_$kind
    } else {
        leaves::logic_gate ${cell}_$kind $kind
    }
    select top cell
    dict set logic::widths $kind [lindex [box values] 2]
}
set bias [leaves::bias ${cell}_bias $values]

# placement
set segments [dict get $values dac_segments]
set segment_units [dict get $values dac_segment_units]
set binary [dict get $values dac_binary_bits]
set reference_units [dict get $values dac_ref_units]
set units [expr {$segments * $segment_units + (1 << $binary) - 1 + $reference_units}]
lassign [place::shape $units $leaves::sink_width $leaves::sink_height [leaves::tracks]] rows columns
if {[catch {place::assign $rows $columns $segments $segment_units $binary $reference_units} result]} {
    draw::fail $result
}
lassign $result groups spare
set slots [place::slots $groups]
lassign [place::report $slots $leaves::sink_width $leaves::sink_height] mean_x mean_y worst_x worst_y spreads
puts [format "dac: array of %d columns by %d rows with a ring of dummies, %d spare slots" $columns $rows [expr {2 * [llength $spare]}]]
puts [format "dac: mean squares of x and y over the array %.0f um2 and %.0f um2" $mean_x $mean_y]
puts [format "dac: largest deviation of a segment's spread from the array's %.1f %% in x, %.1f %% in y" \
    [expr {100 * $worst_x}] [expr {100 * $worst_y}]]
foreach net {GDAC DB1} {
    if {[dict exists $spreads $net]} {
        lassign [dict get $spreads $net] sx sy
        puts [format "dac: spread of %s against the array's %+.1f %% in x, %+.1f %% in y" $net [expr {100 * $sx}] [expr {100 * $sy}]]
    }
}

# logic rows: the lower one takes the bit slices and the first half of the
# segments, the upper one the rest and the decoders
lassign [logic::items $parts $values] bit_slices segment_slices decoder
set half [expr {($segments + 1) / 2}]
set lower [concat {*}$bit_slices {*}[lrange $segment_slices 0 $half-1]]
set upper [concat {*}[lrange $segment_slices $half end] $decoder]
set left {}
foreach name [lsort [dict keys $parts]] {
    if {$name ni $logic::used && ![regexp {^xm(u[0-9]|b[0-9]+_|ref|rp|dump$)} $name]} {
        lappend left $name
    }
}
if {[llength $left]} {
    draw::fail "the floorplan leaves out [join $left {, }]"
}
lassign [logic::place_row $cell $upper 0.0] upper_items upper_end
lassign [logic::terminals $cell $upper_items] upper_pins upper_lines
lassign [logic::place_row $cell $lower 0.0] lower_items
set shift [dac::shift $upper_lines [lindex [logic::terminals $cell $lower_items] 1]]
lassign [logic::place_row $cell $lower $shift] lower_items lower_end
lassign [logic::terminals $cell $lower_items] lower_pins lower_lines

cellname create $cell
load $cell

# array, its straps and the channel of the drains
lassign [dac::array $cell $rows $columns $slots] drains sinks
set right [expr {($columns + 2) * $leaves::sink_width}]
lassign [dac::straps $rows $right] gdac_x ground_x
set lines [dict create]
foreach line [concat $upper_lines $lower_lines] {
    dict set lines {*}$line
}
set array_top [expr {($rows + 2) * $leaves::sink_height}]
lassign [dac::channel $drains $lines [expr {$array_top + $dac::channel_margin}]] heights channel_top
set lower_y [expr {$channel_top + $logic::margin}]

# bias block right of the drain channel, below the lower row
set bias_x [expr {max($ground_x + 2.0, [tcl::mathfunc::max {*}[dict values $lines]] + 2.0)}]
set bias_y [expr {$lower_y - 2 * $logic::margin - [dict get $bias height]}]
box $bias_x $bias_y $bias_x $bias_y
getcell ${cell}_bias child 0 0
set bias_right [expr {$bias_x + [dict get $bias width]}]

# right of both rows: BLEED and DUMP straps, trunks of the nets that both
# channels carry, the VSS and VDD spines, and the code ports
set lower_nets [lsort -unique [lmap pin $lower_pins {lindex $pin 0}]]
set upper_nets [lsort -unique [lmap pin $upper_pins {lindex $pin 0}]]
set bleed_x [expr {max($upper_end, $lower_end) + 1.5}]
set dump_x [expr {$bleed_x + 1.0}]
set x [expr {$dump_x + 1.5}]
set ends [dict create]
set trunks {}
foreach net $upper_nets {
    if {$net in $lower_nets && $net ni {VDD VSS}} {
        dict set ends $net $x
        lappend trunks $net
        set x [expr {$x + $logic::trunk_pitch}]
    }
}
set ground_spine [expr {max($x, $bias_right) + 1.5}]
set power_spine [expr {$ground_spine + 2.0}]
set port_x [expr {$power_spine + 2.0}]
dict set ends VSS $ground_spine
dict set ends VDD $power_spine
foreach net [concat $upper_nets $lower_nets] {
    if {[string match CODE* $net]} {
        dict set ends $net $port_x
    }
}

# logic rows and their channels
set height $leaves::logic_height
lassign [leaves::pin_y] pin_low pin_high
logic::place_row $cell $lower $shift $lower_y
lassign [logic::plan $lower_pins $ends] count tracks spans
set lower_channel [expr {$lower_y + $height + $logic::margin}]
set lower_heights [logic::channel $lower_pins $tracks $spans $lower_channel [expr {$lower_y + $pin_high - 0.15}]]
set upper_y [expr {$lower_channel + [logic::height $count] + $logic::margin}]
logic::place_row $cell $upper 0.0 $upper_y
lassign [logic::plan $upper_pins $ends] count tracks spans
set upper_channel [expr {$upper_y + $height + $logic::margin}]
set upper_heights [logic::channel $upper_pins $tracks $spans $upper_channel [expr {$upper_y + $pin_high - 0.15}]]
set top [expr {$upper_channel + [logic::height $count]}]

# NWell past both ends of each row
foreach y [list $lower_y $upper_y] start [list $shift 0.0] end [list $lower_end $upper_end] {
    draw::rect nwell [expr {$start - 0.7}] [expr {$y + $leaves::pmos_y - 0.62}] $start [expr {$y + $height}]
    draw::rect nwell $end [expr {$y + $leaves::pmos_y - 0.62}] [expr {$end + 0.7}] [expr {$y + $height}]
}

# metal4 lines from the switch pairs down to the drain channel
foreach {line y} [list $upper_lines $upper_y $lower_lines $lower_y] {
    foreach item $line {
        lassign $item net x
        set track [dict get $heights $net]
        draw::rect metal4 [expr {$x - 0.13}] [expr {$track - 0.15}] [expr {$x + 0.13}] [expr {$y + $pin_high + 0.45}]
        draw::square via3 $x $track 0.1
    }
}

# trunks between the two channels
foreach net $trunks {
    set x [dict get $ends $net]
    set low [dict get $lower_heights $net]
    set high [dict get $upper_heights $net]
    draw::rect metal3 [expr {$x - 0.13}] [expr {$low - 0.15}] [expr {$x + 0.13}] [expr {$high + 0.15}]
    draw::square via2 $x $low 0.1
    draw::square via2 $x $high 0.1
}

# tie tracks onto the spines
foreach heights_of [list $lower_heights $upper_heights] {
    foreach net {VSS VDD} {
        if {[dict exists $heights_of $net]} {
            draw::square via2 [dict get $ends $net] [dict get $heights_of $net] 0.1
        }
    }
}

# rails of the rows out to the straps and spines
foreach y [list $lower_y $upper_y] end [list $lower_end $upper_end] {
    foreach rail [list $leaves::bleed_y $leaves::dump_y] strap [list $bleed_x $dump_x] {
        draw::rect metal2 $end [expr {$y + $rail - 0.1}] [expr {$strap + 0.2}] [expr {$y + $rail + 0.1}]
        draw::square via2 $strap [expr {$y + $rail}] 0.1
    }
    foreach rail [list 0.18 [expr {$height - 0.8}]] spine [list $ground_spine $power_spine] {
        draw::rect metal1 $end [expr {$y + $rail - 0.15}] [expr {$spine + 0.2}] [expr {$y + $rail + 0.15}]
        draw::via $spine [expr {$y + $rail}] 1 3
    }
}
set bleed_low [expr {$lower_y + $leaves::bleed_y}]
set bleed_high [expr {$upper_y + $leaves::bleed_y}]
draw::strap metal3 $bleed_x $bleed_low $bleed_x $bleed_high 0.4

# bias block: DUMP up and over to its strap, GDAC down and over to the
# array's strap, PREF up to metal3 for the port, supplies to the spines
lassign [dict get $bias dump] x y
set x [expr {$bias_x + $x}]
set y [expr {$bias_y + $y}]
set over [expr {$bias_y + [dict get $bias height] + $logic::margin}]
draw::via $x $y 1 3
draw::strap metal3 $x $y $x $over 0.4
draw::strap metal3 $x $over $dump_x $over 0.4
draw::strap metal3 $dump_x $over $dump_x [expr {$upper_y + $leaves::dump_y}] 0.4
lassign [dict get $bias gdac] x y
set x [expr {$bias_x + $x}]
set y [expr {$bias_y + $y}]
set under [expr {$array_top - 2.0}]
draw::strap metal4 $x $y $x $under 0.4
draw::strap metal4 $x $under $gdac_x $under 0.4
draw::via $gdac_x $under 2 4
lassign [dict get $bias pref] x y
set pref_x [expr {$bias_x + $x}]
set pref_y [expr {$bias_y + $y}]
draw::via $pref_x $pref_y 1 3
foreach rail [list [dict get $bias vss] [dict get $bias vdd]] spine [list $ground_spine $power_spine] {
    set y [expr {$bias_y + $rail}]
    draw::rect metal1 $bias_right [expr {$y - 0.15}] [expr {$spine + 0.2}] [expr {$y + 0.15}]
    draw::via $spine $y 1 3
}
draw::rect metal1 $ground_x 0.03 [expr {$ground_spine + 0.2}] 0.33
draw::via $ground_spine 0.18 1 3
draw::strap metal3 $ground_spine 0.18 $ground_spine $top 1.0
draw::strap metal3 $power_spine [expr {$bias_y + [dict get $bias vdd]}] $power_spine $top 1.0

# net labels, which name the nets of the extracted netlist
dac::label GDAC $gdac_x [expr {$array_top / 2.0}] metal2
dict for {net y} $heights {
    dac::label $net [dict get $lines $net] $y metal3
}
set named {}
foreach {pins heights_of} [list $lower_pins $lower_heights $upper_pins $upper_heights] {
    foreach pin $pins {
        lassign $pin net x
        if {[regexp {^(ON|OFF|ONB|OFFB|ROW|COL|CP|CN)[0-9]+$} $net] && $net ni $named} {
            dac::label $net $x [dict get $heights_of $net] metal2
            lappend named $net
        }
    }
}

# ports
set spots [dict create VDD [list $power_spine $top metal3] VSS [list $ground_spine $top metal3] \
    BLEED [list $bleed_x $bleed_high metal3] DUMP [list $dump_x [expr {$upper_y + $leaves::dump_y}] metal3]]
dict set spots PREF [list $pref_x $pref_y metal3]
foreach heights_of [list $lower_heights $upper_heights] {
    dict for {net y} $heights_of {
        if {[string match CODE* $net]} {
            dict set spots $net [list $port_x $y metal2]
        }
    }
}
set number 1
foreach port [dac::ports $values] {
    if {![dict exists $spots $port]} {
        draw::fail "port $port has no wire"
    }
    lassign [dict get $spots $port] x y layer
    dac::label $port $x $y $layer
    port make $number
    incr number
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "dac: %s %.1f x %.1f um, logic rows %.1f and %.1f um long" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] $lower_end $upper_end]

# Placement file: every device's gate centre, from the lower-left corner of
# the cell.  The parallel units of one net are alike, so each sink of a net
# takes the net's next unit by name.
file mkdir [file dirname $env(OUT)]
set places [file rootname $env(OUT)].places
file delete $places
set members [dict create]
dict for {name part} $parts {
    lassign $part model nets
    if {$model eq "sg13_hv_nmos" && [lindex $nets 1] eq "GDAC"} {
        dict lappend members [lindex $nets 0] $name
    }
}
set members [dict map {net names} $members {lsort -dictionary $names}]
lassign [leaves::sink_centre] centre_x centre_y
set dummy 0
if {[catch {
    foreach sink $sinks {
        lassign $sink net x y
        set x [expr {$x + $centre_x}]
        set y [expr {$y + $centre_y}]
        if {$net eq ""} {
            place::centre dummy[incr dummy] $x $y
            continue
        }
        set names [expr {[dict exists $members $net] ? [dict get $members $net] : {}}]
        if {![llength $names]} {
            error "a sink of $net has no unit of the schematic left"
        }
        place::centre [lindex $names 0] $x $y
        dict set members $net [lrange $names 1 end]
    }
    foreach items [list $lower_items $upper_items] y [list $lower_y $upper_y] {
        foreach item $items {
            lassign $item kind x - devices
            dict for {role name} $devices {
                lassign [leaves::gate_centre $kind $role] dx dy
                place::centre $name [expr {$x + $dx}] [expr {$y + $dy}]
            }
        }
    }
    set gates [dict get $bias gates]
    set index 0
    foreach centre [dict get $gates diode] {
        lassign $centre x y
        place::centre xmrp[incr index] [expr {$bias_x + $x}] [expr {$bias_y + $y}]
    }
    foreach {part name} {output xmrpout replica xmdump} {
        lassign [dict get $gates $part] x y
        place::centre $name [expr {$bias_x + $x}] [expr {$bias_y + $y}]
    }
    place::write $places [dict keys $parts] $x1 $y1 [expr {$x2 - $x1}] [expr {$y2 - $y1}]
} message]} {
    draw::fail "placement file: $message"
}
puts [format "dac: %d device centres in %s, origin at (%.3f, %.3f) of the cell" \
    [dict size $place::centres] [file tail $places] $x1 $y1]

gds write $env(OUT)
quit -noprompt
