namespace eval sbjt {
    variable currents {0.25e-6 0.5e-6 1e-6 2e-6 4e-6}
    variable corners {hbt_typ res_typ hbt_bcs res_bcs hbt_wcs res_wcs}
    variable temperatures {-40 27 125}
    variable ends {0.9 1.0 1.1}
    variable small 0.05
    variable base 1.5
    variable drop 0.3
    variable width 1.5
}

# sheet resistance of rppd in the kit's typical library
proc sbjt::sheet {} {
    set path [file join [spice::models] models cornerRES.lib]
    set text [spice::slurp $path]
    if {![regexp -nocase {\n\.lib\s+res_typ\s*\n((?:[^\n]*\n)*?)\.endl} $text -> section]
        || ![regexp -nocase -line {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)} $section -> value]
        || ![string is double -strict $value] || $value <= 0} {
        error "sizer: no rppd sheet resistance in the res_typ section of $path"
    }
    return $value
}

# rppd length in um for a resistance, from the kit's model: the body over
# the effective width plus a head resistance of 35 Ohm um / W at each end
proc sbjt::length {resistance {width {}}} {
    if {$width eq ""} {
        set width $sbjt::width
    }
    set w [expr {$width * 1e-6}]
    set body [expr {$resistance - 2 * 35e-6 / $w}]
    if {$body <= 0} {
        error "sizer: a resistance of [format %g $resistance] Ohm is below the two heads of an rppd $width um wide"
    }
    return [expr {$body * ($w + 0.006e-6) / [sheet] * 1e6}]
}

# The pairs of one deck: every listed side current undegenerated and
# degenerated at v_r, and the configuration's own current at each IBIAS
# end with the resistance of its nominal end.
proc sbjt::pairs {values} {
    variable currents
    variable ends
    set own [dict get $values side_current]
    set v_r [dict get $values degeneration]
    set pairs {}
    foreach current [lsort -real -unique [list {*}$currents $own]] {
        lappend pairs [list plain $current 0] [list degenerated $current [expr {$v_r / $current}]]
    }
    foreach end $ends {
        lappend pairs [list end$end [expr {$own * $end}] [expr {$v_r / $own}]]
    }
    return $pairs
}

# One deck at one corner and temperature. Each pair has its bases on one
# source, its collectors held drop above them so that VCE = drop + VBE as in
# the front end, and an ideal tail of twice the side current. Q1 is stepped
# by dtemp, and f = Ic1 - Ic2 is taken at -small, +small, 0 and at the
# configuration's CUT span.
# A side of n identical units in parallel carries I_Q / n in each unit, so
# the deck draws one unit a side at I_Q / n above n R_E and results scales
# its currents by n. Without mismatch this is exact, and it cut a deck of
# 48 units a side from 19 s to about a second.
proc sbjt::deck {values hbt res temperature} {
    variable base
    variable drop
    variable width
    variable small
    set units [dict get $values units_per_side]
    set span [dict get $values cut_span]
    set models [file join [spice::models] models]

    # The direct Newton start of the first operating point hung for minutes
    # at hbt_typ and 125 C, so it is skipped (noopiter).
    set lines [list "sizer pair, $hbt $res $temperature C, one unit a side of $units" \
        ".lib [file join $models cornerHBT.lib] $hbt" \
        ".lib [file join $models cornerRES.lib] $res" \
        ".temp $temperature" ".option gmin=1e-12 noopiter" \
        "vb b 0 $base"]
    set q1 {}
    set index 0
    foreach pair [pairs $values] {
        lassign $pair kind current resistance
        incr index
        lappend lines "* pair $index, $kind, [format %g $current] A a side" \
            "vc1_$index c1_$index 0 [expr {$base + $drop}]" \
            "vc2_$index c2_$index 0 [expr {$base + $drop}]" \
            "itail_$index t_$index 0 [expr {2.0 * $current / $units}]" \
            "xq1_$index c1_$index b e1_$index 0 npn13G2 Nx=1" \
            "xq2_$index c2_$index b e2_$index 0 npn13G2 Nx=1"
        lappend q1 q.xq1_$index.qnpn13g2
        if {$resistance > 0} {
            set l [format %.4f [length [expr {$resistance * $units}]]]
            lappend lines "xre1_$index e1_$index t_$index 0 rppd w=${width}u l=${l}u" \
                "xre2_$index e2_$index t_$index 0 rppd w=${width}u l=${l}u"
        } else {
            lappend lines "re1_$index e1_$index t_$index 1e-3" "re2_$index e2_$index t_$index 1e-3"
        }
    }

    lappend lines ".control"
    set step 0
    foreach dt [list -$small $small 0 $span] {
        incr step
        foreach unit $q1 {
            lappend lines "alter $unit dtemp = $dt"
        }
        lappend lines "op"
        for {set pair 1} {$pair <= $index} {incr pair} {
            lappend lines "let f = i(vc2_$pair) - i(vc1_$pair)" "echo \"figure f${step}_$pair \$&f\""
            if {$dt == 0} {
                lappend lines "let vbe = v(b) - v(e2_$pair)" "echo \"figure vbe_$pair \$&vbe\"" \
                    "let vr = v(e2_$pair) - v(t_$pair)" "echo \"figure vr_$pair \$&vr\""
            }
        }
        lappend lines "destroy all"
    }
    lappend lines "echo \"sizer end\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Thermal transconductances of every pair of one deck's output. Small-signal
# is the central difference about 0 K, large-signal the balance of the two
# currents at 0 K and at the CUT span.
proc sbjt::results {output values run} {
    variable small
    set pairs [pairs $values]
    set span [dict get $values cut_span]
    set units [dict get $values units_per_side]
    set names {}
    for {set index 1} {$index <= [llength $pairs]} {incr index} {
        lappend names f1_$index f2_$index f3_$index f4_$index vbe_$index vr_$index
    }
    set figures [spice::figures $output $names $run]
    set results {}
    set index 0
    foreach pair $pairs {
        incr index
        lassign $pair kind current resistance
        dict with figures {}
        set small_signal [expr {$units * ([set f2_$index] - [set f1_$index]) / (2 * $small)}]
        set large_signal [expr {$units * ([set f4_$index] - [set f3_$index]) / $span}]
        if {$small_signal <= 0 || $large_signal <= 0} {
            error "sizer: $run gave a thermal transconductance of [format %g $small_signal] A/K small-signal and [format %g $large_signal] A/K large-signal for pair $index, and Ic1 - Ic2 must rise as Q1 heats"
        }
        lappend results [dict create kind $kind current $current resistance $resistance \
            small $small_signal large $large_signal vbe [set vbe_$index] vr [set vr_$index]]
    }
    return $results
}

# VBIC's saturation current goes as T^(XIS/NF) exp(-EA / (NF Vt)) about
# TNOM, so at a fixed collector current dVBE/dT = (VBE - EA - XIS Vt) / T.
proc sbjt::constants {} {
    set path [file join [spice::models] models sg13g2_hbt_mod.lib]
    set text [spice::slurp $path]
    set start [string first ".model npn13G2_NX_vbic" $text]
    if {$start < 0} {
        error "sizer: no model npn13G2_NX_vbic in $path"
    }
    set card [string range $text $start [expr {[string first "\n\n" $text $start] - 1}]]
    set constants {}
    foreach name {ea xis nf} {
        if {![regexp -nocase -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $card -> value] || ![string is double -strict $value]} {
            error "sizer: no number for $name in the npn13G2_NX_vbic card of $path"
        }
        dict set constants $name $value
    }
    return $constants
}

proc sbjt::hand {current vbe vr temperature} {
    set constants [constants]
    set kelvin [expr {$temperature + 273.15}]
    set vt [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set slope [expr {([dict get $constants ea] + [dict get $constants xis] * $vt - $vbe) / $kelvin}]
    return [dict create vt $vt slope $slope \
        s [expr {$current * $slope / ([dict get $constants nf] * $vt + $vr)}] {*}$constants]
}

proc sbjt::pick {pairs kind {current {}}} {
    foreach pair $pairs {
        if {[dict get $pair kind] eq $kind && ($current eq "" || abs([dict get $pair current] - $current) < 1e-12)} {
            return $pair
        }
    }
    error "sizer: no $kind pair[expr {$current eq "" ? "" : " at [format %g $current] A"}] among the results"
}
