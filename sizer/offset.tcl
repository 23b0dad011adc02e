namespace eval offset {
    variable cells [file join [file dirname [file dirname [file normalize [info script]]]] cells]
    variable step 1.0
    variable gain 1e-4
    variable miss 0.1
    variable search_limit 20
}

# front-end sizing from the template
proc offset::front {values template} {
    set front [sizing::read $template]
    foreach name {units_per_side side_current degeneration} {
        if {![dict exists $values $name]} {
            error "offset: the values lack $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "offset: $name '$value' is not a positive number"
        }
    }
    set units [dict get $values units_per_side]
    set current [dict get $values side_current]
    set v_r [dict get $values degeneration]

    set quad [dict get $front units_per_quad]
    if {![string is integer -strict $units] || $units % $quad != 0} {
        error "offset: units_per_side '$units' is not a whole number of quads of $quad"
    }
    dict set front units_per_side $units

    set ibias [dict get $front ibias]
    set count [expr {2.0 * $current / $ibias}]
    set tail [expr {round($count)}]
    if {abs($count - $tail) > 1e-6 || $tail < 1} {
        error "offset: a side current of [format %g $current] A makes [format %g $count] tail units of [format %g $ibias] A, not a whole number of at least one"
    }
    dict set front tail_units $tail

    set segment [expr {$v_r / $current / [dict get $front re_segments]}]
    set length [sbjt::length $segment [dict get $front re_w]]
    dict set front re_l [format %.2f $length]
    return $front
}

# The quad leaf is read relative to [info script], so the call is made as if
# from cells/netlist.tcl. The npn13G2 dummies, whose terminals all sit on
# VSS, are dropped, since they only cost time.
proc offset::text {front} {
    variable cells
    set script [info script]
    info script [file join $cells netlist.tcl]
    set status [catch {front_text $front} text]
    info script $script
    if {$status} {
        error $text
    }

    set lines {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set nodes [lsort -unique [string tolower [lrange $words 1 end-1]]]
        if {[string match -nocase x* $line] && [string equal -nocase [lindex $words end] npn13g2]
                && [llength $nodes] == 1 && $nodes in {vss 0}} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc offset::number {value} {
    return [format %.12g $value]
}

# The Q of every Q1 unit of copy INDEX, or of Q2 with side 2.
proc offset::units {front index {side 1}} {
    set quads [expr {[dict get $front units_per_side] / [dict get $front units_per_quad]}]
    set names {}
    for {set quad 1} {$quad <= $quads} {incr quad} {
        for {set unit 1} {$unit <= [dict get $front units_per_quad]} {incr unit} {
            lappend names q.xdut$index.xq${side}_$quad.xu$unit.qnpn13g2
        }
    }
    return $names
}

proc offset::header {front corner seed title} {
    set settings [spice::corner $corner]
    dict with settings {}
    set models [file join [spice::models] models]
    return [list $title \
        ".lib [file join $models cornerMOShv.lib] ${mos}_mismatch" \
        ".lib [file join $models cornerRES.lib] ${res}_mismatch" \
        ".lib [file join $models cornerHBT.lib] ${hbt}_mismatch" \
        ".option seed=$seed" \
        ".temp $temperature" \
        ".option rshunt=1e12 noopiter gmin=1e-12" \
        [text $front] \
        "vdd vdd 0 $vdd"]
}

# One copy of the front end with its bias source and its DAC stand-in, a sink
# on BLEED measured by vservo. With gain 0 it is the bench's fixed sink.
proc offset::copy {front index gain limit vdd} {
    set cell [dict get $front front_cell]
    set sink [number [expr {[dict get $front zero_code] * [dict get $front ilsb]}]]
    set servo $sink
    if {$gain > 0} {
        set servo "$sink + [number $limit] * tanh([number $gain] * (v(vout$index) - [number [expr {$vdd / 2.0}]]) / [number $limit])"
    }
    return [list "* copy $index" \
        "xdut$index vdd 0 ibias$index bleed$index vout$index vdd vdd $cell" \
        "ibias$index vdd ibias$index [number [dict get $front ibias]]" \
        "vservo$index bleed$index servo$index 0" \
        "bservo$index servo$index 0 i = ($servo) * (1 - exp(-max(v(servo$index), 0) / 0.026))"]
}

# The servo's correction is limited to the DAC's full scale, beyond which no
# code balances the front end either, and which keeps the sink finite while
# gmin stepping passes VOUT through the rails. Its gain of 100 uA/V against
# the front end's 50 MOhm from BLEED to VOUT (7 V/K over 144 nA/K at tt)
# gives a loop gain near 5000, so a copy 1 K off sits within 2 mV of VDD/2.
# The offset is a ratio of two servo currents, in which the finite loop gain
# cancels to first order.
proc offset::deck {front corner samples seed} {
    variable step
    variable gain
    variable miss
    if {![string is integer -strict $samples] || $samples < 1} {
        error "offset: sample count '$samples' is not a whole number of at least one"
    }
    set vdd [dict get [spice::corner $corner] vdd]
    set sink [number [expr {[dict get $front zero_code] * [dict get $front ilsb]}]]
    set limit [expr {1023 * [dict get $front ilsb]}]
    set mid [number [expr {$vdd / 2.0}]]

    set lines [header $front $corner $seed "sizer offset, $corner, $samples copies, seed $seed"]
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines {*}[copy $front $index $gain $limit $vdd]
    }

    lappend lines ".control" "option klu pivrel=1e-2"
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines "let zero$index = 0" "let miss$index = 0"
    }

    lappend lines "* balance at dT = 0" "op"
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines "let zero$index = i(vservo$index)" "let miss$index = v(vout$index) - $mid"
    }
    lappend lines "destroy all"

    lappend lines "* every Q1 unit stepped"
    for {set index 1} {$index <= $samples} {incr index} {
        foreach unit [units $front $index] {
            lappend lines "alter $unit dtemp = $step"
        }
    }
    lappend lines "op"

    lappend lines "* offsets"
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines \
            "let slope = (i(vservo$index) - zero$index) / $step" \
            "let offset = -(zero$index - $sink) / slope" \
            "let stepped = v(vout$index) - $mid" \
            "echo \"figure offset_$index \$&offset\"" \
            "echo \"figure slope_$index \$&slope\"" \
            "echo \"figure miss_$index \$&miss$index\"" \
            "if slope le 0 or abs(miss$index) gt $miss or abs(stepped) gt $miss" \
            "echo \"offset failed: copy $index off balance, VOUT \$&miss$index V and \$&stepped V from VDD/2, slope \$&slope A/K\"" \
            "end"
    }
    lappend lines "destroy all" "echo \"sizer end\"" ".endc" ".end"
    return [join $lines \n]\n
}

# One copy with the bench's fixed sink of zero_code x ilsb, balanced by
# stepping dtemp: steps that double from 0 K until VOUT crosses VDD/2, then
# regula falsi (Illinois) to within 1 uV. Q1 alone is stepped, as in the
# servo deck, or with split 1 Q1 by +dT/2 and Q2 by -dT/2, as in the dc bench.
proc offset::search_deck {front corner seed {split 0}} {
    variable search_limit
    set vdd [dict get [spice::corner $corner] vdd]
    set mid [number [expr {$vdd / 2.0}]]
    set lines [header $front $corner $seed "sizer offset search, $corner, seed $seed"]
    lappend lines {*}[copy $front 1 0 0 $vdd]

    set q1 [expr {$split ? "at / 2" : "at"}]
    lappend lines ".control" "option klu pivrel=1e-2" \
        "set q1_units = ( [units $front 1] )" \
        "set q2_units = ( [units $front 1 2] )" \
        "let at = 0" "let f = 0" "let best = 1" "let found = 0" \
        "let near = 0" "let fnear = 0" "let sign = 1" "let distance = 0.05" \
        "let low = 0" "let high = 0" "let flow = 0" "let fhigh = 0" "let side = 0" \
        "let state = 0" "let ops = 0"

    # State 0 is the first point, 1 bracketing, 2 bracketed, 3 found and 4
    # out of range or over the iteration cap.
    lappend lines "while state lt 3" \
        "foreach unit \$q1_units" "alter \$unit dtemp = $q1" "end"
    if {$split} {
        lappend lines "foreach unit \$q2_units" "alter \$unit dtemp = -at / 2" "end"
    }
    lappend lines "op" "let f = v(vout1) - $mid" "destroy all" "let ops = ops + 1" \
        "if abs(f) lt best" "let best = abs(f)" "let found = at" "end" \
        "if abs(f) lt 1e-6" "let state = 3" "break" "end" \
        "if ops gt 60" "let state = 4" "break" "end" \
        "if state eq 1" \
        "if f * fnear lt 0" \
        "let low = sign gt 0 ? near : at" "let flow = sign gt 0 ? fnear : f" \
        "let high = sign gt 0 ? at : near" "let fhigh = sign gt 0 ? f : fnear" \
        "let state = 2" \
        "else" \
        "if distance ge $search_limit" "let state = 4" "break" "end" \
        "let near = at" "let fnear = f" "let distance = 2 * distance" "let at = sign * distance" \
        "end" \
        "else" \
        "if state eq 2" \
        "if f gt 0" \
        "let high = at" "let fhigh = f" "if side eq 1" "let flow = flow / 2" "end" "let side = 1" \
        "else" \
        "let low = at" "let flow = f" "if side eq -1" "let fhigh = fhigh / 2" "end" "let side = -1" \
        "end" \
        "end" \
        "end" \
        "if state eq 0" \
        "let sign = f gt 0 ? -1 : 1" "let near = at" "let fnear = f" "let at = sign * distance" "let state = 1" \
        "end" \
        "if state eq 2" \
        "if high - low lt 1e-7" "let state = 3" "break" "end" \
        "let at = high - fhigh * (high - low) / (fhigh - flow)" \
        "end" \
        "end"

    lappend lines "if state eq 3" \
        "echo \"figure search_1 \$&found\"" "echo \"figure search_ops \$&ops\"" \
        "else" \
        "echo \"offset failed: search found no balance within $search_limit K after \$&ops points, closest \$&best V at \$&found K\"" \
        "end" \
        "echo \"sizer end\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc offset::failures {output run} {
    set failed [regexp -all -inline -line {^offset failed: .*$} $output]
    if {[llength $failed]} {
        error "offset: $run reported [join $failed {; }]"
    }
}

proc offset::figures {output samples {run deck}} {
    failures $output $run
    set names {}
    for {set index 1} {$index <= $samples} {incr index} {
        lappend names offset_$index
    }
    set found [spice::figures $output $names $run]
    return [lmap name $names {dict get $found $name}]
}

proc offset::search_figure {output {run search}} {
    failures $output $run
    return [dict get [spice::figures $output search_1 $run] search_1]
}

proc offset::statistics {offsets} {
    set count [llength $offsets]
    if {$count < 2} {
        error "offset: statistics need at least two offsets, not $count"
    }
    set sum 0.0
    foreach value $offsets {
        if {![string is double -strict $value]} {
            error "offset: '$value' is not an offset"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $offsets {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] count $count]
}

# Decks of at most per_deck copies, seeded seed, seed + 1 and so on, so that
# a run repeats whatever the number of parallel jobs. A deck's time grows
# faster than its copy count: 40 copies of the 48-unit front end took 77 s at
# tt in one deck and 26 s as 40 decks of one, so keep per_deck small and let
# spice::jobs run the decks side by side.
proc offset::run {root front corner samples seed per_deck} {
    if {![string is integer -strict $per_deck] || $per_deck < 1} {
        error "offset: copies per deck '$per_deck' is not a whole number of at least one"
    }
    set decks [dict create]
    set counts [dict create]
    set left $samples
    while {$left > 0} {
        set count [expr {min($left, $per_deck)}]
        set name ${corner}_seed_$seed
        dict set decks $name [deck $front $corner $count $seed]
        dict set counts $name $count
        incr left -$count
        incr seed
    }
    set outputs [spice::batch $root $decks]
    set offsets {}
    dict for {name count} $counts {
        lappend offsets {*}[figures [dict get $outputs $name] $count $name]
    }
    return $offsets
}
