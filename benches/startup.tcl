source [file join [file dirname [file normalize [info script]]] run.tcl]

set output [run::deck $argv]
set stop [run::echoed $output run_time]

set settles {}
set largest {}
foreach code [run::codes $output] {
    lassign [run::point $output $code] supply final sensitivity
    if {[catch {
        set table [measure::table startup_$code.txt]
        set times [measure::column $table time]
        set start [measure::reaching $times [measure::column $table v(vdd)] [expr {0.9 * $supply}]]
        set settle [measure::settle $times [measure::column $table v(vout)] $final [expr {0.01 * $sensitivity}] $start $stop]
        set vce [measure::largest $table [run::vce_columns]]
    } message]} {
        run::fail "code $code: $message"
    }
    puts "startup: code $code settle_us [format %.4g [expr {1e6 * $settle}]] vce_max_v [format %.4g $vce]"
    lappend settles $settle
    lappend largest $vce
}
run::figure settle_us [expr {1e6 * [tcl::mathfunc::max {*}$settles]}]
run::figure vce_max_v [tcl::mathfunc::max {*}$largest]
