source [file join [file dirname [file normalize [info script]]] run.tcl]

set output [run::deck $argv]

set noises {}
foreach code [run::codes $output] {
    lassign [run::point $output $code] supply final sensitivity
    if {[catch {
        set table [measure::table noise_$code.txt]
        set densities [lmap value [measure::column $table onoise_spectrum] {expr {$value * $value}}]
        measure::integrate [measure::column $table frequency] $densities
    } power]} {
        run::fail "code $code: $power"
    }
    set noise [expr {1e3 * sqrt($power) / $sensitivity}]
    puts "noise: code $code output_uv [format %.4g [expr {1e6 * sqrt($power)}]] noise_mk [format %.4g $noise]"
    lappend noises $noise
}
run::figure noise_mk [tcl::mathfunc::max {*}$noises]
