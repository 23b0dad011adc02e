namespace eval leaves {
    namespace path ::draw

    # sink geometry, set by leaves::setup
    variable unit_w
    variable unit_l
    variable sink_x 0.36
    variable sink_y 0.86
    variable sink_pitch
    variable sink_width
    variable sink_height

    # logic row geometry, set by leaves::setup; pins are {name x} per leaf
    variable sizes
    variable pitch
    variable nmos_y 1.75
    variable band
    variable pmos_y
    variable logic_height
    variable bleed_y 0.8
    variable dump_y 1.3
    variable pins
}

proc leaves::setup {values} {
    variable unit_w
    variable unit_l
    variable sink_x
    variable sink_pitch
    variable sink_width
    variable sink_height
    set unit_w [dict get $values dac_unit_w]
    set unit_l [dict get $values dac_unit_l]
    set sink_pitch [expr {$unit_l + 0.38}]
    set sink_width [snap [expr {$sink_x + $sink_pitch + 0.36}]]
    set sink_height [snap [expr {$unit_w + 2.0}]]

    variable sizes
    variable pitch
    variable nmos_y
    variable band
    variable pmos_y
    variable logic_height
    foreach {key width length} {n logic_nmos_w logic_nmos_l p logic_pmos_w logic_pmos_l
            s dac_switch_w dac_switch_l} {
        dict set sizes $key [list [dict get $values $width] [dict get $values $length]]
    }
    lassign [dict get $sizes n] nmos_w nmos_l
    lassign [dict get $sizes p] pmos_w pmos_l
    lassign [dict get $sizes s] switch_w switch_l
    set pitch [snap [expr {max($nmos_l, $pmos_l, $switch_l) + 0.5}]]
    set band [snap [expr {$nmos_y + max($nmos_w, $switch_w)}]]
    set pmos_y [snap [expr {$band + 1.5}]]
    set logic_height [snap [expr {$pmos_y + $pmos_w + 1.48}]]
}

# One diffusion strip with a contact column at x, x + pitch, ... and a gate
# of each length between them.  The columns carry 0.3 um metal1 bars, whose
# sides then enclose the contacts as end caps.
proc leaves::strip {kind x y width lengths pitch} {
    if {$kind eq "n"} {
        lassign {hvndiff hvndiffc} diffusion contact
    } else {
        lassign {hvpdiff hvpdiffc} diffusion contact
    }
    set count [llength $lengths]
    set top [expr {$y + $width}]
    rect $diffusion [expr {$x - 0.15}] $y [expr {$x + $count * $pitch + 0.15}] $top
    for {set i 0} {$i <= $count} {incr i} {
        set column [expr {$x + $i * $pitch}]
        rect metal1 [expr {$column - 0.15}] [expr {$y + 0.07}] [expr {$column + 0.15}] [expr {$top - 0.07}]
        rect $contact [expr {$column - 0.08}] [expr {$y + 0.07}] [expr {$column + 0.08}] [expr {$top - 0.07}]
    }
    set i 0
    foreach length $lengths {
        set middle [expr {$x + ($i + 0.5) * $pitch}]
        rect poly [expr {$middle - $length / 2.0}] [expr {$y - 0.18}] [expr {$middle + $length / 2.0}] [expr {$top + 0.18}]
        incr i
    }
}

# Poly contact span um long on a gate of the given length, centred at x,
# with its cut row from y to y + 0.16; returns the x extent of its pad.
proc leaves::gate_contact {x y length span} {
    set half [expr {$span / 2.0}]
    rect poly [expr {$x - $length / 2.0}] [expr {$y - 0.14}] [expr {$x + $length / 2.0}] [expr {$y + 0.23}]
    rect metal1 [expr {$x - $half - 0.05}] [expr {$y - 0.025}] [expr {$x + $half + 0.05}] [expr {$y + 0.185}]
    rect polycont [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.16}]
    return [list [expr {$x - $half - 0.05}] [expr {$x + $half + 0.05}]]
}

# A tap strip from x1 to x2 under a metal1 rail, p for the substrate or n
# for the well.  Its contacts lie at most 10 um apart and 3 um from the
# ends, inside the 6 um that LU.c and LU.d allow a tie beyond a contact.
# They are kept few on purpose: signoff reads the flattened layout back
# into Magic cut by cut, and full rows of cuts made that take minutes.
proc leaves::tap {kind x1 x2 y} {
    lassign [expr {$kind eq "p" ? {hvpsd hvpsc} : {hvnsd hvnsc}}] diffusion contact
    rect $diffusion $x1 $y $x2 [expr {$y + 0.36}]
    rect metal1 $x1 [expr {$y + 0.03}] $x2 [expr {$y + 0.33}]
    set length [expr {$x2 - $x1}]
    set count [expr {$length > 6.0 ? int(ceil(($length - 6.0) / 10.0)) + 1 : 1}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$count == 1 ? ($x1 + $x2) / 2.0 : $x1 + 3.0 + $index * ($length - 6.0) / ($count - 1)}]
        square $contact $x [expr {$y + 0.18}] 0.08
    }
}

proc leaves::ground_tap {width} {
    tap p 0 $width 0
}

# substrate ties of a sink, a short tap under the VSS rail for each 30 um
# of its width, within the 20 um of a tie that LU.b allows
proc leaves::sink_taps {width} {
    set count [expr {int(ceil($width / 30.0))}]
    rect metal1 0 0.03 $width 0.33
    for {set index 0} {$index < $count} {incr index} {
        set middle [expr {($index + 0.5) * $width / $count}]
        tap p [expr {$middle - 0.75}] [expr {$middle + 0.75}] 0
    }
}

# A unit sink as drawn in the array: substrate ties and the VSS rail along
# the bottom, the device with its drain column on the left and its source
# on the right, one gate contact above it and the GDAC rail at the top.
# kind: unit (gate on the rail), diode (drain on the rail too) or dummy
# (gate, drain and source on VSS, the rail passing over).
proc leaves::sink {name kind} {
    variable unit_w
    variable unit_l
    variable sink_x
    variable sink_y
    variable sink_pitch
    variable sink_width

    cellname create $name
    load $name
    sink_taps $sink_width
    strip n $sink_x $sink_y $unit_w [list $unit_l] $sink_pitch
    set top [expr {$sink_y + $unit_w}]
    set source [expr {$sink_x + $sink_pitch}]
    set contact [dict get [dict create unit [expr {$sink_x + $sink_pitch / 2.0}] \
        diode [expr {$sink_x + 0.44}] dummy [expr {$source - 0.44}]] $kind]
    gate_contact $contact [expr {$top + 0.14}] 0.5 0.16
    set rail [rail_y]
    rect metal1 0 [expr {$rail - 0.15}] $sink_width [expr {$rail + 0.15}]
    rect metal1 [expr {$source - 0.15}] 0.03 [expr {$source + 0.15}] [expr {$sink_y + 0.07}]
    switch -- $kind {
        unit {
            rect metal1 [expr {$contact - 0.13}] [expr {$top + 0.115}] [expr {$contact + 0.13}] [expr {$rail + 0.15}]
        }
        diode {
            rect metal1 [expr {$sink_x - 0.15}] [expr {$top - 0.2}] [expr {$contact + 0.13}] [expr {$rail + 0.15}]
        }
        dummy {
            rect metal1 [expr {$sink_x - 0.15}] 0.03 [expr {$sink_x + 0.15}] [expr {$sink_y + 0.07}]
            rect metal1 [expr {$contact - 0.13}] [expr {$top - 0.2}] [expr {$source + 0.15}] [expr {$top + 0.325}]
        }
    }
    return $name
}

# centre of the GDAC rail, from the bottom of a sink
proc leaves::rail_y {} {
    variable unit_w
    variable sink_y
    return [expr {$sink_y + $unit_w + 0.725}]
}

# centre of the drain jog, from the bottom of a sink
proc leaves::jog_y {} {
    variable unit_w
    variable sink_y
    return [expr {$sink_y + $unit_w / 2.0}]
}

# centre of a sink's gate, from the bottom left of the sink
proc leaves::sink_centre {} {
    variable unit_w
    variable sink_x
    variable sink_y
    variable sink_pitch
    return [list [expr {$sink_x + $sink_pitch / 2.0}] [expr {$sink_y + $unit_w / 2.0}]]
}

# x of the drain track j, from the left of a sink, and how many fit
proc leaves::track_x {index} {
    variable sink_x
    return [expr {$sink_x + 0.5 + $index * 0.45}]
}

proc leaves::tracks {} {
    variable sink_x
    variable sink_pitch
    return [expr {int(floor(($sink_pitch - 0.98) / 0.45)) + 1}]
}

# Logic leaves share one frame, so that they abut in a row: VSS tap and
# rail along the bottom, the BLEED and DUMP rails on metal2 above it, the
# NMOS devices, a band for the gate contacts, the pins and the output
# joints, then the PMOS devices in the well and the VDD tap and rail.
# Contact columns lie at column_x 0, 1, ... and gates between them, every
# gate contacted from the NMOS side.
proc leaves::frame {name gates} {
    variable pitch
    variable pmos_y
    variable logic_height
    variable bleed_y
    variable dump_y
    variable pins
    cellname create $name
    load $name
    set width [snap [expr {0.6 + $gates * $pitch}]]
    ground_tap $width
    foreach y [list $bleed_y $dump_y] {
        rect metal2 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    }
    tap n 0 $width [expr {$logic_height - 0.98}]
    rect nwell 0 [expr {$pmos_y - 0.62}] $width $logic_height
    dict set pins $name {}
    return $width
}

proc leaves::column_x {index} {
    variable pitch
    return [expr {0.3 + $index * $pitch}]
}

proc leaves::gate_x {index} {
    variable pitch
    return [expr {0.3 + ($index + 0.5) * $pitch}]
}

# heights of the via1 and via2 of a pin stack, from the bottom of a leaf
proc leaves::pin_y {} {
    variable band
    return [list [expr {$band + 0.695}] [expr {$band + 0.995}]]
}

# A pin: metal1 pad, via1, a metal2 pad and via2, and metal3 above it
# that the router carries on to its channel.
proc leaves::pin {cell name x} {
    variable pins
    lassign [pin_y] low high
    rect metal1 [expr {$x - 0.15}] [expr {$low - 0.17}] [expr {$x + 0.15}] [expr {$low + 0.17}]
    rect metal2 [expr {$x - 0.13}] [expr {$low - 0.15}] [expr {$x + 0.13}] [expr {$high + 0.15}]
    rect metal3 [expr {$x - 0.13}] [expr {$high - 0.15}] [expr {$x + 0.13}] [expr {$high + 0.15}]
    square via1 $x $low 0.1
    square via2 $x $high 0.1
    dict lappend pins $cell [list $name $x]
}

# diffusion rows of a leaf: kind n, p or s (switch), with its gates
proc leaves::devices {kind count} {
    variable sizes
    variable nmos_y
    variable pmos_y
    variable pitch
    lassign [dict get $sizes $kind] width length
    set y [expr {$kind eq "p" ? $pmos_y : $nmos_y}]
    strip [expr {$kind eq "p" ? "p" : "n"}] [column_x 0] $y $width [lrepeat $count $length] $pitch
}

# a gate contacted in the band, joined to the PMOS gate above when both
proc leaves::gate {cell name index kinds} {
    variable sizes
    variable band
    variable nmos_y
    variable pmos_y
    set x [gate_x $index]
    set lengths {}
    foreach kind $kinds {
        lappend lengths [lindex [dict get $sizes $kind] 1]
    }
    set length [tcl::mathfunc::min {*}$lengths]
    set bottom [expr {$nmos_y + [lindex [dict get $sizes [lindex $kinds 0]] 0]}]
    set top [expr {"p" in $kinds ? $pmos_y : $band}]
    rect poly [expr {$x - $length / 2.0}] $bottom [expr {$x + $length / 2.0}] $top
    gate_contact $x [expr {$band + 0.14}] [lindex $lengths 0] 0.16
    lassign [pin_y] low
    rect metal1 [expr {$x - 0.13}] [expr {$band + 0.115}] [expr {$x + 0.13}] [expr {$low + 0.17}]
    pin $cell $name $x
}

# a contact column carried to the VSS or VDD rail
proc leaves::to_rail {kind index} {
    variable sizes
    variable nmos_y
    variable pmos_y
    variable logic_height
    set x [column_x $index]
    if {$kind eq "p"} {
        set top [expr {$pmos_y + [lindex [dict get $sizes p] 0]}]
        rect metal1 [expr {$x - 0.15}] [expr {$top - 0.07}] [expr {$x + 0.15}] [expr {$logic_height - 0.65}]
    } else {
        rect metal1 [expr {$x - 0.15}] 0.03 [expr {$x + 0.15}] [expr {$nmos_y + 0.07}]
    }
}

# An output: the NMOS column up to the joint row, the PMOS column down to
# it, and the joint between them; the pin sits on the NMOS column.
proc leaves::output {cell name low high} {
    variable sizes
    variable band
    variable nmos_y
    variable pmos_y
    set x [column_x $low]
    set other [column_x $high]
    set joint [expr {$band + 1.215}]
    set top [expr {$nmos_y + [lindex [dict get $sizes n] 0]}]
    rect metal1 [expr {$x - 0.15}] [expr {$top - 0.07}] [expr {$x + 0.15}] [expr {$joint + 0.15}]
    rect metal1 [expr {$other - 0.15}] [expr {$joint - 0.15}] [expr {$other + 0.15}] [expr {$pmos_y + 0.07}]
    rect metal1 [expr {min($x, $other) - 0.15}] [expr {$joint - 0.15}] [expr {max($x, $other) + 0.15}] [expr {$joint + 0.15}]
    pin $cell $name $x
}

# Static CMOS gates, each as its inputs along the gates, the contact
# columns carried to VSS (n) and VDD (p), and the NMOS and PMOS columns of
# its output.  The AOI's gates run C, A, B, and the two inner nodes of its
# PMOS side, columns 1 and 3, meet over a metal2 jumper.
namespace eval leaves {
    variable gates {
        inverter {inputs {A} rails {n 0 p 0} output {1 1}}
        nand {inputs {A B} rails {n 2 p 0 p 2} output {0 1}}
        nor {inputs {A B} rails {n 0 n 2 p 0} output {1 2}}
        aoi {inputs {C A B} rails {n 0 n 3 p 2} output {1 0}}
    }
}

# Gate and strip of each device of a leaf, by the role that ends its
# schematic name.  The inverter's, NAND's and NOR's inputs take gates 0 and
# 1 in turn, and the AOI's run C, A, B.
namespace eval leaves {
    variable roles {
        inverter {n {0 n} p {0 p}}
        nand {n1 {0 n} n2 {1 n} p1 {0 p} p2 {1 p}}
        nor {n1 {0 n} n2 {1 n} p1 {0 p} p2 {1 p}}
        aoi {n1 {1 n} n2 {2 n} n3 {0 n} p1 {1 p} p2 {2 p} p3 {0 p}}
        switches {bleed {0 s} dump {1 s}}
    }
}

# centre of the gate of a leaf's device, from the bottom left of the leaf
proc leaves::gate_centre {kind role} {
    variable roles
    variable sizes
    variable nmos_y
    variable pmos_y
    if {![dict exists $roles $kind $role]} {
        fail "a $kind leaf has no device $role"
    }
    lassign [dict get $roles $kind $role] index strip
    set y [expr {$strip eq "p" ? $pmos_y : $nmos_y}]
    return [list [gate_x $index] [expr {$y + [lindex [dict get $sizes $strip] 0] / 2.0}]]
}

proc leaves::logic_gate {name kind} {
    variable gates
    variable sizes
    variable pmos_y
    set inputs [dict get $gates $kind inputs]
    set count [llength $inputs]
    frame $name $count
    devices n $count
    devices p $count
    set index 0
    foreach input $inputs {
        gate $name $input $index {n p}
        incr index
    }
    foreach {kind_of column} [dict get $gates $kind rails] {
        to_rail $kind_of $column
    }
    output $name Y {*}[dict get $gates $kind output]
    if {$kind eq "aoi"} {
        set y [expr {$pmos_y + [lindex [dict get $sizes p] 0] / 2.0}]
        rect metal2 [expr {[column_x 1] - 0.15}] [expr {$y - 0.13}] [expr {[column_x 3] + 0.15}] [expr {$y + 0.13}]
        square via1 [column_x 1] $y 0.1
        square via1 [column_x 3] $y 0.1
    }
    return $name
}

# The switch pair: BLEED, ON, D, OFF, DUMP along one diffusion.  The outer
# columns drop to the BLEED and DUMP rails, and D rises to metal4, which
# the tiler carries down to its channel.
proc leaves::switches {name} {
    variable sizes
    variable nmos_y
    variable bleed_y
    variable dump_y
    variable pins
    frame $name 2
    devices s 2
    gate $name ON 0 s
    gate $name OFF 1 s
    foreach index {0 2} y [list $bleed_y $dump_y] {
        set x [column_x $index]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$nmos_y + 0.07}]
        square via1 $x $y 0.1
    }
    set x [column_x 1]
    lassign [pin_y] low high
    set top [expr {$nmos_y + [lindex [dict get $sizes s] 0]}]
    rect metal1 [expr {$x - 0.15}] [expr {$top - 0.07}] [expr {$x + 0.15}] [expr {$low + 0.17}]
    rect metal2 [expr {$x - 0.13}] [expr {$low - 0.15}] [expr {$x + 0.13}] [expr {$high + 0.15}]
    rect metal3 [expr {$x - 0.13}] [expr {$high - 0.15}] [expr {$x + 0.13}] [expr {$high + 0.45}]
    rect metal4 [expr {$x - 0.13}] [expr {$high + 0.15}] [expr {$x + 0.13}] [expr {$high + 0.45}]
    square via1 $x $low 0.1
    square via2 $x $high 0.1
    square via3 $x [expr {$high + 0.3}] 0.1
    dict lappend pins $name [list D $x]
    return $name
}

# Reference mirror and dump replica in one well: the dump diode VDD, DUMP
# and the mirror strip GDAC, VDD, PREF, VDD, ..., whose first gate copies
# the diodes into GDAC, above a substrate tap. Gate lines run along the
# top of each strip. The front end sinks the reference current from PREF
# and the dump bias from DUMP, so no NMOS of the bias lies here. Returns
# where the tiler meets the block, and under gates the centre of each
# device's gate by its part: output (the mirror's copy into GDAC), diode
# and replica.
proc leaves::bias {name values} {
    cellname create $name
    load $name
    set mirror_w [dict get $values dac_mirror_w]
    set mirror_l [dict get $values dac_mirror_l]
    set dump_w [dict get $values dump_pmos_w]
    set dump_l [dict get $values pmos_l]
    set diodes [dict get $values dac_ref_diodes]

    # columns along x
    set mirror_pitch [expr {$mirror_l + 0.38}]
    set dump_pitch [expr {$dump_l + 0.38}]
    set dump_x 1.0
    set mirror_x [expr {$dump_x + $dump_pitch + 0.66}]
    set width [expr {$mirror_x + ($diodes + 1) * $mirror_pitch + 1.0}]

    # substrate tap, well 1 um above it, VDD tap and the PMOS strips
    ground_tap $width
    set well [expr {0.36 + 1.0}]
    set tap [expr {$well + 0.62}]
    tap n 0.7 [expr {$width - 0.7}] $tap
    rect metal1 0.7 [expr {$tap + 0.03}] $width [expr {$tap + 0.33}]
    set p [expr {$tap + 0.96}]
    strip p $dump_x $p $dump_w [list $dump_l] $dump_pitch
    strip p $mirror_x $p $mirror_w [lrepeat [expr {$diodes + 1}] $mirror_l] $mirror_pitch
    set high [expr {$p + max($mirror_w, $dump_w)}]
    rect nwell 0 $well $width [expr {$high + 0.62}]
    set gates [dict create]
    dict set gates replica [list [expr {$dump_x + $dump_pitch / 2.0}] [expr {$p + $dump_w / 2.0}]]
    dict set gates output [list [expr {$mirror_x + $mirror_pitch / 2.0}] [expr {$p + $mirror_w / 2.0}]]
    for {set index 1} {$index <= $diodes} {incr index} {
        dict lappend gates diode [list [expr {$mirror_x + ($index + 0.5) * $mirror_pitch}] [expr {$p + $mirror_w / 2.0}]]
    }

    # drains into the gate lines, sources down to the VDD tap
    set dump [gate_line $dump_x [expr {$p + $dump_w}] $dump_l $dump_pitch 1]
    set pref [gate_line $mirror_x [expr {$p + $mirror_w}] $mirror_l $mirror_pitch [expr {$diodes + 1}]]
    rect metal1 [expr {$dump_x - 0.15}] [expr {$tap + 0.03}] [expr {$dump_x + 0.15}] [expr {$p + 0.07}]
    set replica [expr {$dump_x + $dump_pitch}]
    rise $replica [expr {$p + $dump_w}] $dump
    for {set index 1} {$index <= $diodes + 1} {incr index} {
        set column [expr {$mirror_x + $index * $mirror_pitch}]
        if {$index % 2} {
            rect metal1 [expr {$column - 0.15}] [expr {$tap + 0.03}] [expr {$column + 0.15}] [expr {$p + 0.07}]
        } else {
            rise $column [expr {$p + $mirror_w}] $pref
        }
    }

    # GDAC out on metal4
    set gdac_y [expr {$p + $mirror_w / 2.0}]
    via $mirror_x $gdac_y 1 4
    return [dict create width $width height [expr {$high + 0.62}] \
        gdac [list $mirror_x $gdac_y] dump [list $replica $dump] pref [list [expr {$mirror_x + 2 * $mirror_pitch}] $pref] \
        vss 0.18 vdd [expr {$tap + 0.18}] gates $gates]
}

# a contact column up into the gate line of its strip, which is widened
# to meet it where the column lies past the last gate
proc leaves::rise {x top line} {
    rect metal1 [expr {$x - 0.15}] [expr {$top - 0.07}] [expr {$x + 0.15}] [expr {$line + 0.105}]
    rect metal1 [expr {$x - 0.5}] [expr {$line - 0.105}] [expr {$x + 0.15}] [expr {$line + 0.105}]
}

# Gate contacts along the top of a strip's gates, joined by one metal1
# line; returns the line's centre height.
proc leaves::gate_line {x top length pitch count} {
    for {set index 0} {$index < $count} {incr index} {
        gate_contact [expr {$x + ($index + 0.5) * $pitch}] [expr {$top + 0.14}] $length [expr {min($length - 0.22, 2.0)}]
    }
    rect metal1 [expr {$x + 0.25}] [expr {$top + 0.115}] [expr {$x + $count * $pitch - 0.25}] [expr {$top + 0.325}]
    return [expr {$top + 0.22}]
}
