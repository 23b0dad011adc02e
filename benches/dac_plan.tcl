source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] weights.tcl]
source [file join [file dirname [file normalize [info script]]] compose.tcl]
source [file join [file dirname [file normalize [info script]]] raw.tcl]
source [file join [file dirname [file normalize [info script]]] probes.tcl]

namespace eval plan {
    variable reference_code 511
}

# The first sweep, at code 511. Returns the model that composes the
# balance of every code: the clamp current along the curve at the clamp
# level that puts VOUT at VDD/2, its response to a current at BLEED, the
# DAC's current along the curve, and the DAC's levels from the probes.
proc plan::first {layout vectors} {
    variable reference_code
    set slots [dict get $layout first]
    set force [raw::vector $vectors i(vforce)]
    set vout [raw::vector $vectors v(vout)]
    set supply [raw::vector $vectors v(vdd)]
    if {[llength $force] != [llength $slots]} {
        error "plan: the first sweep has [llength $force] points, and its plan [llength $slots]"
    }
    set curve {}
    set tested {}
    set shifted {}
    set calibration {}
    set index -1
    foreach slot $slots {
        incr index
        set dt [dict get $slot dt]
        set out [dict get $slot out]
        switch [dict get $slot role] {
            curve {lappend curve [list $dt [lindex $force $index] $index]}
            test {lappend tested [list $dt [lindex $force $index] [dict get $slot test]]}
            shift {lappend shifted [list $dt [lindex $force $index] $out]}
        }
        if {[dict get $slot role] in {calibration shift}} {
            lappend calibration [list $out [expr {[lindex $vout $index] - [lindex $supply $index] / 2}]]
        }
    }
    if {[llength $curve] < 3} {
        error "plan: the first sweep has [llength $curve] curve points"
    }

    # follower calibration, a line through the lowest and highest clamp
    set calibration [lsort -real -index 0 $calibration]
    lassign [lindex $calibration 0] low_out low_vout
    lassign [lindex $calibration end] high_out high_vout
    if {[llength $calibration] < 2 || $high_out == $low_out} {
        error "plan: the first sweep has no two clamp levels for the follower's calibration"
    }
    set gain [expr {($high_vout - $low_vout) / ($high_out - $low_out)}]
    if {!($gain > 0.5 && $gain < 1.5)} {
        error "plan: the follower's gain is [format %.4g $gain], which is no follower"
    }
    set level [expr {$low_out - $low_vout / $gain}]

    # output conductance, from the raised clamp beside curve points
    set conductances {}
    foreach point $shifted {
        lassign $point dt current step
        set partner [lsearch -exact -index 0 -real $curve $dt]
        if {$partner < 0} {
            error "plan: the raised clamp at $dt K has no curve point beside it"
        }
        lappend conductances [list $dt [expr {($current - [lindex $curve $partner 1]) / $step}]]
    }
    if {[llength $conductances] < 2} {
        error "plan: the first sweep raises the clamp at [llength $conductances] temperatures, and two are needed"
    }
    set conductances [lsort -real -index 0 $conductances]

    # response of the clamp to a current at BLEED, a curve at each test temperature
    set responses [dict create]
    foreach point $tested {
        lassign $point dt current added
        set partner [lsearch -exact -index 0 -real $curve $dt]
        if {$partner < 0} {
            error "plan: the test at $dt K has no curve point beside it"
        }
        dict lappend responses $dt [list $added [expr {$current - [lindex $curve $partner 1]}]]
    }
    if {[dict size $responses] < 2} {
        error "plan: the first sweep tests the clamp at [dict size $responses] temperatures, and two are needed"
    }
    set response {}
    foreach dt [lsort -real [dict keys $responses]] {
        set points [lsort -real -index 0 [concat [dict get $responses $dt] {{0.0 0.0}}]]
        set small [lindex [lsort -real -index 0 [lmap point $points {list [expr {abs([lindex $point 0])}] {*}$point}]] 1]
        set clamp [expr {[lindex $small 2] / [lindex $small 1]}]
        if {!(abs($clamp) > 0.5 && abs($clamp) < 2)} {
            error "plan: a current at BLEED moves the clamp by [format %.4g $clamp] of itself at $dt K, and the mirrors give about 1"
        }
        # The response falls as the clamp's current, so it is kept rising.
        lappend response [list $dt [compose::spline [lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] / $clamp}]}]] $clamp]
    }
    set signs [lsort -unique [lmap entry $response {expr {[lindex $entry 2] > 0}}]]
    if {[llength $signs] != 1} {
        error "plan: the clamp's gain changes sign along the curve"
    }

    # weights at the curve point nearest the balance of code 511, and the
    # DAC's current along the curve
    set nearest [lindex [lsort -real -index 1 [lmap point $curve {list [lindex $point 2] [expr {abs([lindex $point 1])}]}]] 0 0]
    set probes [dict get $layout probes]
    lassign [probes::currents [raw::point $vectors $nearest] $probes] currents reference_bleed
    weights::write dac_weights.txt $currents
    set levels [weights::levels [weights::read dac_weights.txt]]

    # clamp current at the calibrated level, and the DAC's current, along the curve
    set clamped {}
    set dac {}
    foreach point $curve {
        lassign $point dt current index
        lappend clamped [list $dt [expr {$current + [interpolate $conductances $dt] * $level}]]
        set bleed [lindex [probes::currents [raw::point $vectors $index] $probes] 1]
        lappend dac [list $dt [expr {$bleed / $reference_bleed}]]
    }
    return [dict create clamped $clamped response $response dac $dac levels $levels \
        reference [lindex $levels $reference_code] level $level conductances $conductances]
}

# T_bal of CODE from the first sweep's model. At a temperature T the clamp
# carries C(T) at code 511, and the code adds R(dL) to it, R being the
# clamp's response to a current dL at BLEED and dL the code's level less
# code 511's, both scaled by the DAC's current along the curve, since BLEED
# moves by about 4 mV/K. T_bal is the T at which the sum is zero.
proc plan::balance {model code} {
    set points [dict get $model clamped]
    set sign [expr {[lindex $points end 1] > [lindex $points 0 1] ? 1.0 : -1.0}]
    set difference [expr {[lindex [dict get $model levels] $code] - [dict get $model reference]}]
    set residual [list plan::residual [compose::spline $points] [dict get $model response] \
        [dict get $model dac] $difference $sign]
    return [compose::root $residual [lindex $points 0 0] [lindex $points end 0]]
}

proc plan::residual {clamped response dac difference sign t} {
    set added [expr {$difference * [interpolate $dac $t]}]
    set values [lmap entry $response {
        list [lindex $entry 0] [expr {[lindex $entry 2] * [compose::value [lindex $entry 1] $added]}]
    }]
    return [expr {$sign * ([compose::value $clamped $t] + [interpolate $values $t])}]
}

proc plan::balances {model} {
    set result {}
    for {set code 0} {$code < [llength [dict get $model levels]]} {incr code} {
        lappend result [balance $model $code]
    }
    return $result
}

# linear interpolation in a sorted list {{x y} ...}, held at the ends
proc plan::interpolate {points x} {
    if {$x <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    if {$x >= [lindex $points end 0]} {
        return [lindex $points end 1]
    }
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before x0 y0
        lassign $after x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Closed-loop points of the second sweep, one a code at its modelled
# balance from BALANCES, each {code dt slope} with the modelled slope of
# the clamp current there, in batches of the deck's slots.
proc plan::second {layout first codes balances} {
    set slots [dict get $layout slots]
    set points {}
    foreach code $codes {
        set guess [lindex $balances $code]
        lappend points [list $code $guess [slope $first $code $guess]]
    }
    set batches {}
    for {set start 0} {$start < [llength $points]} {incr start $slots} {
        lappend batches [lrange $points $start [expr {$start + $slots - 1}]]
    }
    return $batches
}

# modelled slope of the clamp current at code CODE and temperature T, in A/K
proc plan::slope {model code t} {
    set points [dict get $model clamped]
    set sign [expr {[lindex $points end 1] > [lindex $points 0 1] ? 1.0 : -1.0}]
    set difference [expr {[lindex [dict get $model levels] $code] - [dict get $model reference]}]
    set arguments [list [compose::spline $points] [dict get $model response] [dict get $model dac] $difference 1.0]
    set step 1e-3
    return [expr {([residual {*}$arguments [expr {$t + $step}]] - [residual {*}$arguments [expr {$t - $step}]]) / (2 * $step)}]
}

# alter lines that set every slot of a sweep
proc plan::alters {layout points} {
    set binary [dict get $layout binary]
    set lines {}
    for {set slot 0} {$slot < [dict get $layout slots]} {incr slot} {
        set point [lindex $points $slot]
        if {$point eq ""} {
            set point [lindex $points end]
        }
        foreach name {dt out code test} {
            set $name [dict get $point $name]
        }
        lappend lines "alter vslot_dt_$slot dc = $dt" "alter vslot_out_$slot dc = $out" \
            "alter vslot_test_$slot dc = $test" "alter vslot_segment_$slot dc = [expr {$code >> $binary}]"
        for {set bit 0} {$bit < $binary} {incr bit} {
            lappend lines "alter vslot_bit${bit}_$slot dc = [expr {($code >> $bit) & 1}]"
        }
    }
    return $lines
}

proc plan::main {} {
    set layout [run::slurp dac_layout.txt]
    if {[catch {
        set first [first $layout [raw::read dac_sweep_1.raw]]
        set balances [balances $first]
        lassign [compose::picks [dict get $first levels] $balances [dict get $layout binary]] picked lower extremes
        set codes $picked
        if {[dict get $layout form] eq "long"} {
            set codes {}
            for {set code 0} {$code < [llength $balances]} {incr code} {
                lappend codes $code
            }
        }
        set batches {}
        if {![dict get $layout sample] || [dict get $layout form] eq "long"} {
            set batches [second $layout $first $codes $balances]
        }
        dict set first picked $picked
        dict set first lower $lower
        dict set first extremes $extremes
        dict set first binary [dict get $layout binary]
        dict set first batches $batches
        dict set first balances $balances
    } message]} {
        run::spill dac_sweep_2.sp "*ng_script\necho \"dac failed: [string map {\" '} $message]\"\n"
        return
    }
    run::spill dac_plan.txt "$first\n"

    # Each batch is swept up and then down, so that every point but the last
    # is reached from two sides (dac testbench note, Second sweep). The sweep
    # down starts from the state in which the sweep up ended.
    set lines [list *ng_script "delete all" "save vforce#branch vdd#branch v(path_dt)"]
    set index 0
    foreach batch $batches {
        set points [lmap point $batch {
            lassign $point code dt
            dict create dt $dt out [dict get $first level] code $code test 0
        }]
        set last [expr {[llength $batch] - 1}]
        lappend lines {*}[alters $layout $points]
        lappend lines "dc vs 0 $last 1" "write dac_sweep_2_$index.raw" "destroy all" \
            "dc vs $last 0 -1" "write dac_sweep_2_${index}_down.raw" "destroy all" \
            "let ops = ops + [expr {2 * [llength $batch]}]" "echo \"dac: closed-loop batch $index of [llength $batch] points\""
        incr index
    }
    run::spill dac_sweep_2.sp "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plan::main
}
