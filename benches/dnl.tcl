source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] probes.tcl]
source [file join [file dirname [file normalize [info script]]] weights.tcl]
source [file join [file dirname [file normalize [info script]]] prepared.tcl]
source [file join [file dirname [file normalize [info script]]] raw.tcl]

lassign $argv deck cell
foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        run::fail "$name is not set; signoff runs this bench as a command"
    }
}

# netlist with a probe on every switch
# A mismatch sample merges the gate line GDAC as well. With its mesh of
# wire resistance a fast_cold sample took 118 s against 36 s merged, nearly
# all of it in KLU's factorisations, and the nominal corners measure what
# the line's resistance does to the weights.
set sample [expr {[info exists env(SIGNOFF_HEADER)] && [file readable $env(SIGNOFF_HEADER)]
    && [run::sample [run::slurp $env(SIGNOFF_HEADER)]]}]
if {$sample} {
    set kept {^(bleed|dump|pref|ibias|d[0-9]+|db[0-9]+)$}
} else {
    set kept {^(gdac|bleed|dump|pref|ibias|d[0-9]+|db[0-9]+)$}
}

# The short form weighs the segments at one code, so it drops the decoder
# and ties the switch gates for code 511. The long form steps the code, so
# it keeps the decoder. Each preparation is made once a signoff run.
set long [expr {[file tail [lindex $argv 0]] eq "dnl_long.sp"}]
set options [dict create cell $cell gdac [expr {$sample ? "merged" : "kept"}] decoder [expr {$long ? "kept" : "stripped"}]]
if {[catch {
    set key [prepared::key $env(SIGNOFF_NETLIST) dnl [expr {$long ? "long" : "short"}] $options \
        {dnl.tcl probes.tcl prepared.tcl}]
    set result [prepared::get [prepared::folder $env(SIGNOFF_DIR)] $key {
        set netlist [probes::reduce [run::slurp $env(SIGNOFF_NETLIST)] $kept]
        if {!$long} {
            set netlist [probes::strip $netlist 511]
        }
        probes::insert $netlist $cell
    }]
} result]} {
    run::fail $result
}
lassign $result text probes
set probed [file join $env(SIGNOFF_DIR) dac_probed.spice]
run::spill $probed "$text\n"

set carries [file join $env(SIGNOFF_DIR) carry_currents.txt]
set currents_path [file join $env(SIGNOFF_DIR) dnl_op.raw]
file delete $currents_path $carries

set output [run::deck $argv [dict create netlist $probed units 0]]

# weights, each the sum of its two switch currents
if {[catch {raw::read $currents_path} vectors]} {
    run::fail "the deck wrote no operating point: $vectors"
}
if {[catch {probes::currents $vectors $probes} result]} {
    run::fail $result
}
lassign $result currents bleed
set measured [run::echoed $output "code 511 bleed"]
if {abs($bleed - $measured) > 1e-3 * abs($measured)} {
    run::fail "the BLEED switches carry [format %.6g $bleed] A in all, and BLEED [format %.6g $measured] A"
}

set path [file join $env(SIGNOFF_DIR) weights.txt]
if {[catch {
    weights::write $path $currents
    weights::figures [weights::read $path]
} figures]} {
    run::fail $figures
}

# carry check of the long form
if {[file exists $carries]} {
    set bleeds [dict create]
    foreach {-> code current} [regexp -all -inline -line {^code (\d+)\n\s*dnl_bleed = (\S+)$} [run::slurp $carries]] {
        dict set bleeds $code $current
    }
    set levels [weights::levels [weights::read $path]]
    foreach carry {255 511 767} {
        set high [expr {$carry + 1}]
        if {![dict exists $bleeds $carry] || ![dict exists $bleeds $high]} {
            run::fail "the long form wrote no DAC current at code $carry or $high"
        }
        set composed [expr {([lindex $levels $high] - [lindex $levels $carry]) / [dict get $figures lsb]}]
        set simulated [expr {([dict get $bleeds $high] - [dict get $bleeds $carry]) / [dict get $figures lsb]}]
        puts "dnl: carry $carry to $high composed [format %.5f $composed] LSB simulated [format %.5f $simulated] LSB"
    }
}

puts "dnl: lsb_na [format %.5g [expr {1e9 * [dict get $figures lsb]}]]"
foreach name {dnl_min inl_max carry_max} {
    puts "dnl: $name at code [dict get $figures ${name}_code]"
    run::figure ${name}_lsb [dict get $figures ${name}_lsb]
}
