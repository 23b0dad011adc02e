namespace eval compose {
    variable codes 1024
}

# A natural cubic spline through {{x y} ...}, x strictly rising.
proc compose::spline {points} {
    set count [llength $points]
    if {$count < 3} {
        error "compose: a curve needs three points or more, and it has $count"
    }
    set xs {}
    set ys {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "compose: '$point' is not a point {x y}"
        }
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "compose: '$point' is not a point of two numbers"
        }
        if {[llength $xs] && $x <= [lindex $xs end]} {
            error "compose: the curve's x values do not rise at $x"
        }
        lappend xs $x
        lappend ys $y
    }

    # second derivatives by the tridiagonal sweep, zero at both ends
    set last [expr {$count - 1}]
    set second [lrepeat $count 0.0]
    set upper [lrepeat $count 0.0]
    set right [lrepeat $count 0.0]
    for {set index 1} {$index < $last} {incr index} {
        set left [expr {[lindex $xs $index] - [lindex $xs $index-1]}]
        set span [expr {[lindex $xs $index+1] - [lindex $xs $index]}]
        set slope [expr {([lindex $ys $index+1] - [lindex $ys $index]) / $span
            - ([lindex $ys $index] - [lindex $ys $index-1]) / $left}]
        set pivot [expr {2.0 * ($left + $span) - $left * [lindex $upper $index-1]}]
        lset upper $index [expr {$span / $pivot}]
        lset right $index [expr {(6.0 * $slope - $left * [lindex $right $index-1]) / $pivot}]
    }
    for {set index [expr {$last - 1}]} {$index > 0} {incr index -1} {
        lset second $index [expr {[lindex $right $index] - [lindex $upper $index] * [lindex $second $index+1]}]
    }
    return [dict create xs $xs ys $ys second $second]
}

proc compose::value {spline x} {
    set xs [dict get $spline xs]
    set ys [dict get $spline ys]
    set second [dict get $spline second]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "compose: $x lies outside the curve, [lindex $xs 0] to [lindex $xs end]"
    }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] > $x} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set span [expr {[lindex $xs $high] - [lindex $xs $low]}]
    set a [expr {([lindex $xs $high] - $x) / $span}]
    set b [expr {1.0 - $a}]
    return [expr {$a * [lindex $ys $low] + $b * [lindex $ys $high]
        + (($a * $a * $a - $a) * [lindex $second $low] + ($b * $b * $b - $b) * [lindex $second $high]) * $span * $span / 6.0}]
}

# The x in [LOW, HIGH] at which a rising function crosses zero, by
# bisection to 1e-9 of the interval. FUNCTION is a command prefix that
# takes x as its last argument.
proc compose::root {function low high} {
    set at_low [{*}$function $low]
    set at_high [{*}$function $high]
    if {$at_low > 0 || $at_high < 0} {
        error "compose: the function runs from [format %.6g $at_low] to [format %.6g $at_high] over $low to $high, and does not rise through zero"
    }
    set tolerance [expr {1e-9 * ($high - $low)}]
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Step, range and carry DNL from the balances in BALANCES, a dict of code
# and T_bal. The step is the largest over the steps from each code in
# STEPS to the next, and the carry DNL the least over those from each code
# in CARRIES, against the mean step of the whole range.
proc compose::figures {balances steps carries} {
    variable codes
    set top [expr {$codes - 1}]
    foreach code [list 0 $top] {
        if {![dict exists $balances $code]} {
            error "compose: code $code has no balance"
        }
    }
    set range [expr {[dict get $balances $top] - [dict get $balances 0]}]
    if {!($range > 0)} {
        error "compose: the range is [format %.6g $range] K, not positive"
    }
    set mean [expr {$range / $top}]
    set result [dict create range_k $range]
    foreach name {step carry} lower [list $steps $carries] {
        if {![llength $lower]} {
            error "compose: no ${name}s to measure"
        }
        set best ""
        foreach code $lower {
            set next [expr {$code + 1}]
            if {![dict exists $balances $code] || ![dict exists $balances $next]} {
                error "compose: the step from code $code needs the balances of $code and $next"
            }
            set size [expr {[dict get $balances $next] - [dict get $balances $code]}]
            if {$best eq "" || ($name eq "step" ? $size > $best : $size < $best)} {
                set best $size
                set at $code
            }
        }
        if {$name eq "step"} {
            dict set result step_k $best
            dict set result step_code $at
        } else {
            dict set result carry_dnl_min_lsb [expr {$best / $mean - 1.0}]
            dict set result carry_dnl_code $at
        }
    }
    return $result
}

# Codes from which a major carry steps, with BINARY binary bits
proc compose::carries {binary} {
    variable codes
    set result {}
    for {set code [expr {(1 << $binary) - 1}]} {$code < $codes - 1} {incr code [expr {1 << $binary}]} {
        lappend result $code
    }
    return $result
}

# Codes to balance in closed loop: both ends, and both sides of the major
# carries with the largest and smallest current step and with the largest
# and smallest composed temperature step. Returns the codes, the codes from
# which a measured step starts, and the carries picked for each extreme.
proc compose::picks {levels balances binary} {
    variable codes
    set top [expr {$codes - 1}]
    if {[llength $levels] != $codes || [llength $balances] != $codes} {
        error "compose: picks need $codes levels and balances, and have [llength $levels] and [llength $balances]"
    }
    set extremes [dict create]
    foreach code [carries $binary] {
        set current [expr {[lindex $levels $code+1] - [lindex $levels $code]}]
        set step [expr {[lindex $balances $code+1] - [lindex $balances $code]}]
        foreach name {current_max current_min step_max step_min} value [list $current $current $step $step] {
            if {![dict exists $extremes $name]} {
                dict set extremes $name [list $code $value]
                continue
            }
            set best [lindex [dict get $extremes $name] 1]
            if {[string match *max $name] ? $value > $best : $value < $best} {
                dict set extremes $name [list $code $value]
            }
        }
    }
    set picked [list 0 1 [expr {$top - 1}] $top]
    dict for {name entry} $extremes {
        lappend picked [lindex $entry 0] [expr {[lindex $entry 0] + 1}]
    }
    set picked [lsort -integer -unique $picked]
    set lower {}
    foreach code $picked {
        if {$code < $top && ($code + 1) in $picked} {
            lappend lower $code
        }
    }
    return [list $picked $lower [dict map {name entry} $extremes {lindex $entry 0}]]
}

# T_bal from one closed-loop point: the point's temperature DT, where the
# clamp carries CURRENT, less CURRENT over the modelled slope of the clamp
# current. A point further than REACH from the balance that it gives is
# refused, because the slope is only trusted near the point.
proc compose::balance {dt current slope reach} {
    foreach value [list $dt $current $slope $reach] {
        if {![string is double -strict $value]} {
            error "compose: '$dt', '$current', '$slope' and '$reach' are not four numbers"
        }
    }
    if {$slope == 0} {
        error "compose: the clamp current has no slope at $dt K"
    }
    set shift [expr {$current / $slope}]
    if {abs($shift) > $reach} {
        error "compose: the point at $dt K lies [format %.4g [expr {abs($shift)}]] K from its balance, beyond the $reach K within which the slope is trusted"
    }
    return [expr {$dt - $shift}]
}
