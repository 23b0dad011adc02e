namespace eval spice {
    variable errors {(?in)^\s*(error|fatal)\y|no such (device|variable|vector)|simulation\(s\) aborted|timestep too small|could not find|cannot compute|is not available|gmin stepping failed|source stepping failed}
    variable jobs 2
    variable corners {
        tt {mos mos_tt res res_typ hbt hbt_typ temperature 27 vdd 3.3}
        slow_hot {mos mos_ss res res_wcs hbt hbt_wcs temperature 125 vdd 3.0}
        fast_cold {mos mos_ff res res_bcs hbt hbt_bcs temperature -40 vdd 3.6}
    }
    variable limit 900
    variable running 0
    variable results
}

proc spice::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "sizer: no corner '$name', only [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

proc spice::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "sizer: PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory [file join $folder models]]} {
        error "sizer: no ngspice models of ihp-sg13g2 under PDK_ROOT '$env(PDK_ROOT)'"
    }
    return $folder
}

# Writes each deck into a run folder of its own with the kit's .spiceinit,
# runs up to jobs of them at a time, one ngspice thread each, and returns a
# dict of name to ngspice's output. Any failed run, ngspice error or missing
# end marker fails the whole batch with the run's name.
proc spice::batch {root decks} {
    variable jobs
    variable limit
    variable running
    variable results
    global env

    set kit [slurp [file join [models] .spiceinit]]
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    array unset results
    set queue {}
    dict for {name text} $decks {
        set folder [file join $root $name]
        file delete -force $folder
        file mkdir $folder
        # transient fallback of an operating point off, as in benches/run.tcl
        spill [file join $folder .spiceinit] "$kit\nset num_threads=1\noptran 1 1 1 0 0 0\n"
        spill [file join $folder deck.sp] $text
        lappend queue $name $folder
    }

    set running 0
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue name folder]
            # A run that hangs is stopped after limit seconds and fails, which
            # happened once in a first operating point at hbt_typ and 125 C.
            set pipe [open |[list sh -c {cd "$1" && exec timeout "$2" ngspice -b deck.sp 2>stderr.txt} sh $folder $limit] r]
            fconfigure $pipe -blocking 0
            set results($name) ""
            fileevent $pipe readable [list spice::collect $pipe $name $folder]
            incr running
        }
        vwait spice::running
    }

    set outputs [dict create]
    set failures {}
    dict for {name text} $decks {
        set output $results($name)
        if {[string match "failed:*" $output]} {
            lappend failures "$name ([string range $output 8 end])"
            continue
        }
        dict set outputs $name [string range $output 3 end]
    }
    if {[llength $failures]} {
        error "sizer: ngspice failed on [join $failures {; }] under $root"
    }
    return $outputs
}

proc spice::collect {pipe name folder} {
    variable running
    variable results
    variable errors

    append results($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set output $results($name)
    set messages ""
    catch {set messages [slurp [file join $folder stderr.txt]]}
    spill [file join $folder ngspice.log] $output
    if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
        set results($name) "failed: no end within $spice::limit s"
    } elseif {$status} {
        set results($name) "failed: exit status, see [file join $folder ngspice.log] and stderr.txt"
    } elseif {[regexp $errors "$output\n$messages" line]} {
        set results($name) "failed: ngspice reported '[string trim $line]'"
    } elseif {![regexp -line {^sizer end$} $output]} {
        set results($name) "failed: the deck ended before its end marker"
    } else {
        set results($name) "ok:$output"
    }
    incr running -1
}

# The figures a deck printed as "figure NAME VALUE". Every name asked for
# must appear once with a number, or the read fails.
proc spice::figures {output names {run deck}} {
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^figure (\S+) (.*)$} $output] {
        if {[dict exists $found $name]} {
            error "sizer: $run printed figure '$name' twice"
        }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "sizer: $run printed '$value' for figure '$name', which is not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "sizer: $run did not print figure '$name'"
        }
    }
    return $found
}
