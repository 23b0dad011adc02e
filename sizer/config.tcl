namespace eval config {
    variable inputs {
        config {name {}}
        kit {kit {}}
        resolution {positive K}
        cut_span {positive K}
        range_target {positive K}
        bits {count {}}
        supply_budget {positive A}
        noise_budget {positive K}
        ibias_tolerance {fraction {}}
        side_current {positive A}
        degeneration {positive V}
        units_per_side {count {}}
    }
    variable given
}

proc config::record {name args} {
    variable given
    if {[llength $args] != 1} {
        error "only 'set NAME VALUE' is allowed"
    }
    if {[dict exists $given $name]} {
        error "sets '$name' twice"
    }
    dict set given $name [lindex $args 0]
    return [lindex $args 0]
}

# A file of set commands read in a safe interpreter whose only command is
# set, returned as a dict. A name set twice or any other command fails.
proc config::flat {path what} {
    variable given
    if {![file isfile $path] || ![file readable $path]} {
        error "sizer: cannot read $what '$path'"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set given [dict create]
    set slave [interp create -safe]
    foreach command [$slave eval {info commands}] {
        if {$command ne "rename"} {
            $slave eval [list rename $command {}]
        }
    }
    $slave eval {rename rename {}}
    interp alias $slave set {} config::record
    set status [catch {$slave eval $text} message]
    interp delete $slave
    if {$status} {
        error "sizer: $what '$path' is not a list of set commands: $message"
    }
    return $given
}

# Reads config/NAME.tcl in a safe interpreter whose only command is set,
# and refuses anything but one value for every input.
proc config::read {path} {
    variable inputs
    global env

    set given [flat $path configuration]
    foreach name [dict keys $given] {
        if {![dict exists $inputs $name]} {
            error "sizer: configuration '$path' names an unknown input '$name'"
        }
    }
    set missing {}
    foreach name [dict keys $inputs] {
        if {![dict exists $given $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "sizer: configuration '$path' leaves out [join $missing {, }]"
    }

    dict for {name value} $given {
        lassign [dict get $inputs $name] kind unit
        switch $kind {
            name {
                if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                    error "sizer: config '$value' in '$path' is not a configuration name"
                }
                if {$value ne [file rootname [file tail $path]]} {
                    error "sizer: config '$value' in '$path' does not match the file's name"
                }
            }
            kit {
                if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) $value libs.tech ngspice]]} {
                    error "sizer: kit '$value' in '$path' is not on this machine under PDK_ROOT"
                }
                if {$value ne "ihp-sg13g2"} {
                    error "sizer: kit '$value' in '$path' is not ihp-sg13g2, the only kit whose devices the tool draws"
                }
            }
            count {
                if {![string is integer -strict $value] || $value <= 0} {
                    error "sizer: $name '$value' in '$path' is not a positive whole number"
                }
            }
            positive {
                if {![string is double -strict $value] || $value <= 0} {
                    error "sizer: $name '$value' in '$path' is not a positive number ($unit)"
                }
            }
            fraction {
                if {![string is double -strict $value] || $value <= 0 || $value >= 1} {
                    error "sizer: $name '$value' in '$path' is not a fraction between 0 and 1"
                }
            }
        }
    }

    dict with given {}
    if {$units_per_side % 4 != 0} {
        error "sizer: units_per_side $units_per_side in '$path' is not a multiple of four, and the quad leaf holds four"
    }
    if {$resolution >= $cut_span} {
        error "sizer: resolution $resolution K in '$path' is not below the CUT span of $cut_span K"
    }
    if {$cut_span > $range_target} {
        error "sizer: cut_span $cut_span K in '$path' is above the range target of $range_target K"
    }
    return $given
}
