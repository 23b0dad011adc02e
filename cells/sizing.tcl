namespace eval sizing {
    variable required {
        config kit top_cell front_cell units_per_side units_per_quad ibias tail_units bias_units
        offset_stack base_units nmos_w nmos_l pmos_w pmos_l
        mirror_nmos_w mirror_nmos_l mirror_fingers mirror_nmos_fingers
        re_w re_l re_segments rx_w rx_l rx_segments
        ilsb zero_code follower_tail_units follower_input_w follower_input_l
        follower_load_w follower_load_l
        dac_cell dac_bits dac_binary_bits dac_segments dac_segment_units
        dac_unit_w dac_unit_l dac_ref_units dac_ref_diodes iref ios
        dac_mirror_w dac_mirror_l dac_switch_w dac_switch_l
        logic_nmos_w logic_nmos_l logic_pmos_w logic_pmos_l
        dump_units dump_pmos_w
    }
    variable counts {units_per_side units_per_quad tail_units bias_units offset_stack
        base_units re_segments rx_segments zero_code follower_tail_units
        mirror_fingers mirror_nmos_fingers
        dac_bits dac_binary_bits dac_segments dac_segment_units dac_ref_units
        dac_ref_diodes dump_units}
}

# Reads a sizing file in a safe interpreter and returns its values as a dict.
# The file may hold only set commands, so a garbled or hostile file fails here.
proc sizing::read {path} {
    variable required
    variable counts

    if {![file readable $path]} {
        error "sizing: cannot read sizing file '$path'"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set slave [interp create -safe]
    foreach command [$slave eval {info commands}] {
        if {$command ni {set rename}} {
            $slave eval [list rename $command {}]
        }
    }
    $slave eval {rename rename {}}
    if {[catch {$slave eval $text} message]} {
        interp delete $slave
        error "sizing: '$path' is not a flat list of set commands: $message"
    }

    set values [dict create]
    set missing {}
    foreach name $required {
        if {[catch {$slave eval [list set $name]} value]} {
            lappend missing $name
        } else {
            dict set values $name $value
        }
    }
    interp delete $slave
    if {[llength $missing]} {
        error "sizing: '$path' lacks [join $missing {, }]"
    }

    dict for {name value} $values {
        if {$name eq "kit"} {
            if {$value ne "ihp-sg13g2"} {
                error "sizing: kit '$value' in '$path' is not ihp-sg13g2, the only kit whose devices the netlister and tiler draw"
            }
            continue
        }
        if {$name in {config top_cell front_cell dac_cell}} {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                error "sizing: $name '$value' in '$path' is not a cell or configuration name"
            }
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "sizing: $name '$value' in '$path' is not a positive number"
        }
        if {$name in $counts && ![string is integer -strict $value]} {
            error "sizing: $name '$value' in '$path' is not a whole number"
        }
    }

    if {[dict get $values units_per_quad] != 4} {
        error "sizing: units_per_quad is [dict get $values units_per_quad] in '$path', and the quad leaf holds 4"
    }
    if {[dict get $values units_per_side] % 4 != 0} {
        error "sizing: units_per_side [dict get $values units_per_side] in '$path' is not a multiple of four"
    }
    group_check $path $values
    set cells [lmap name {top_cell front_cell dac_cell} {dict get $values $name}]
    if {[llength [lsort -unique $cells]] != 3} {
        error "sizing: top_cell, front_cell and dac_cell in '$path' are [join $cells {, }], and each cell needs a name of its own"
    }
    dac_check $path $values
    return $values
}

# Every matched pair is a common-centroid group over two rows, in which each
# column holds one finger or segment of each device (A B B A over B A A B),
# so the counts must split evenly into both rows.
proc sizing::group_check {path values} {
    dict with values {}
    foreach {name width} [list mirror_fingers $pmos_w mirror_nmos_fingers $mirror_nmos_w] {
        set count [set $name]
        if {$count % 2 != 0} {
            error "sizing: $name $count in '$path' is odd, and a common-centroid group of two rows needs an even count"
        }
        set finger [expr {double($width) / $count}]
        if {abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
            error "sizing: $name $count in '$path' splits [format %g $width] um into fingers of [format %g $finger] um, which is off the kit's 5 nm grid"
        }
    }
    if {$re_segments % 4 != 0} {
        error "sizing: re_segments $re_segments in '$path' is not a multiple of four, which the interleaved resistor group needs for equal wiring on both chains"
    }
}

# The DAC's counts must describe one segmented 10-bit array, and the
# currents written beside them must follow from the counts.
proc sizing::dac_check {path values} {
    dict with values {}
    if {$dac_bits != 10} {
        error "sizing: dac_bits is $dac_bits in '$path', and the DAC is 10-bit"
    }
    if {$dac_binary_bits < 1 || $dac_binary_bits > 9} {
        error "sizing: dac_binary_bits $dac_binary_bits in '$path' is outside 1 to 9"
    }
    set segment_units [expr {1 << $dac_binary_bits}]
    if {$dac_segment_units != $segment_units} {
        error "sizing: dac_segment_units is $dac_segment_units in '$path', and $dac_binary_bits binary bits need segments of $segment_units units"
    }
    set total [expr {$dac_segments * $dac_segment_units + $segment_units - 1}]
    if {$total != (1 << $dac_bits) - 1} {
        error "sizing: dac_segments $dac_segments of $dac_segment_units units and $dac_binary_bits binary bits in '$path' give $total units, not [expr {(1 << $dac_bits) - 1}]"
    }
    if {$dac_ref_units % 4 != 0} {
        error "sizing: dac_ref_units $dac_ref_units in '$path' is not a multiple of four, which the array's symmetric placement needs"
    }
    foreach {name value} [list iref [expr {$ibias / $dac_ref_diodes}] \
            ilsb [expr {$ibias / $dac_ref_diodes / $dac_ref_units}] \
            ios [expr {$ibias / $offset_stack}]] {
        set given [set $name]
        if {abs($given - $value) > 1e-3 * $value} {
            error "sizing: $name [format %g $given] in '$path' does not follow from the counts, which give [format %g $value]"
        }
    }
    set code [expr {round($ios / $ilsb)}]
    if {$zero_code != $code} {
        error "sizing: zero_code $zero_code in '$path' is not ios / ilsb rounded, $code"
    }
}
