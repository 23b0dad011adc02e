namespace eval unit {
    variable shapes {{1 56} {2 28} {4 14} {0.5 50} {1 86}}
    variable outputs 200
    variable diode 16
    variable drain 2.0
}

# One deck of a diode of diode units at diode x current, with outputs units
# on its gate, each drain held at drain. The kit draws each instance's
# mismatch from the seed.
proc unit::deck {w l current corner seed} {
    variable outputs
    variable diode
    variable drain
    set settings [spice::corner $corner]
    set temperature [dict get $settings temperature]
    set models [file join [spice::models] models]
    set lines [list "sizer unit, $w um / $l um, $corner, seed $seed" \
        ".lib [file join $models cornerMOShv.lib] [dict get $settings mos]_mismatch" \
        ".temp $temperature" ".option seed=$seed" \
        "iref 0 gate [expr {$diode * $current}]"]
    for {set index 1} {$index <= $diode} {incr index} {
        lappend lines "xr$index gate gate 0 0 sg13_hv_nmos w=${w}u l=${l}u"
    }
    lappend lines "vd d 0 $drain"
    for {set index 1} {$index <= $outputs} {incr index} {
        lappend lines "vd$index d$index d 0" "xo$index d$index gate 0 0 sg13_hv_nmos w=${w}u l=${l}u"
    }
    lappend lines ".control" "op"
    for {set index 1} {$index <= $outputs} {incr index} {
        lappend lines "let unit = -i(vd$index)" "echo \"figure unit$index \$&unit\""
    }
    lappend lines "echo \"sizer end\"" ".endc" ".end"
    return [join $lines \n]\n
}

# mean and relative sigma of the unit currents of one deck
proc unit::spread {output run} {
    variable outputs
    set names {}
    for {set index 1} {$index <= $outputs} {incr index} {
        lappend names unit$index
    }
    set figures [spice::figures $output $names $run]
    set currents [lmap name $names {dict get $figures $name}]
    set mean [expr {[tcl::mathop::+ {*}$currents] / double($outputs)}]
    if {$mean <= 0} {
        error "sizer: $run gave a mean unit current of $mean A"
    }
    set square 0.0
    foreach current $currents {
        set square [expr {$square + ($current - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($square / ($outputs - 1)) / $mean}]]
}
