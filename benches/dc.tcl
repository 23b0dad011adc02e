source [file join [file dirname [file normalize [info script]]] units.tcl]

proc fail {message} {
    puts stderr "dc bench: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[llength $argv] != 2} {
    fail "usage: tclsh benches/dc.tcl DECK CELL"
}
lassign $argv deck cell
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; signoff runs this bench as a command"
    }
}
set benches [file dirname [file normalize [info script]]]
set folder $env(SIGNOFF_DIR)
set header [slurp $env(SIGNOFF_HEADER)]

# units of the netlist under test
if {[catch {units::find $env(SIGNOFF_NETLIST) $cell xdut} sides]} {
    fail $sides
}

# control scripts beside the deck, with this netlist's unit names
foreach script [glob -directory $benches *.sp] {
    file copy -force $script $folder
}
spill [file join $folder pa_aging_units.sp] "* written by benches/dc.tcl from $env(SIGNOFF_NETLIST)\n[units::lists {*}$sides]\n"
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
spill [file join $folder .spiceinit] "[slurp $kit]\nset num_threads=1\n"

# The header's parameters stand, so the deck's own lines for them are dropped.
set given {}
foreach {-> name} [regexp -all -inline -line {^\.param\s+(\w+)\s*=} $header] {
    lappend given [string tolower $name]
}
set lines [split [string trimright [slurp $deck]] \n]
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [string tolower $name] in $given} {
        continue
    }
    lappend body $line
}
set text [join [list [lindex $lines 0] $header ".include $env(SIGNOFF_NETLIST)" {*}$body] \n]
set composed [file join $folder [file tail $deck]]
spill $composed "$text\n"

# run
set env(PDK) ihp-sg13g2
cd $folder
set status [catch {exec ngspice -b $composed 2>@1} output]
spill [file join $folder ngspice.log] "$output\n"
puts $output
if {$status} {
    fail "ngspice failed on $composed"
}
if {![regexp -line {^ops = } $output]} {
    fail "ngspice ended before the bench printed its operation count"
}
