source [file join [file dirname [file normalize [info script]]] run.tcl]

set output [run::deck $argv]
set start [run::echoed $output step_at]

set widths {}
foreach code [run::codes $output] {
    if {[catch {
        set table [measure::table ac_$code.txt]
        measure::rise [measure::column $table time] [measure::column $table v(vout)] $start
    } rise]} {
        run::fail "code $code: $rise"
    }
    set width [expr {0.35 / $rise / 1e3}]
    puts "ac: code $code rise_us [format %.4g [expr {$rise * 1e6}]] bw_khz [format %.4g $width]"
    lappend widths $width
}
run::figure bw_khz [tcl::mathfunc::min {*}$widths]
