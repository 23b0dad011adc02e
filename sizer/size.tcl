set sizer [file dirname [file normalize [info script]]]
foreach part {spice config sbjt equations unit offset report} {
    source [file join $sizer $part.tcl]
}
source [file join [file dirname $sizer] cells netlist.tcl]

namespace eval size {
    variable usage "usage: tclsh sizer/size.tcl ?-short? ?-jobs N? ?-template SIZING? ?-signoff FIGURES? CONFIG BUILD REPORT"
    variable seeds {long 1 short 1000001}
    variable forms {
        long {offset_units {12 24 48 96 192} offset_samples 200 unit_seeds {1 2 3}}
        short {offset_units {} offset_samples 40 unit_seeds {1}}
    }
}

proc size::arguments {argv} {
    variable usage
    set options [dict create form long jobs 2 template {} signoff {}]
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv flag]
        switch -- $flag {
            -short { dict set options form short }
            -jobs - -template - -signoff {
                if {![llength $argv]} {
                    error "sizer: $flag needs a value\n$usage"
                }
                set argv [lassign $argv value]
                dict set options [string range $flag 1 end] $value
            }
            default { error "sizer: unknown option $flag\n$usage" }
        }
    }
    if {[llength $argv] != 3} {
        error $usage
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "sizer: -jobs '[dict get $options jobs]' is not a positive whole number"
    }
    if {[dict get $options template] eq ""} {
        error "sizer: -template names no sizing file for the front end's devices"
    }
    lassign $argv config build report
    return [dict merge $options [dict create config $config build $build report $report]]
}

# every S_BJT deck, one for each HBT corner and temperature
proc size::transconductance {values root} {
    set decks [dict create]
    foreach {hbt res} $sbjt::corners {
        foreach temperature $sbjt::temperatures {
            dict set decks ${hbt}_$temperature [sbjt::deck $values $hbt $res $temperature]
        }
    }
    set outputs [spice::batch $root $decks]
    set table [dict create]
    dict for {name output} $outputs {
        dict set table $name [sbjt::results $output $values $name]
    }
    return $table
}

proc size::spread {values table root seeds} {
    set lsb [lsb $values $table]
    set decks [dict create]
    foreach shape $unit::shapes {
        lassign $shape w l
        foreach corner [dict keys $spice::corners] {
            foreach seed $seeds {
                dict set decks unit_${w}_${l}_${corner}_$seed [unit::deck $w $l $lsb $corner $seed]
            }
        }
    }
    set outputs [spice::batch $root $decks]
    set spreads [dict create]
    dict for {name output} $outputs {
        dict set spreads $name [unit::spread $output $name]
    }
    return $spreads
}

# Equation 18's bound on the unit current at the corner where the step is
# largest: slow_hot with IBIAS at its high end, referred to nominal IBIAS.
proc size::lsb {values table} {
    set high [expr {1 + [dict get $values ibias_tolerance]}]
    set pair [sbjt::pick [dict get $table [report::deck slow_hot]] end1.1]
    return [expr {[dict get $values resolution] * [dict get $pair large] / $high}]
}

# One copy of the front end a deck, which ran faster than many copies in one
# deck. Sample i at n units a side takes seed base + 1000 n + i - 1 at every
# corner, so the corners see the same draws and no two unit counts share one.
proc size::offsets {front root corners units_list samples base} {
    set results [dict create]
    foreach units $units_list {
        dict set front units_per_side $units
        foreach corner $corners {
            set offsets [offset::run [file join $root ${corner}_$units] $front $corner $samples [expr {$base + 1000 * $units}] 1]
            dict set results $corner,$units [offset::statistics $offsets]
        }
    }
    return $results
}

proc size::main {argv} {
    variable seeds
    variable forms

    set options [arguments $argv]
    set values [config::read [dict get $options config]]
    set spice::jobs [dict get $options jobs]
    set form [dict get $forms [dict get $options form]]
    set signoff {}
    if {[dict get $options signoff] ne ""} {
        set signoff [report::figures [dict get $options signoff]]
    }
    set front [offset::front $values [dict get $options template]]
    set short_form [expr {[dict get $options form] eq "short"}]
    if {$short_form} {
        set long [report::montecarlo_read [report::montecarlo_path [dict get $options config]]]
    }

    set build [dict get $options build]
    file mkdir $build
    set runs [file join $build runs]

    set table [transconductance $values [file join $runs sbjt]]
    set equations [report::equations $values $table]
    set spreads [spread $values $table [file join $runs unit] [dict get $form unit_seeds]]

    set units [dict get $values units_per_side]
    set corners {tt fast_cold}
    if {!$short_form} {
        set long [offsets $front [file join $runs offset] $corners [dict get $form offset_units] \
            [dict get $form offset_samples] [dict get $seeds long]]
        set short {}
    } else {
        set short [offsets $front [file join $runs short] $corners [list $units] \
            [dict get $form offset_samples] [dict get $seeds short]]
    }

    set rows [report::comparisons $values $table $long $short $signoff]
    report::write [dict get $options report] \
        [report::text $values $options $table $equations $spreads $long $short $signoff [lsb $values $table] $rows]
    if {!$short_form} {
        report::write [report::montecarlo_path [dict get $options config]] [report::montecarlo_text $values $long]
    }
    report::write [file join $build measured.tcl] [report::measured $values $table $equations $spreads $long $short]
    puts [join [report::checks $rows] \n]
    if {"missed" in [lmap row $rows {dict get $row verdict}]} {
        error "sizer: a comparison missed its bound, see [dict get $options report]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
