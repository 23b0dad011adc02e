namespace eval sizing {
    variable required {
        config kit front_cell units_per_side units_per_quad ibias tail_units
        offset_stack base_units nmos_w nmos_l pmos_w pmos_l
        mirror_nmos_w mirror_nmos_l re_w re_l re_segments rx_w rx_l rx_segments
        ilsb zero_code follower_tail_units follower_input_w follower_input_l
        follower_load_w follower_load_l
    }
    variable counts {units_per_side units_per_quad tail_units offset_stack
        base_units re_segments rx_segments zero_code follower_tail_units}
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
        if {$name in {config front_cell}} {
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
    return $values
}
