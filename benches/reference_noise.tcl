source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/reference_noise.tcl SPECTRUM"
    exit 2
}
if {[catch {
    set table [measure::table [lindex $argv 0]]
    set frequencies [measure::column $table frequency]
    set densities [measure::column $table onoise_spectrum]
    set power [measure::integrate $frequencies [lmap value $densities {expr {$value * $value}}]]
} message]} {
    puts stderr "reference_noise: $message"
    exit 1
}
set white [expr {[lindex $densities end] * sqrt([lindex $frequencies end] - [lindex $frequencies 0])}]
puts "rms [format %.4g [expr {1e12 * sqrt($power)}]] pA, white part alone [format %.4g [expr {1e12 * $white}]] pA"
