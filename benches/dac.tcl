source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] probes.tcl]
source [file join [file dirname [file normalize [info script]]] dac_plan.tcl]
source [file join [file dirname [file normalize [info script]]] prepared.tcl]

namespace eval dac {
    variable slots 48
    variable curve_low -5
    variable curve_high 21
    variable test_at {-5 8 21}

    # The curve is taken every 2 K. On four mismatch samples at slow_hot and
    # fast_cold that moved the composed step by at most 1.3 uK and the carry
    # DNL by 4e-5 LSB against a curve every 1 K, and in the nominal runs at
    # tt, fast_cold and slow_hot with IBIAS 1.8 uA it left the closed-loop
    # step, range and supply current as they were and moved the carry DNL
    # by at most 3e-6 LSB.
    variable curve_step 2
    variable test_currents {-1.2e-6 -6e-7 2e-8 6e-7 1.2e-6}
    variable calibration 0.03
    variable reach 0.05
    variable guard 2e-4
    variable output xfront_out
    variable prefix xdac_
}

# The extracted block with the DAC's nets under their own cell's names,
# every net but VDD, VSS and the decoder's kept with its resistance, the
# decoder stripped and a probe on every switch. Returns {TEXT GATES PROBES}.
# A mismatch SAMPLE merges the gate line GDAC too, as the dnl bench's
# samples do, since its mesh of wire resistance slows every factorisation.
# The nominal and IBIAS runs keep the mesh and measure what it does.
proc dac::netlist {text cell {sample 0}} {
    variable output
    variable prefix
    set text [string map [list "\n$prefix" "\n" " $prefix" " " "\t$prefix" "\t"] "\n$text"]
    set text [string range $text 1 end]
    set kept {^(?!(vdd|vss)$)(?!(code|cn|cp|row|col|rowl|coll|on|off|onb|offb)[0-9]+(_[0-9]+)?n?$)(?!m(g|row|col|ci|bi)[0-9])}
    if {$sample} {
        set kept "^(?!gdac\$)[string range $kept 1 end]"
    }
    set text [probes::reduce $text $kept]
    lassign [probes::strip_gates $text] text gates
    probes::extent $gates
    lassign [probes::insert $text $cell] text probes
    foreach net [list bleed $output] {
        if {![regexp -nocase "\\s${net}(\\s|\$)" $text]} {
            error "dac: the netlist of $cell has no net $net"
        }
    }
    return [list $text $gates $probes]
}

# The units and the netlist of dac::netlist as a dict {units text gates
# probes}, from the signoff run's prepared netlists when another run of
# BENCH has made them from the same netlist with the same options.
proc dac::prepare {path folder cell sample bench form} {
    set options [dict create cell $cell gdac [expr {$sample ? "merged" : "kept"}] decoder stripped]
    set key [prepared::key $path $bench $form $options {dac.tcl probes.tcl units.tcl prepared.tcl}]
    return [prepared::get [prepared::folder $folder] $key {
        set units [units::find $path $cell xdut]
        lassign [dac::netlist [run::slurp $path] $cell $sample] text gates probes
        dict create units $units text $text gates $gates probes $probes
    }]
}

# The first sweep, at code 511: the curve every STEP kelvin, and at three
# of its temperatures points with test currents at BLEED and one with the
# clamp raised, which give the clamp's response to BLEED and the core's
# output conductance. Each test temperature moves up to the curve's next
# point. A first point with the clamp lowered joins the raised ones in the
# follower's calibration.
proc dac::first {{step 1}} {
    variable curve_low
    variable curve_high
    variable test_at
    variable test_currents
    variable calibration
    set tested [lmap dt $test_at {
        expr {$curve_low + int(ceil(double($dt - $curve_low) / $step)) * $step}
    }]
    set points [list [dict create role calibration dt $curve_low out -$calibration code 511 test 0]]
    for {set dt $curve_low} {$dt <= $curve_high} {incr dt $step} {
        lappend points [dict create role curve dt $dt out 0 code 511 test 0]
        if {$dt in $tested} {
            foreach current $test_currents {
                lappend points [dict create role test dt $dt out 0 code 511 test $current]
            }
            lappend points [dict create role shift dt $dt out $calibration code 511 test 0]
        }
    }
    return $points
}

# Slot sources, the path that they set along the sweep of vs, the switch
# gates, the transducers' temperatures and the clamp on the core output.
proc dac::elements {gates units binary} {
    variable slots
    variable output
    set lines {"vs s 0 0"}
    set names {dt out test segment}
    for {set bit 0} {$bit < $binary} {incr bit} {
        lappend names bit$bit
    }
    foreach name $names {
        set terms {}
        for {set slot 0} {$slot < $slots} {incr slot} {
            lappend lines "vslot_${name}_$slot slot_${name}_$slot 0 0"
            lappend terms "v(slot_${name}_$slot) * max(0, 1 - abs(v(s) - $slot))"
        }
        set sum [join $terms " + "]
        switch $name {
            out {lappend lines "bpath_out path_out 0 v = v(vdd) / 2 + $sum"}
            test {lappend lines "bpath_test xdut.bleed 0 i = $sum"}
            default {lappend lines "bpath_$name path_$name 0 v = $sum"}
        }
    }
    lappend lines "vforce xdut.$output path_out 0"

    # switch gates, each on its rail for the slot's code
    foreach gate $gates {
        lassign $gate node side kind index
        if {$kind eq ""} {
            set on "v(path_segment) - [expr {$index - 0.5}]"
        } else {
            set on "v(path_bit$index) - 0.5"
        }
        set condition [expr {$side eq "on" ? $on : "-($on)"}]
        lappend lines "btie_$node xdut.$node 0 v = v(vdd) * u($condition)"
    }

    # Each unit's thermal node is held at its side's half of the difference,
    # so that the sweep moves the temperatures from one converged point to
    # the next. It also removes the units' self-heating, which both sides
    # share.
    set number 0
    foreach side {1 -1} names $units {
        foreach name $names {
            if {![regexp {^q\.(.*)\.qnpn13g2$} $name -> instance]} {
                error "dac: unit $name is not an npn13G2 of the kit"
            }
            lappend lines "ethermal_[incr number] $instance.t 0 path_dt 0 [expr {$side * 0.5}]"
        }
    }
    return [join $lines \n]
}

proc dac::sweep_lines {points probes binary} {
    variable slots
    set layout [dict create slots $slots binary $binary]
    set lines [plan::alters $layout $points]
    lappend lines "save v(vout) v(vdd) vdd#branch vforce#branch v(xdut.bleed) v(path_dt)"
    foreach probe $probes {
        lappend lines "save v.xdut.[lindex $probe 0]#branch"
    }
    lappend lines "dc vs 0 [expr {[llength $points] - 1}] 1" "write dac_sweep_1.raw" \
        "let ops = ops + [llength $points]" "destroy all"
    return [join $lines \n]
}

# Closed-loop balances of the second sweep, a dict of code and T_bal, and
# the current drawn from VDD at each of those points, a dict of code and
# current in A. Each point is read from the sweep up and the sweep down,
# and T_bal is the mean of the two.
proc dac::closed {plan reach} {
    variable guard
    set balances [dict create]
    set supplies [dict create]
    set index 0
    foreach batch [dict get $plan batches] {
        set sweeps {}
        foreach name [list dac_sweep_2_$index.raw dac_sweep_2_${index}_down.raw] {
            set vectors [raw::read $name]
            set values [lmap vector {i(vforce) v(path_dt) i(vdd)} {raw::vector $vectors $vector}]
            if {[llength [lindex $values 0]] != [llength $batch]} {
                error "dac: $name has [llength [lindex $values 0]] points, and its plan [llength $batch]"
            }
            lappend sweeps $values
        }
        lassign [lindex $sweeps 0] force dts supply
        lassign [lindex $sweeps 1] force_down dts_down
        set force_down [lreverse $force_down]
        set dts_down [lreverse $dts_down]
        foreach point $batch current $force dt $dts other $force_down dt_down $dts_down drawn $supply {
            lassign $point code guess slope
            if {[catch {agree $code $dt $current $dt_down $other $slope $reach $guard} balance]} {
                error "dac: $balance"
            }
            dict set balances $code $balance
            dict set supplies $code [expr {-$drawn}]
        }
        incr index
    }
    return [list $balances $supplies]
}

# T_bal of CODE from its points of the sweep up and the sweep down, each a
# temperature difference and a clamp current. Two points that give T_bal
# more than GUARD apart, or that lie at two temperatures, are an error.
proc dac::agree {code dt current dt_down current_down slope reach guard} {
    if {[catch {
        set up [compose::balance $dt $current $slope $reach]
        set down [compose::balance $dt_down $current_down $slope $reach]
    } message]} {
        error "code $code: $message"
    }
    if {abs($dt - $dt_down) > 1e-9} {
        error "code $code lies at $dt K in the sweep up and at $dt_down K in the sweep down"
    }
    set apart [expr {$up - $down}]
    if {abs($apart) > $guard} {
        error "code $code balances at [format %.6f $up] K in the sweep up and at [format %.6f $down] K in the sweep down,\
            [format %.3f [expr {1e3 * abs($apart)}]] mK apart, beyond the guard of [format %.3g [expr {1e3 * $guard}]] mK"
    }
    return [expr {($up + $down) / 2}]
}

# Every step between two closed-loop codes next to each other against the
# composed step, both dicts of code and T_bal. Returns {CODE APART}, the
# largest difference and the code it steps from, and fails when it passes
# GUARD. A shifted point moves the steps on both its sides.
proc dac::steps {closed composed guard} {
    set worst {}
    foreach code [lsort -integer [dict keys $closed]] {
        set next [expr {$code + 1}]
        if {![dict exists $closed $next]} {
            continue
        }
        foreach key [list $code $next] {
            if {![dict exists $composed $key]} {
                error "dac: code $key has no composed balance"
            }
        }
        set apart [expr {([dict get $closed $next] - [dict get $closed $code])
            - ([dict get $composed $next] - [dict get $composed $code])}]
        if {![llength $worst] || abs($apart) > abs([lindex $worst 1])} {
            set worst [list $code $apart]
        }
    }
    if {![llength $worst]} {
        error "dac: no two closed-loop codes lie next to each other"
    }
    lassign $worst code apart
    if {abs($apart) > $guard} {
        error "dac: the closed-loop step from code $code differs from the composed step by\
            [format %.4f [expr {1e3 * $apart}]] mK, beyond the guard of [format %.3g [expr {1e3 * $guard}]] mK"
    }
    return $worst
}

# Supply current in uA at the worse of codes 0 and 1023, from SUPPLIES, a
# dict of code and the current drawn from VDD. IBIAS hangs on VDD in the
# deck, so that current holds the bias input current too.
proc dac::idd {supplies} {
    set worst ""
    foreach code {0 1023} {
        if {![dict exists $supplies $code]} {
            error "dac: code $code has no closed-loop point, so the supply current is not measured"
        }
        set current [dict get $supplies $code]
        if {![string is double -strict $current] || !($current > 0)} {
            error "dac: code $code draws '$current' A from VDD, which is no supply current"
        }
        if {$worst eq "" || $current > $worst} {
            set worst $current
        }
    }
    return [expr {1e6 * $worst}]
}

proc dac::main {arguments} {
    variable reach
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_HEADER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            run::fail "$name is not set; signoff runs this bench as a command"
        }
    }
    lassign $arguments deck cell
    set folder $env(SIGNOFF_DIR)
    set form [expr {[file tail $deck] eq "dac_long.sp" ? "long" : "short"}]
    set sample [run::sample [run::slurp $env(SIGNOFF_HEADER)]]

    if {[catch {
        set prepared [prepare $env(SIGNOFF_NETLIST) $folder $cell $sample dac $form]
        dict with prepared {}
        lassign [probes::extent $gates] segments binary
        set points [first $dac::curve_step]
        run::spill [file join $folder dac_block.spice] "$text\n"
        run::spill [file join $folder dac_elements.sp] "* written by benches/dac.tcl\n[elements $gates $units $binary]\n"
        run::spill [file join $folder dac_sweep_1.sp] "* written by benches/dac.tcl\n[sweep_lines $points $probes $binary]\n"
        run::spill [file join $folder dac_plan_run.sp] "* written by benches/dac.tcl\nshell tclsh [file join $run::benches dac_plan.tcl]\n"
        run::spill [file join $folder dac_layout.txt] [dict create slots $dac::slots binary $binary \
            reach $reach form $form sample $sample first $points probes $probes]
    } message]} {
        run::fail $message
    }

    # The units were found above, so the runner does not look for them again.
    run::deck $arguments [dict create netlist [file join $folder dac_block.spice] units 0]

    cd $folder
    if {![file readable dac_plan.txt]} {
        run::fail "the planner wrote no plan"
    }
    set plan [run::slurp dac_plan.txt]
    if {[catch {
        set composed [dict create]
        set code 0
        foreach balance [dict get $plan balances] {
            dict set composed $code $balance
            incr code
        }
        set carries [compose::carries [dict get $plan binary]]
        set figures [compose::figures $composed [lrange [dict keys $composed] 0 end-1] $carries]
        set closed {}
        set idd ""
        if {[llength [dict get $plan batches]]} {
            lassign [closed $plan $reach] closed supplies
            set idd [idd $supplies]
        }
    } message]} {
        run::fail $message
    }

    puts "dac: clamp level [format %.6g [dict get $plan level]] V from VDD/2, clamp gains [lmap entry [dict get $plan response] {list [lindex $entry 0] [format %.5f [lindex $entry 2]]}]"
    puts "dac: composed step [format %.6g [dict get $figures step_k]] K from code [dict get $figures step_code],\
        range [format %.6g [dict get $figures range_k]] K,\
        carry DNL [format %.5f [dict get $figures carry_dnl_min_lsb]] LSB from code [dict get $figures carry_dnl_code]"
    dict for {name code} [dict get $plan extremes] {
        puts "dac: $name from code $code"
    }
    if {[dict size $closed]} {
        dict for {code balance} $closed {
            puts "dac: code $code closed [format %.6f $balance] K composed [format %.6f [dict get $composed $code]] K"
        }
        if {[catch {steps $closed $composed $dac::guard} worst]} {
            run::fail $worst
        }
        puts "dac: closed-loop and composed steps [format %.4f [expr {1e3 * [lindex $worst 1]}]] mK apart at most, from code [lindex $worst 0]"
        set lower [expr {$form eq "long" ? [lrange [lsort -integer [dict keys $closed]] 0 end-1] : [dict get $plan lower]}]
        set measured {}
        foreach code $carries {
            if {$code in $lower} {
                lappend measured $code
            }
        }
        if {[catch {compose::figures $closed $lower $measured} figures]} {
            run::fail $figures
        }
        puts "dac: closed-loop figures over the steps from codes [expr {$form eq "long" ? "0 to 1022" : $lower}]"
    } else {
        puts "dac: composed figures over every step"
    }
    puts "dac: step from code [dict get $figures step_code], carry DNL from code [dict get $figures carry_dnl_code]"
    foreach name {step_k range_k carry_dnl_min_lsb} {
        run::figure $name [dict get $figures $name]
    }
    if {$idd ne ""} {
        puts "dac: supply current [format %.4f [expr {1e6 * [dict get $supplies 0]}]] uA at code 0,\
            [format %.4f [expr {1e6 * [dict get $supplies 1023]}]] uA at code 1023"
        run::figure idd_ua $idd
    } else {
        puts "dac: mismatch sample, idd_ua not measured"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dac::main $argv
}
