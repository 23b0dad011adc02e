namespace eval equations {
    variable paper 40.0
}

# The review's Equations 18 to 21 (Section 4.2) for a thermal transconductance
# of s nA/K per uA of I_Q. The paper's tail current is its I_BIAS and each
# transducer carries half of it, so I_Q = I_BIAS / 2.
proc equations::solve {s resolution range_target} {
    foreach {name value} [list s $s resolution $resolution range_target $range_target] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizer: equations need a positive $name, not '$value'"
        }
    }
    set lsb [expr {$resolution * $s / 2.0}]
    set full_scale [expr {$range_target * $s / 2.0}]
    set codes [expr {$full_scale / $lsb}]
    set bits [expr {int(ceil(log($codes) / log(2) - 1e-9))}]
    return [dict create lsb_na_per_ua $lsb full_scale_na_per_ua $full_scale \
        codes $codes bits $bits full_scale_ratio [expr {$full_scale / 1000.0}]]
}
