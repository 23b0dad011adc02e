source [file join [file dirname [file normalize [info script]]] dac.tcl]
source [file join [file dirname [file normalize [info script]]] centres.tcl]

namespace eval gradient {
    variable step 0.1
    variable reach 0.5
    variable guard 2e-4
    variable models {sg13_hv_nmos trise sg13_hv_pmos trise rppd trise npn13g2 dtemp}
    variable taken {}
}

# X names of the transducer units that units::find names q.xdut.xN.qnpn13g2
proc gradient::unit_names {units} {
    return [lmap unit $units {
        if {![regexp {^q\.xdut\.(x[^.]+)\.qnpn13g2$} $unit -> name]} {
            error "gradient: unit $unit is no npn13G2 instance of the block"
        }
        set name
    }]
}

# The netlist with every instance of the block at its rise in RISES, a dict
# of name -> rise in K. The kit's MOS and rppd subcircuits take the rise as
# trise and the npn13G2 as dtemp. With ONLY given, the instances in that
# list take their rise and every other stays at ambient. An instance of the
# netlist without a rise, or of a model that takes none, is an error.
proc gradient::heat {text rises {only ""}} {
    variable models
    set lines {}
    set heated 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![string match {[xX]*} $line]} {
            lappend lines $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            set model [string tolower $word]
        }
        if {![dict exists $models $model]} {
            error "gradient: $name is a $model, which takes no temperature"
        }
        if {![dict exists $rises $name]} {
            error "gradient: $name has no placed centre"
        }
        set rise [dict get $rises $name]
        if {[llength $rise] > 1} {
            error "gradient: $name has the rise '$rise'"
        }
        if {$only ne "" && $name ni $only} {
            lappend lines $line
            continue
        }
        lappend lines "$line [dict get $models $model]=[format %.6f $rise]"
        incr heated
    }
    if {$only ne "" && $heated != [llength $only]} {
        error "gradient: [llength $only] instances are to be heated, and the netlist has $heated of them"
    }
    return [join $lines \n]
}

# The dac bench's first sweep with the temperature difference lowered by
# the field's own, so that the curve covers the same readings.
proc gradient::first {offset} {
    return [lmap point [dac::first $dac::curve_step] {
        dict set point dt [expr {[dict get $point dt] - $offset}]
    }]
}

# the code whose balance lies nearest TARGET; a tie goes to the lower code
proc gradient::nearest {balances target} {
    if {![llength $balances]} {
        error "gradient: no balances"
    }
    set best ""
    set code 0
    foreach balance $balances {
        if {![string is double -strict $balance]} {
            error "gradient: code $code has the balance '$balance'"
        }
        set distance [expr {abs($balance - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} {
            set best [list $code $distance]
        }
        incr code
    }
    return [lindex $best 0]
}

# Five closed-loop points at CODE: the clamp LEVEL and that level moved by
# the calibration step both ways, at the modelled balance GUESS, and the
# clamp at LEVEL a step of temperature on each side.
proc gradient::points {code guess level} {
    variable step
    set move $dac::calibration
    set points {}
    foreach dt [list $guess $guess [expr {$guess - $step}] $guess [expr {$guess + $step}]] \
            out [list [expr {$level - $move}] [expr {$level + $move}] $level $level $level] {
        lappend points [dict create dt $dt out $out code $code test 0]
    }
    return $points
}

proc gradient::script {layout points} {
    set last [expr {[llength $points] - 1}]
    set lines [list *ng_script "delete all" "save vforce#branch v(vout) v(vdd) v(path_dt)"]
    lappend lines {*}[plan::alters $layout $points]
    lappend lines "dc vs 0 $last 1" "write gradient_closed.raw" "destroy all" \
        "dc vs $last 0 -1" "write gradient_closed_down.raw" "destroy all" \
        "let ops = ops + [expr {2 * [llength $points]}]"
    return "[join $lines \n]\n"
}

# T_bal from the five points of gradient::points, each a dict of the
# point's dt and out and of the clamp current, VOUT and VDD there. The
# clamp is set where VOUT is VDD/2 through the follower's gain between the
# two calibration points, and the clamp current there is taken over the
# slope between the points on each side.
proc gradient::reading {points reach} {
    if {[llength $points] != 5} {
        error "gradient: [llength $points] closed-loop points, and five are needed"
    }
    foreach point $points {
        foreach name {dt out current vout vdd} {
            if {![dict exists $point $name] || ![string is double -strict [dict get $point $name]]} {
                error "gradient: a closed-loop point has no number for $name"
            }
        }
    }
    lassign $points low high below centre above
    set moved [expr {[dict get $high out] - [dict get $low out]}]
    if {!($moved > 0)} {
        error "gradient: the calibration points do not raise the clamp"
    }
    set gain [expr {([dict get $high vout] - [dict get $low vout]) / $moved}]
    if {!($gain > 0.5 && $gain < 1.5)} {
        error "gradient: the follower's gain is [format %.4g $gain], which is no follower"
    }
    set conductance [expr {([dict get $high current] - [dict get $low current]) / $moved}]
    set shift [expr {-([dict get $centre vout] - [dict get $centre vdd] / 2) / $gain}]
    set current [expr {[dict get $centre current] + $conductance * $shift}]
    set span [expr {[dict get $above dt] - [dict get $below dt]}]
    if {!($span > 0)} {
        error "gradient: the points beside the balance do not rise in temperature"
    }
    set slope [expr {([dict get $above current] - [dict get $below current]) / $span}]
    return [compose::balance [dict get $centre dt] $current $slope $reach]
}

# T_bal from the sweep up and the sweep down of the five points
proc gradient::closed {reach guard} {
    set readings {}
    foreach name {gradient_closed.raw gradient_closed_down.raw} {
        set vectors [raw::read $name]
        set columns [lmap vector {v(path_dt) i(vforce) v(vout) v(vdd)} {raw::vector $vectors $vector}]
        if {[llength [lindex $columns 0]] != 5} {
            error "gradient: $name has [llength [lindex $columns 0]] points, and five are needed"
        }
        if {[string match *down* $name]} {
            set columns [lmap column $columns {lreverse $column}]
        }
        set points [lmap dt [lindex $columns 0] current [lindex $columns 1] vout [lindex $columns 2] vdd [lindex $columns 3] {
            dict create dt $dt current $current vout $vout vdd $vdd out 0.0
        }]
        lappend readings [reading [outs $points] $reach]
    }
    lassign $readings up down
    if {abs($up - $down) > $guard} {
        error "gradient: the sweep up reads [format %.6f $up] K and the sweep down [format %.6f $down] K,\
            more than [format %.3g [expr {1e3 * $guard}]] mK apart"
    }
    return [expr {($up + $down) / 2}]
}

# clamp levels of the five points from the plan that the run folder keeps
proc gradient::outs {points} {
    set plan [run::slurp gradient_points.txt]
    if {[llength $plan] != [llength $points]} {
        error "gradient: gradient_points.txt has [llength $plan] points, and the sweep [llength $points]"
    }
    return [lmap point $points planned $plan {
        dict set point out [dict get $planned out]
    }]
}

# Mean rise of the DAC's reference diode and of its array units, from the
# units' nets: the diode's units have drain and gate on GDAC, and the
# array's have their gate on GDAC and their drain on a segment's or a
# bit's net. Magic may write a unit with drain and source exchanged.
proc gradient::dac_means {text rises} {
    set sums {diode 0.0 array 0.0}
    set counts {diode 0 array 0}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[xX]*} $line] || [string tolower [lindex $words 5]] ne "sg13_hv_nmos"} {
            continue
        }
        lassign [lmap word [lrange $words 1 3] {probes::net $word}] drain gate source
        if {$gate ne "gdac"} {
            continue
        }
        if {"gdac" in [list $drain $source]} {
            set group diode
        } elseif {[regexp {^db?[0-9]+$} $drain] || [regexp {^db?[0-9]+$} $source]} {
            set group array
        } else {
            continue
        }
        set name [string tolower [lindex $words 0]]
        if {![dict exists $rises $name]} {
            error "gradient: $name has no rise"
        }
        dict set sums $group [expr {[dict get $sums $group] + [dict get $rises $name]}]
        dict incr counts $group
    }
    dict for {group count} $counts {
        if {!$count} {
            error "gradient: the netlist has no DAC $group units"
        }
    }
    return [list [expr {[dict get $sums diode] / [dict get $counts diode]}] [dict get $counts diode] \
        [expr {[dict get $sums array] / [dict get $counts array]}] [dict get $counts array]]
}

# The x of the end field's source, from the block's placement file, which
# names the front end's quads xfront.NAME, and the centres of the Q1 units.
proc gradient::end_source {places centres q1} {
    set quads [dict filter [lindex [field::read $places] 2] key xfront.xq1_*]
    set units [dict create]
    foreach unit $q1 {
        if {![dict exists $centres $unit]} {
            error "gradient: Q1 unit $unit has no placed centre"
        }
        dict set units $unit [dict get $centres $unit]
    }
    return [field::end_x $quads $units [field::quad_size]]
}

# Instances to heat in the run of a whole field: all of them, or with a
# PATTERN the units and the instances whose netlist line matches it. Signoff
# runs the bench without one; a pattern splits the error by hand.
proc gradient::heated {text pattern units} {
    if {$pattern eq ""} {
        return ""
    }
    set names $units
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[string match {[xX]*} $line] && [regexp -- $pattern $line]} {
            lappend names [string tolower [lindex [split $line] 0]]
        }
    }
    return [lsort -unique $names]
}

# the planner's balances as a dict of code and T_bal
proc gradient::balances {plan} {
    set balances [dict create]
    set code 0
    foreach balance [dict get $plan balances] {
        dict set balances $code $balance
        incr code
    }
    return $balances
}

# The least of one figure over the fields, from a list of field and value
# pairs, as {field value}. A tie goes to the field that sorts first.
proc gradient::least {results} {

    # field::worst refuses a garbled list before the pick
    field::worst $results
    set best ""
    foreach name [lsort [dict keys $results]] {
        set value [dict get $results $name]
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# the run folder of one deck, with signoff's header beside it
proc gradient::deck {arguments folder options} {
    global env
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    return [run::deck $arguments $options]
}

# A deck with the first sweep and the planner, and the closed loop at the
# code that LAYOUT gives or at the one nearest its target. Returns {plan
# reading}, the planner's dict and the code's T_bal.
proc gradient::whole {arguments folder netlist elements layout} {
    variable reach
    variable guard
    file mkdir $folder
    if {[catch {
        run::spill [file join $folder gradient_block.spice] "$netlist\n"
        run::spill [file join $folder dac_elements.sp] "* written by benches/gradient.tcl\n$elements\n"
        run::spill [file join $folder dac_sweep_1.sp] "* written by benches/gradient.tcl\n[dac::sweep_lines [dict get $layout first] [dict get $layout probes] [dict get $layout binary]]\n"
        run::spill [file join $folder gradient_plan_run.sp] "* written by benches/gradient.tcl\nshell tclsh [file join $run::benches gradient_plan.tcl]\n"
        run::spill [file join $folder gradient_layout.txt] $layout
    } message]} {
        run::fail $message
    }
    deck $arguments $folder [dict create netlist [file join $folder gradient_block.spice] units 0]
    cd $folder
    if {![file readable gradient_plan.txt]} {
        run::fail "the planner of [file tail $folder] wrote no plan"
    }
    set plan [run::slurp gradient_plan.txt]
    if {[catch {closed $reach $guard} reading]} {
        run::fail "[file tail $folder]: $reading"
    }
    return [list $plan $reading]
}

# T_bal of CODE in a deck of its own, from five closed-loop points about
# GUESS. A balance that lies beyond the reach of the slope from GUESS is
# taken again from the first estimate.
proc gradient::alone {arguments folder netlist elements layout code guess level} {
    variable reach
    variable guard
    file mkdir $folder
    foreach attempt {1 2} {
        set points [points $code $guess $level]
        if {[catch {
            run::spill [file join $folder gradient_block.spice] "$netlist\n"
            run::spill [file join $folder dac_elements.sp] "* written by benches/gradient.tcl\n$elements\n"
            run::spill [file join $folder dac_sweep_1.sp] "* this run has no first sweep\n"
            run::spill [file join $folder gradient_plan_run.sp] "* this run takes its code from the unheated run\n"
            run::spill [file join $folder gradient_sweep_2.sp] [script $layout $points]
            run::spill [file join $folder gradient_points.txt] $points
        } message]} {
            run::fail $message
        }
        deck $arguments $folder [dict create netlist [file join $folder gradient_block.spice] units 0]
        cd $folder
        if {[catch {closed Inf $guard} estimate]} {
            run::fail "[file tail $folder]: $estimate"
        }
        if {abs($estimate - $guess) <= $reach} {
            break
        }
        puts "gradient: [file tail $folder] reads [format %.4f $estimate] K, beyond the reach of its start at [format %.4f $guess] K"
        set guess $estimate
    }
    if {[catch {closed $reach $guard} balance]} {
        run::fail "[file tail $folder]: $balance"
    }
    return $balance
}

# The reading of the transducers alone under a field at FACTOR, the secant's
# reader: the unheated T_bal of the +10 K code less the swept difference at
# which that code balances with the field on the units.
proc gradient::reference {context factor} {
    variable taken
    dict with context {}
    set rises [field::scale $shape $factor]

    # The secant's second step follows the line through the origin, which
    # misses by up to 2 K under the end field, so that run starts from the
    # guess scaled by the first reading. Later steps follow the line through
    # two readings and start from the target.
    switch [llength $taken] {
        0 {
            set expected [field::guess $rises $q1 $q2]
        }
        1 {
            set first [lindex $taken 0]
            set expected [expr {[field::guess $rises $q1 $q2] * [dict get $first reading] / [dict get $first expected]}]
        }
        default {
            set expected $field::difference
        }
    }
    set step [expr {[llength $taken] + 1}]
    set balance [alone $arguments [file join $folder ${name}_reference_$step] [heat $text $rises [concat $q1 $q2]] \
        $elements $layout $code [expr {$unheated - $expected}] $level]
    set reading [expr {$unheated - $balance}]
    puts "gradient: $name field, step $step, factor [format %.6g $factor]: the transducers alone read [format %.4f $reading] K,\
        guessed [format %.4f $expected] K"
    lappend taken [dict create factor $factor reading $reading expected $expected balance $balance]
    return $reading
}

proc gradient::main {arguments} {
    variable taken
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_HEADER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            run::fail "$name is not set; signoff runs this bench as a command"
        }
    }
    if {[llength $arguments] ni {2 3}} {
        run::fail "usage: tclsh benches/gradient.tcl DECK CELL ?PATTERN?"
    }
    lassign $arguments deck cell pattern
    set deck [file normalize $deck]
    set arguments [list $deck $cell]
    set folder [file normalize $env(SIGNOFF_DIR)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set env(SIGNOFF_HEADER) [file normalize $env(SIGNOFF_HEADER)]
    if {[run::sample [run::slurp $env(SIGNOFF_HEADER)]]} {
        run::fail "the gradient bench runs on the nominal netlist, and signoff gave it a mismatch sample"
    }

    # Signoff's extraction of the cell names the instances of the netlist
    # under test and gives each one's position in the layout.
    set extraction [file normalize [file join $folder .. .. .. cells $cell rc]]
    set places [file normalize [file join $run::benches .. build [regsub {^dtmon_} $cell {}] $cell.places]]
    if {[catch {
        lassign [centres::find $netlist [file join $extraction flat.spice] [file join $extraction flat.res.ext] $places] width height centres
        set prepared [dac::prepare $netlist $folder $cell 1 gradient short]
        dict with prepared {}
        lassign $units q1_units q2_units
        set q1 [unit_names $q1_units]
        set q2 [unit_names $q2_units]
        lassign [probes::extent $gates] segments binary
        set elements [dac::elements $gates [list $q1_units $q2_units] $binary]
        set source_x [end_source $places $centres $q1]
    } message]} {
        run::fail $message
    }
    puts "gradient: the end field's source lies at x = [format %.3f $source_x] um, [format %.3f $field::distance] um above the hot edge"

    # The +10 K code and its T_bal with no device heated, which every
    # field's reading is taken against.
    set layout [dict create slots $dac::slots binary $binary first [first 0.0] probes $probes target $field::difference]
    lassign [whole $arguments [file join $folder unheated] $text $elements $layout] plan unheated
    if {[catch {
        set code [dict get $plan code]
        set level [dict get $plan level]
        set step_k [dict get [compose::figures [balances $plan] [lrange [dict keys [balances $plan]] 0 end-1] [compose::carries $binary]] step_k]
    } message]} {
        run::fail "unheated run: $message"
    }
    puts "gradient: unheated, code $code balances at [format %.6f $unheated] K"
    if {abs($unheated - $field::difference) > $step_k} {
        run::fail "no code reads $field::difference K: code $code, the nearest, balances at [format %.4f $unheated] K"
    }

    set results [dict create]
    foreach name $field::names {

        # scaling by the transducers' reading
        if {[catch {
            set shape [field::shape $name $centres $width $height $field::distance $source_x]
            set start [field::factor $name $shape $q1 $q2 $field::difference]
        } message]} {
            run::fail $message
        }
        set taken {}
        set context [dict create arguments $arguments folder $folder name $name shape $shape text $text elements $elements \
            layout $layout q1 $q1 q2 $q2 code $code level $level unheated $unheated]
        if {[catch {
            field::secant [list gradient::reference $context] $start $field::difference $field::tolerance $field::steps
        } scaled]} {
            run::fail "$name field: $scaled"
        }
        lassign $scaled factor reading steps
        set reading_reference [dict get [lindex $taken end] balance]
        puts "gradient: $name field, factor [format %.6g $factor] after $steps steps from [format %.6g $start],\
            the transducers alone read [format %.4f $reading] K"

        if {[catch {
            set rises [field::scale $shape $factor]
            lassign [field::means $rises $q1 $q2] mean_q1 mean_q2
            set values [lsort -real [dict values $rises]]
            lassign [dac_means $text $rises] diode diode_count array array_count
        } message]} {
            run::fail $message
        }
        puts "gradient: $name field, Q1 units [format %.4f $mean_q1] K and Q2 units [format %.4f $mean_q2] K above ambient,\
            devices from [format %.4f [lindex $values 0]] K to [format %.4f [lindex $values end]] K"
        puts "gradient: $name field, DAC reference diode [format %.4f $diode] K over $diode_count units,\
            array [format %.4f $array] K over $array_count units"

        # every device at its rise, at the +10 K code
        set full [dict create slots $dac::slots binary $binary first [first $field::difference] probes $probes code $code]
        lassign [whole $arguments [file join $folder $name] [heat $text $rises [heated $text $pattern [concat $q1 $q2]]] \
            $elements $full] plan reading_full
        if {[catch {
            set balances [balances $plan]
            set composed [compose::figures $balances [lrange [dict keys $balances] 0 end-1] [compose::carries $binary]]
            set weights [weights::figures [weights::read dac_weights.txt]]
        } message]} {
            run::fail "$name field: $message"
        }

        set error [expr {$reading_full - $reading_reference}]
        puts "gradient: $name field, code $code balances at [format %.6f $reading_full] K with every device heated\
            and [format %.6f $reading_reference] K with the transducers alone, a shift of [format %.4f [expr {1e3 * $error}]] mK"
        puts "gradient: $name field, composed step [format %.6g [dict get $composed step_k]] K from code [dict get $composed step_code],\
            DNL [format %.5f [dict get $weights dnl_min_lsb]] LSB at code [dict get $weights dnl_min_code]"
        dict set results error_k $name $error
        dict set results step_k $name [dict get $composed step_k]
        dict set results dnl_min_lsb $name [dict get $weights dnl_min_lsb]
    }

    if {[catch {
        set worst [dict create \
            error_k [field::worst [dict get $results error_k]] \
            step_k [field::worst [dict get $results step_k]] \
            dnl_min_lsb [least [dict get $results dnl_min_lsb]]]
    } message]} {
        run::fail $message
    }
    dict for {figure entry} $worst {
        lassign $entry name value
        puts "gradient: $figure from the $name field"

        # The error row bounds the size of the shift, whichever its sense.
        if {$figure eq "error_k"} {
            set value [expr {abs($value)}]
        }
        run::figure $figure $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gradient::main $argv
}
