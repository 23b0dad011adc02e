source [file join [file dirname [file normalize [info script]]] run.tcl]

set output [run::deck $argv]
set down [run::echoed $output step_down]
set up [run::echoed $output step_up]
set stop [run::echoed $output run_time]

set settles {}
set largest {}
foreach code [run::codes $output] {
    lassign [run::point $output $code] supply final sensitivity
    set low [run::echoed $output "code $code low"]
    set band [expr {0.01 * $sensitivity}]
    if {[catch {
        set table [measure::table supply_step_$code.txt]
        set times [measure::column $table time]
        set out [measure::column $table v(vout)]
        set after_down [measure::settle $times $out $low $band $down $up]
        set after_up [measure::settle $times $out $final $band $up $stop]
        set vce [measure::largest $table [run::vce_columns]]
    } message]} {
        run::fail "code $code: $message"
    }
    set settle [expr {max($after_down, $after_up)}]
    puts "supply_step: code $code settle_down_us [format %.4g [expr {1e6 * $after_down}]] settle_up_us [format %.4g [expr {1e6 * $after_up}]] vce_max_v [format %.4g $vce]"
    lappend settles $settle
    lappend largest $vce
}
run::figure settle_us [expr {1e6 * [tcl::mathfunc::max {*}$settles]}]
run::figure vce_max_v [tcl::mathfunc::max {*}$largest]
