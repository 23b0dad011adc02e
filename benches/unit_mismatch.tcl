if {[llength $argv] != 6} {
    puts stderr "usage: tclsh benches/unit_mismatch.tcl FOLDER W L REFERENCE_UNITS CORNER SEED"
    exit 2
}
lassign $argv folder w l reference corner seed
set corners {tt {tt 27} slow_hot {ss 125} fast_cold {ff -40}}
if {![dict exists $corners $corner]} {
    puts stderr "unit_mismatch: no corner '$corner'"
    exit 2
}
lassign [dict get $corners $corner] process temperature
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set outputs 200

# One diode of reference_units units at 1 uA drives 200 output units, each
# drain held at 2.0 V. The kit draws every instance's mismatch from the seed.
set lines [list "dac unit mismatch, $w um / $l um, $corner" \
    ".lib [file join $models cornerMOShv.lib] mos_${process}_mismatch" \
    ".temp $temperature" ".option seed=$seed" "iref 0 gate 1u"]
for {set index 1} {$index <= $reference} {incr index} {
    lappend lines "xr$index gate gate 0 0 sg13_hv_nmos w=${w}u l=${l}u"
}
for {set index 1} {$index <= $outputs} {incr index} {
    lappend lines "vd$index d$index 0 2.0" "xo$index d$index gate 0 0 sg13_hv_nmos w=${w}u l=${l}u"
}
lappend lines ".control" "op"
for {set index 1} {$index <= $outputs} {incr index} {
    lappend lines "let unit = -i(vd$index)" "echo \"unit \$&unit\""
}
lappend lines ".endc" ".end"

file mkdir $folder
set deck [file join $folder unit_${corner}_$seed.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
set env(PDK) ihp-sg13g2
cd $folder
if {[catch {exec ngspice -b [file tail $deck] 2>@1} output]} {
    puts stderr "unit_mismatch: ngspice failed on $deck"
    exit 1
}

set currents {}
foreach {-> value} [regexp -all -inline -line {^unit (\S+)$} $output] {
    if {![string is double -strict $value]} {
        puts stderr "unit_mismatch: '$value' is not a current"
        exit 1
    }
    lappend currents $value
}
if {[llength $currents] != $outputs} {
    puts stderr "unit_mismatch: ngspice printed [llength $currents] of $outputs unit currents"
    exit 1
}
set mean [expr {[tcl::mathop::+ {*}$currents] / $outputs}]
set square 0.0
foreach current $currents {
    set square [expr {$square + ($current - $mean) ** 2}]
}
set sigma [expr {sqrt($square / ($outputs - 1)) / $mean}]
puts "$corner ${w}/${l} seed $seed: mean [format %.4f [expr {1e9 * $mean}]] nA, sigma [format %.3f [expr {100 * $sigma}]] %"
