source [file join [file dirname [file normalize [info script]]] units.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval run {
    variable benches [file dirname [file normalize [info script]]]
    variable bench [file rootname [file tail $::argv0]]
    variable errors {(?in)^\s*(error|fatal)\y|no such (device|variable|vector)|simulation\(s\) aborted|timestep too small|could not find|cannot compute|is not available}
    variable units {}
}

proc run::fail {message} {
    variable bench
    puts stderr "$bench bench: $message"
    exit 1
}

proc run::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc run::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Composes the deck with signoff's header and netlist in SIGNOFF_DIR, runs
# ngspice there and returns what it printed. An ngspice error, a missing
# end of run, a failed run or a code that did not balance ends the bench.
# Options: netlist, a netlist to include in place of SIGNOFF_NETLIST, and
# units 0 for a cell without transducer units.
proc run::deck {arguments {options {}}} {
    variable benches
    variable errors
    variable units
    global env

    if {[llength $arguments] != 2} {
        fail "usage: tclsh [file join benches [file tail $::argv0]] DECK CELL"
    }
    lassign $arguments deck cell
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; signoff runs this bench as a command"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header [slurp $env(SIGNOFF_HEADER)]
    set options [dict merge [dict create netlist $env(SIGNOFF_NETLIST) units 1] $options]

    # units of the netlist under test
    set units {{} {}}
    if {[dict get $options units] && [catch {units::find $env(SIGNOFF_NETLIST) $cell xdut} units]} {
        fail $units
    }

    # control scripts beside the deck, with this netlist's unit names
    foreach script [glob -directory $benches *.sp] {
        file copy -force $script $folder
    }
    spill [file join $folder pa_aging_units.sp] "* written by benches/[file tail $::argv0] from $env(SIGNOFF_NETLIST)\n[units::lists {*}$units]\n"
    set sample [sample $header]
    spill [file join $folder bench_run.sp] "* written by benches/[file tail $::argv0] from signoff's header\nlet mismatch_sample = $sample\n"
    # The last fallback of an operating point, a transient of 10 us from
    # zero, hands back the state at its end, far from DC for a front end that
    # settles in hundreds of microseconds. It is switched off, so that such a
    # point fails instead.
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    spill [file join $folder .spiceinit] "[slurp $kit]\nset num_threads=1\noptran 1 1 1 0 0 0\n"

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
    set live [file join $folder live_[file tail [dict get $options netlist]]]
    spill $live [live [slurp [dict get $options netlist]]]
    set text [join [list [lindex $lines 0] $header ".include $live" {*}$body] \n]
    set composed [file join $folder [file tail $deck]]
    spill $composed "$text\n"

    # run
    # ngspice's messages are kept apart from what the deck prints. Through one
    # pipe, a message could land inside a printed line, the two streams being
    # buffered differently.
    set env(PDK) ihp-sg13g2
    cd $folder
    set status [catch {exec ngspice -b $composed 2> ngspice_messages.log} output]
    set messages [slurp ngspice_messages.log]
    spill [file join $folder ngspice.log] "$output\n$messages"
    puts $output
    puts -nonewline $messages
    if {$status} {
        fail "ngspice failed on $composed"
    }
    if {[regexp $errors "$output\n[solved_again $output $messages]" line]} {
        fail "ngspice reported '[string trim $line]' on $composed"
    }
    if {![regexp -line {^ops = } $output]} {
        fail "ngspice ended before the bench printed its operation count"
    }
    refuse_failures $output
    return $output
}

# ngspice's messages without those of operating points that failed and that
# the deck then solved again (benches/dc_point.sp). They are taken out only
# when the deck printed as many second solutions as ngspice aborted
# operating points.
proc run::solved_again {output messages} {
    set aborted [regexp -all -line {^op simulation\(s\) aborted$} $messages]
    set again [regexp -all -line {^point: operating point solved again } $output]
    if {$aborted != $again} {
        fail "ngspice aborted $aborted operating points and the deck solved $again of them again"
    }
    if {!$aborted} {
        return $messages
    }
    set kept {}
    foreach line [split $messages \n] {
        if {[regexp {^(Warning: (Dynamic gmin|True gmin|source) stepping failed|Error: The operating point could not be simulated successfully\.|\s+Any of the following steps may fail\.!|doAnalyses: Too many iterations without convergence|op simulation\(s\) aborted)$} $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# The netlist without the dummies whose terminals all lie on one net. They
# carry no current, and the transducers' ring of npn13G2 dummies took more
# than half the time of an operating point of the extracted front end.
proc run::live {text} {
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set nodes {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {![string match *=* $word]} {
                lappend nodes [units::net [string tolower $word]]
            }
        }
        if {[string match {[xX]*} $line] && [llength $nodes] >= 3
                && [llength [lsort -unique [lrange $nodes 0 end-1]]] == 1} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# signoff names a mismatch run in the header's first line, "* CORNER sample
# N", with the run's at values after the corner, "* CORNER ibias=2.2u sample N"
proc run::sample {header} {
    return [regexp {^\*\s*\S+(\s+\S+=\S+)*\s+sample\s+[0-9]+} [lindex [split $header \n] 0]]
}

# A value that the deck echoed as "bench: name value" for the script.
proc run::echoed {output name} {
    variable bench
    if {![regexp -line "^$bench: $name (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        fail "the deck printed no '$bench: $name' value"
    }
    return $value
}

# codes that the deck measured, from its "bench: code N" lines
proc run::codes {output} {
    variable bench
    set codes {}
    foreach {-> code} [regexp -all -inline -line "^$bench: code (\\S+)(?: |\$)" $output] {
        if {$code ni $codes} {
            lappend codes $code
        }
    }
    if {![llength $codes]} {
        fail "the deck measured no code"
    }
    return $codes
}

# A code that did not balance leaves its figures out, so the bench fails.
proc run::refuse_failures {output} {
    variable bench
    if {[regexp -line "^$bench failed: .*\$" $output line]} {
        fail "the deck printed '$line'"
    }
}

# supply, VOUT and sensitivity at the balance of a code, as the deck echoed them
proc run::point {output code} {
    variable bench
    set pattern "^$bench: code $code supply (\\S+) final (\\S+) sensitivity (\\S+)\$"
    if {![regexp -line $pattern $output -> supply final sensitivity]} {
        fail "the deck printed no balance point for code $code"
    }
    foreach value [list $supply $final $sensitivity] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "code $code has a balance point of $supply V, $final V and $sensitivity V/K, which are not all positive"
        }
    }
    return [list $supply $final $sensitivity]
}

# one VCE column for each npn13G2 unit of the netlist, as unit_vce.sp names them
proc run::vce_columns {} {
    variable units
    set names {}
    set index 0
    foreach unit [concat {*}$units] {
        lappend names vce_[incr index]
    }
    return $names
}

proc run::figure {name value} {
    puts "$name = [format %.6g $value]"
}
