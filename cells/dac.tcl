source [file join [file dirname [info script]] netlist.tcl]

namespace eval dac {}

proc dac::nmos {name drain gate source size} {
    lassign $size w l
    return [device $name $drain $gate $source VSS sg13_hv_nmos $w $l]
}

proc dac::pmos {name drain gate source size} {
    lassign $size w l
    return [device $name $drain $gate $source VDD sg13_hv_pmos $w $l]
}

proc dac::inverter {name in out sizes} {
    lassign $sizes n p
    return [list [nmos ${name}n $out $in VSS $n] [pmos ${name}p $out $in VDD $p]]
}

proc dac::nand {name a b out sizes} {
    lassign $sizes n p
    return [list [nmos ${name}n1 $out $a [string toupper $name]X $n] [nmos ${name}n2 [string toupper $name]X $b VSS $n] \
        [pmos ${name}p1 $out $a VDD $p] [pmos ${name}p2 $out $b VDD $p]]
}

proc dac::nor {name a b out sizes} {
    lassign $sizes n p
    return [list [nmos ${name}n1 $out $a VSS $n] [nmos ${name}n2 $out $b VSS $n] \
        [pmos ${name}p1 [string toupper $name]X $a VDD $p] [pmos ${name}p2 $out $b [string toupper $name]X $p]]
}

# OUT = not (A and B or C), the local gate of a segment
proc dac::aoi {name a b c out sizes} {
    lassign $sizes n p
    return [list [nmos ${name}n1 $out $a [string toupper $name]N $n] [nmos ${name}n2 [string toupper $name]N $b VSS $n] \
        [nmos ${name}n3 $out $c VSS $n] \
        [pmos ${name}p1 [string toupper $name]P $a VDD $p] [pmos ${name}p2 [string toupper $name]P $b VDD $p] \
        [pmos ${name}p3 $out $c [string toupper $name]P $p]]
}

# Thermometer lines PREFIX1 to PREFIX(2^n - 1) of the bits given MSB first:
# line k is high when the bits' value is at least k. Each level reuses the
# lines of the bits below it, so that the decoder is a tree of AND and OR
# gates, each a NAND or NOR with an inverter.
proc dac::thermometer {prefix bits sizes} {
    set lines {}
    set names [list 1 [lindex $bits end]]
    set count [llength $bits]
    for {set level 2} {$level <= $count} {incr level} {
        set bit [lindex $bits end-[expr {$level - 1}]]
        set half [expr {1 << ($level - 1)}]
        set top [expr {$level == $count}]
        set next [dict create $half $bit]
        for {set k 1} {$k < 2 * $half} {incr k} {
            if {$k == $half} {
                continue
            }
            set out [expr {$top ? "$prefix$k" : "${prefix}L${level}_$k"}]
            set gate "m[string tolower $prefix]${level}_$k"
            if {$k < $half} {
                lappend lines {*}[nor ${gate}a $bit [dict get $names $k] ${out}N $sizes]
            } else {
                lappend lines {*}[nand ${gate}a $bit [dict get $names [expr {$k - $half}]] ${out}N $sizes]
            }
            lappend lines {*}[inverter ${gate}b ${out}N $out $sizes]
            dict set next $k $out
        }
        set names $next
    }

    # the top level's middle line is its own MSB, buffered for the same load
    set half [expr {1 << ($count - 1)}]
    set msb [dict get $names $half]
    set gate "m[string tolower $prefix]${count}_$half"
    lappend lines {*}[inverter ${gate}a $msb $prefix${half}N $sizes]
    lappend lines {*}[inverter ${gate}b $prefix${half}N $prefix$half $sizes]
    return $lines
}

proc dac::lines {values} {
    dict with values {}
    set unit [list $dac_unit_w $dac_unit_l]
    set mirror [list $dac_mirror_w $dac_mirror_l]
    set switch [list $dac_switch_w $dac_switch_l]
    set logic [list [list $logic_nmos_w $logic_nmos_l] [list $logic_pmos_w $logic_pmos_l]]
    set binary $dac_binary_bits
    set row_bits [expr {($dac_bits - $binary + 1) / 2}]
    set column_bits [expr {$dac_bits - $binary - $row_bits}]

    # The front end's bias group sinks one IBIAS unit's current from PREF. A
    # PMOS diode of dac_ref_diodes devices copies one of them into the units'
    # diode, so that parallel devices set the ratio.
    set lines [list "* reference, the current on PREF / dac_ref_diodes into the diode of the units"]
    for {set index 1} {$index <= $dac_ref_diodes} {incr index} {
        lappend lines [pmos mrp$index PREF PREF VDD $mirror]
    }
    lappend lines [pmos mrpout GDAC PREF VDD $mirror]
    for {set index 1} {$index <= $dac_ref_units} {incr index} {
        lappend lines [nmos mref$index GDAC GDAC VSS $unit]
    }

    lappend lines "* binary bits"
    for {set bit 0} {$bit < $binary} {incr bit} {
        for {set index 1} {$index <= (1 << $bit)} {incr index} {
            lappend lines [nmos mb${bit}_$index DB$bit GDAC VSS $unit]
        }
        lappend lines {*}[inverter mbi${bit}a CODE$bit OFFB$bit $logic]
        lappend lines {*}[inverter mbi${bit}b OFFB$bit ONB$bit $logic]
        lappend lines [nmos mbl$bit BLEED ONB$bit DB$bit $switch]
        lappend lines [nmos mbd$bit DUMP OFFB$bit DB$bit $switch]
    }

    lappend lines "* code buffers and thermometer decoders"
    set rows {}
    for {set bit [expr {$dac_bits - 1}]} {$bit >= $binary} {incr bit -1} {
        lappend lines {*}[inverter mci${bit}a CODE$bit CN$bit $logic]
        lappend lines {*}[inverter mci${bit}b CN$bit CP$bit $logic]
        lappend rows CP$bit
    }
    lappend lines {*}[thermometer ROW [lrange $rows 0 $row_bits-1] $logic]
    lappend lines {*}[thermometer COL [lrange $rows $row_bits end] $logic]

    # Segment k sits in row r and column c of the decoder and is on when the
    # row lines pass r, or reach r with the column lines past c.
    lappend lines "* segments, each with its local gate and switch pair"
    set columns [expr {1 << $column_bits}]
    for {set k 1} {$k <= $dac_segments} {incr k} {
        set row [expr {($k - 1) / $columns}]
        set column [expr {($k - 1) % $columns}]
        set reached [expr {$row == 0 ? "VDD" : "ROW$row"}]
        set passed [expr {$row + 1 < (1 << $row_bits) ? "ROW[expr {$row + 1}]" : "VSS"}]
        set past [expr {$column + 1 < $columns ? "COL[expr {$column + 1}]" : "VSS"}]
        for {set index 1} {$index <= $dac_segment_units} {incr index} {
            lappend lines [nmos mu${k}_$index D$k GDAC VSS $unit]
        }
        lappend lines {*}[aoi mg${k}a $reached $past $passed OFF$k $logic]
        lappend lines {*}[inverter mg${k}b OFF$k ON$k $logic]
        lappend lines [nmos msl$k BLEED ON$k D$k $switch]
        lappend lines [nmos msd$k DUMP OFF$k D$k $switch]
    }

    lappend lines "* dump node, a replica of the Q2 collector's load diode"
    lappend lines [pmos mdump DUMP DUMP VDD [list $dump_pmos_w $pmos_l]]
    return $lines
}

proc dac::ports {values} {
    set codes {}
    for {set bit [expr {[dict get $values dac_bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend codes CODE$bit
    }
    return [list VDD VSS PREF BLEED DUMP {*}$codes]
}

proc dac::netlist {values} {
    set cell [dict get $values dac_cell]
    set lines [list ".subckt $cell [join [ports $values]]"]
    lappend lines {*}[lines $values] ".ends $cell"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    write_cell dac.tcl $argv dac_cell dac::netlist
}
