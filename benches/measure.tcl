namespace eval measure {}

# Reads a table that ngspice's wrdata wrote with wr_vecnames and
# wr_singlescale set, and returns a dict of column name -> values.
proc measure::table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} {
        error "$path has no column names"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path names a column twice"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $number has [llength $values] values for [llength $names] columns"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $number holds '$value', which is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {$number < 3} {
        error "$path holds fewer than two rows"
    }
    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "the data has no column $name"
    }
    return [dict get $table $name]
}

# Time from start until the waveform enters the band about final for the
# last time before stop. The entry is interpolated between the last sample
# outside the band and the next one. A waveform that is not inside the band
# for the last tenth of the window has not settled, which is an error.
proc measure::settle {times values final band start stop} {
    if {$band <= 0} {
        error "settle band $band is not positive"
    }
    set last -1
    set count 0
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        incr count
        set index [expr {$count - 1}]
        lappend window [list $time $value]
        if {abs($value - $final) > $band} {
            set last $index
        }
    }
    if {$count < 2} {
        error "fewer than two samples between $start s and $stop s"
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == $count - 1} {
        lassign [lindex $window end] time value
        error "not settled: [format %.4g [expr {$value - $final}]] V from the final value at [format %.4g $time] s, beyond the band of $band V"
    }
    lassign [lindex $window $last] t1 v1
    lassign [lindex $window [expr {$last + 1}]] t2 v2
    set edge [expr {$v1 > $final ? $final + $band : $final - $band}]
    set entry [expr {$t1 + ($edge - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
    if {$entry > $stop - ($stop - $start) / 10.0} {
        error "not settled: the waveform left the band of $band V at [format %.4g $t1] s, within the last tenth of the window"
    }
    return [expr {$entry - $start}]
}

# 10 % to 90 % rise time of a step that starts at start, from the value at
# start to the last value. A falling, missing or unsettled step is an error.
proc measure::rise {times values start} {
    set before {}
    set after {}
    foreach time $times value $values {
        if {$time <= $start} {
            set before $value
        } else {
            lappend after [list $time $value]
        }
    }
    if {$before eq "" || [llength $after] < 2} {
        error "no samples on both sides of the step at $start s"
    }
    lassign [lindex $after end] stop end
    set height [expr {$end - $before}]
    if {$height <= 0} {
        error "the waveform falls by [format %.4g [expr {-$height}]] V after the step, where a rise was expected"
    }

    # The last tenth of the run must be flat within 1 % of the step, or the
    # step height, and with it the rise time, would be taken short.
    set tail [expr {$stop - ($stop - $start) / 10.0}]
    foreach sample $after {
        lassign $sample time value
        if {$time >= $tail && abs($value - $end) > 0.01 * $height} {
            error "the step has not settled by the end of the run, [format %.4g [expr {$end - $value}]] V short at [format %.4g $time] s"
        }
    }
    set crossings {}
    foreach fraction {0.1 0.9} {
        set level [expr {$before + $fraction * $height}]
        set previous [list $start $before]
        set found {}
        foreach sample $after {
            lassign $previous t1 v1
            lassign $sample t2 v2
            if {$v1 < $level && $v2 >= $level} {
                set found [expr {$t1 + ($level - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
                break
            }
            set previous $sample
        }
        if {$found eq ""} {
            error "the waveform never crosses [expr {round($fraction * 100)}] % of its step"
        }
        lappend crossings $found
    }
    lassign $crossings low high
    return [expr {$high - $low}]
}

# Integral of a power spectral density over frequency. Each interval is
# taken as a power law through its two end points, which is exact for a
# flat and for a 1/f spectrum on any frequency grid.
proc measure::integrate {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "a spectrum needs two or more frequencies, each with one density"
    }
    set total 0.0
    set f1 {}
    foreach f2 $frequencies s2 $densities {
        if {$f2 <= 0 || $s2 < 0} {
            error "spectrum point $f2 Hz, $s2 is not a positive frequency with a density of zero or more"
        }
        if {$f1 ne ""} {
            if {$f2 <= $f1} {
                error "the frequencies do not rise at $f2 Hz"
            }
            if {$s1 == 0 || $s2 == 0} {
                set total [expr {$total + ($s1 + $s2) / 2.0 * ($f2 - $f1)}]
            } else {
                set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
                if {abs($slope + 1) < 1e-9} {
                    set total [expr {$total + $s1 * $f1 * log($f2 / $f1)}]
                } else {
                    set total [expr {$total + $s1 * $f1 / ($slope + 1) * (pow($f2 / $f1, $slope + 1) - 1)}]
                }
            }
        }
        set f1 $f2
        set s1 $s2
    }
    return $total
}

# first time at which the waveform reaches level from below, interpolated
proc measure::reaching {times values level} {
    set previous {}
    foreach time $times value $values {
        if {$value >= $level} {
            if {$previous eq ""} {
                error "the waveform starts at or above $level"
            }
            lassign $previous t1 v1
            return [expr {$t1 + ($level - $v1) * ($time - $t1) / ($value - $v1)}]
        }
        set previous [list $time $value]
    }
    error "the waveform never reaches $level"
}

# largest value over the columns of every npn13G2 unit
proc measure::largest {table names} {
    if {![llength $names]} {
        error "no columns to take the largest value of"
    }
    set result {}
    foreach name $names {
        foreach value [column $table $name] {
            if {$result eq "" || $value > $result} {
                set result $value
            }
        }
    }
    return $result
}
