source [file join [file dirname [file normalize [info script]]] field.tcl]

namespace eval centres {
    # A MOS or rppd device is placed at the layout entry whose centre lies
    # this close to its channel's centre, in um.
    variable tolerance 0.25
    variable bucket 2.0
}

# Devices of a Magic extraction, from its "scale" line and its "device"
# lines. Returns a dict of key -> {model x y}, x and y in um at the lower
# left of the device's identifying tile. The key is the model and the
# sorted names of the terminals, which the netlist written from the same
# extraction shares. An rsubckt device lists its substrate and its own
# node before its two terminals, and only the terminals go into the key.
proc centres::extracted {path} {
    if {[catch {open $path r} handle]} {
        error "centres: cannot read '$path'"
    }
    set text [read $handle]
    close $handle
    if {![regexp -line {^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text -> resistance capacitance length]
            || ![field::number $length] || !($length > 0)} {
        error "centres: '$path' has no 'scale' line with a length unit"
    }

    # The length scale counts hundredths of a micron.
    set unit [expr {$length / 100.0}]
    set devices [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match device* $line]} {
            continue
        }
        if {![regexp {^device\s+(msubckt|rsubckt)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s} $line -> kind model x y]} {
            error "centres: line $number of '$path' is no subcircuit device: '$line'"
        }
        set names [lmap {-> name} [regexp -all -inline {"([^"]*)"} $line] {string tolower $name}]
        if {$kind eq "rsubckt"} {
            set names [lrange $names 2 end]
        }
        if {[llength $names] < 2} {
            error "centres: line $number of '$path' names [llength $names] terminals"
        }
        set key [join [list [string tolower $model] {*}[lsort $names]] " "]
        if {[dict exists $devices $key]} {
            error "centres: two devices of '$path' are $key"
        }
        dict set devices $key [list [string tolower $model] [expr {$x * $unit}] [expr {$y * $unit}]]
    }
    if {![dict size $devices]} {
        error "centres: '$path' has no device"
    }
    return $devices
}

# Instances of a netlist written from the extraction, as a dict of name ->
# {model nodes parameters}, with names, nodes and models in lower case.
proc centres::instances {path} {
    if {[catch {open $path r} handle]} {
        error "centres: cannot read '$path'"
    }
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set instances [dict create]
    foreach line [split $text \n] {
        if {![string match {[xX]*} $line]} {
            continue
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange [regexp -all -inline {\S+} [string tolower $line]] 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] < 3} {
            error "centres: '[string trim $line]' has no terminals and model"
        }
        dict set instances [string tolower [lindex [split $line] 0]] [list [lindex $nodes end] [lrange $nodes 0 end-1] $parameters]
    }
    if {![dict size $instances]} {
        error "centres: '$path' has no instance"
    }
    return $instances
}

# a length such as 0.5u or 70n in um
proc centres::length {value} {
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[munp]?)$} [string tolower $value] -> number suffix]} {
        error "centres: '$value' is no length"
    }
    set factor [dict get {"" 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6 meg 1e12} $suffix]
    return [expr {$number * $factor}]
}

# Placed centre of every instance, in um from the block's lower-left
# corner, as a dict of name -> {x y model}. A MOS or rppd instance takes the
# placement entry nearest its channel's centre, in either orientation, and
# no entry is taken twice. An npn13G2 has no entry of its own, since the
# placements name its quad, and takes the centre of its emitter from the
# extraction, the units being placed unrotated.
proc centres::assign {instances devices width height places origin} {
    variable tolerance
    variable bucket
    lassign $origin ox oy

    # entries by bucket, in layout coordinates
    set grid [dict create]
    dict for {name place} $places {
        lassign $place x y
        set x [expr {$x + $ox}]
        set y [expr {$y + $oy}]
        dict lappend grid [expr {int(floor($x / $bucket))}],[expr {int(floor($y / $bucket))}] [list $name $x $y]
    }

    set result [dict create]
    set taken [dict create]
    dict for {instance entry} $instances {
        lassign $entry model nodes parameters
        if {[dict exists $devices [join [list $model {*}[lsort $nodes]] " "]]} {
            set key [join [list $model {*}[lsort $nodes]] " "]
        } else {
            set key [join [list $model {*}[lsort [lrange $nodes 0 1]]] " "]
        }
        if {![dict exists $devices $key]} {
            error "centres: the extracted netlist's $instance ($model) has no device in the extraction"
        }
        lassign [dict get $devices $key] -> x y

        if {$model eq "npn13g2"} {
            foreach name {le we} {
                if {![dict exists $parameters $name]} {
                    error "centres: the extracted device $instance has no $name"
                }
            }
            set centre [list [expr {$x + [length [dict get $parameters le]] / 2}] \
                [expr {$y + [length [dict get $parameters we]] / 2}]]
        } else {
            foreach name {l w} {
                if {![dict exists $parameters $name]} {
                    error "centres: the extracted device $instance ($model) has no $name"
                }
            }
            set l [length [dict get $parameters l]]
            set w [length [dict get $parameters w]]
            set best ""
            foreach {dx dy} [list [expr {$l / 2}] [expr {$w / 2}] [expr {$w / 2}] [expr {$l / 2}]] {
                set cx [expr {$x + $dx}]
                set cy [expr {$y + $dy}]
                set column [expr {int(floor($cx / $bucket))}]
                set row [expr {int(floor($cy / $bucket))}]
                foreach i [list [expr {$column - 1}] $column [expr {$column + 1}]] {
                    foreach j [list [expr {$row - 1}] $row [expr {$row + 1}]] {
                        if {![dict exists $grid $i,$j]} {
                            continue
                        }
                        foreach candidate [dict get $grid $i,$j] {
                            lassign $candidate name px py
                            set distance [expr {hypot($px - $cx, $py - $cy)}]
                            if {$best eq "" || $distance < [lindex $best 1]} {
                                set best [list $name $distance $px $py]
                            }
                        }
                    }
                }
            }
            if {$best eq "" || [lindex $best 1] > $tolerance} {
                error "centres: the extracted device $instance ($model at [format %.3f $x] [format %.3f $y] um) has no placement entry within $tolerance um"
            }
            lassign $best name -> px py
            if {[dict exists $taken $name]} {
                error "centres: the extracted devices $instance and [dict get $taken $name] both lie at the placement of $name"
            }
            dict set taken $name $instance
            set centre [list $px $py]
        }

        lassign $centre cx cy
        set bx [expr {$cx - $ox}]
        set by [expr {$cy - $oy}]
        if {$bx < 0 || $bx > $width || $by < 0 || $by > $height} {
            error "centres: the extracted device $instance lies at ([format %.3f $bx], [format %.3f $by]) um, outside the block of $width by $height um"
        }
        dict set result $instance [list $bx $by $model]
    }
    return $result
}

# Instances of NETLIST, signoff's netlist of the cell, paired with those of
# LAYOUT, the netlist that the extraction wrote, as a dict of name -> name.
# Signoff renumbers the instances, writes the npn13G2 units last and names
# each net piece NET__PIECE, so the devices are paired in their order,
# kind by kind, and every pair must agree in model, parameters and nets.
# The npn13G2 units of one net are interchangeable in NETLIST, where they
# share all their terminals, and are paired in their order within each
# collector net.
proc centres::pair {netlist layout} {
    foreach side {netlist layout} {
        set plain_$side {}
        set npn_$side {}
        dict for {name entry} [set $side] {
            if {[lindex $entry 0] eq "npn13g2"} {
                lappend npn_$side $name
            } else {
                lappend plain_$side $name
            }
        }
    }
    foreach kind {plain npn} {
        if {[llength [set ${kind}_netlist]] != [llength [set ${kind}_layout]]} {
            error "centres: the netlist has [llength [set ${kind}_netlist]] [expr {$kind eq {npn} ? {npn13G2 units} : {other instances}}],\
                and the extraction [llength [set ${kind}_layout]]"
        }
    }

    # plain devices in order, learning the net of each extracted piece
    set nets [dict create]
    set result [dict create]
    foreach name $plain_netlist other $plain_layout {
        lassign [dict get $netlist $name] model nodes parameters
        lassign [dict get $layout $other] model_layout nodes_layout parameters_layout
        if {$model ne $model_layout || [llength $nodes] != [llength $nodes_layout]} {
            error "centres: $name is a $model with [llength $nodes] terminals and its extracted device $other a $model_layout with [llength $nodes_layout]"
        }
        dict for {key value} $parameters_layout {
            if {![dict exists $parameters $key] || [dict get $parameters $key] ne $value} {
                error "centres: $name and its extracted device $other differ in $key"
            }
        }
        foreach node $nodes piece $nodes_layout {
            set base [regsub {(\.[a-z]+[0-9]+|#)$} $piece ""]
            set net $node
            if {[regexp {^(.*)__(.*)$} $node -> net written]} {
                if {$written ne [string map {. ""} $piece]} {
                    error "centres: $name has the piece $written where its extracted device $other has $piece"
                }
            }
            if {[dict exists $nets $base] && [dict get $nets $base] ne $net} {
                error "centres: the extracted net $base is both [dict get $nets $base] and $net"
            }
            dict set nets $base $net
        }
        dict set result $name $other
    }

    # npn13G2 units by collector net
    set groups [dict create]
    foreach name $npn_netlist {
        lassign [dict get $netlist $name] model nodes
        set collector [lindex $nodes 0]
        if {[dict exists $groups $collector] && [dict get $groups $collector nodes] ne $nodes} {
            error "centres: the npn13G2 units on $collector do not share their terminals"
        }
        dict set groups $collector nodes $nodes
        dict update groups $collector group {
            dict lappend group netlist $name
        }
    }
    foreach other $npn_layout {
        set piece [lindex [dict get $layout $other] 1 0]
        set base [regsub {(\.[a-z]+[0-9]+|#)$} $piece ""]
        if {![dict exists $nets $base]} {
            error "centres: the collector $piece of $other joins no other device"
        }
        set collector [dict get $nets $base]
        if {![dict exists $groups $collector]} {
            error "centres: $other has its collector on $collector, where the netlist has no npn13G2"
        }
        dict update groups $collector group {
            dict lappend group layout $other
        }
    }
    dict for {collector group} $groups {
        if {![dict exists $group layout] || [llength [dict get $group layout]] != [llength [dict get $group netlist]]} {
            error "centres: the netlist has [llength [dict get $group netlist]] npn13G2 units on $collector, and the extraction\
                [expr {[dict exists $group layout] ? [llength [dict get $group layout]] : 0}]"
        }
        foreach name [dict get $group netlist] other [dict get $group layout] {
            dict set result $name $other
        }
    }
    return $result
}

# Centres of every instance of NETLIST, signoff's netlist of the cell, from
# LAYOUT and EXTRACTION, the netlist and the extraction that it was made
# from, and PLACES, the placement file of the cell. Returns {width height
# centres}.
proc centres::find {netlist layout extraction places} {
    lassign [field::read $places] width height entries origin
    set extracted [instances $layout]
    set placed [assign $extracted [extracted $extraction] $width $height $entries $origin]
    set centres [dict create]
    dict for {name other} [pair [instances $netlist] $extracted] {
        dict set centres $name [dict get $placed $other]
    }
    return [list $width $height $centres]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh benches/centres.tcl NETLIST LAYOUT_NETLIST EXTRACTION PLACES"
        exit 2
    }
    if {[catch {centres::find {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result width height centres
    puts "block $width $height"
    dict for {name centre} $centres {
        puts "$name [format %.4f [lindex $centre 0]] [format %.4f [lindex $centre 1]] [lindex $centre 2]"
    }
}
