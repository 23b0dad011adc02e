namespace eval prepared {
    variable benches [file dirname [file normalize [info script]]]
}

# sha256 of a file's bytes, or of a text when FILE is empty
proc prepared::digest {file {text ""}} {
    if {[catch {
        if {$file ne ""} {
            set line [exec sha256sum -b $file]
        } else {
            set line [exec sha256sum -b << $text]
        }
    } message]} {
        error "prepared: sha256sum failed: $message"
    }
    if {![regexp {^([0-9a-f]{64})\s} $line -> hash]} {
        error "prepared: sha256sum printed '$line'"
    }
    return $hash
}

# The key of one preparation: the extracted NETLIST's bytes, the bench, the
# form, every preparation option as a dict and the text of SCRIPTS, the
# files under benches/ whose procedures prepare it.
proc prepared::key {netlist bench form options scripts} {
    variable benches
    set parts [list netlist [digest $netlist] bench $bench form $form]
    foreach name [lsort [dict keys $options]] {
        lappend parts option:$name [dict get $options $name]
    }
    foreach script [lsort -unique $scripts] {
        lappend parts script:$script [digest [file join $benches $script]]
    }
    return [digest "" [join $parts \n]]
}

# The folder of prepared netlists of one signoff run, beside its spec and
# faults folders, which signoff empties at the start of every run. A run
# folder outside signoff's tree, spec/BENCH/RUN, keeps its own.
proc prepared::folder {dir} {
    set dir [file normalize $dir]
    if {[file tail [file dirname [file dirname $dir]]] eq "spec"} {
        return [file join [file dirname [file dirname [file dirname $dir]]] prepared]
    }
    return [file join $dir prepared]
}

# A prepared netlist's value from FOLDER, or "" when there is none. A file
# whose header does not name KEY, or whose body does not match the length
# and checksum of its header, is refused and deleted, never read.
proc prepared::fetch {folder key} {
    set path [file join $folder $key.prepared]
    if {[catch {open $path rb} handle]} {
        return ""
    }
    set header [gets $handle]
    set body [read $handle]
    close $handle
    if {![regexp {^prepared ([0-9a-f]{64}) ([0-9]+) ([0-9a-f]{64})$} $header -> named length hash]
            || $named ne $key || [string length $body] != $length || [digest "" $body] ne $hash} {
        puts stderr "prepared: $path is not whole, so it is built again"
        file delete -force $path
        return ""
    }
    return [encoding convertfrom utf-8 $body]
}

# Writes a value under a temporary name and renames it into place, so that
# a run that reads it meanwhile finds either no file or the whole file.
proc prepared::store {folder key value} {
    file mkdir $folder
    set body [encoding convertto utf-8 $value]
    set temporary [file join $folder $key.[pid].[clock microseconds].part]
    set handle [open $temporary wb]
    puts -nonewline $handle "prepared $key [string length $body] [digest {} $body]\n$body"
    close $handle
    file rename -force $temporary [file join $folder $key.prepared]
}

# The value of BODY, a script run in the caller, for the preparation KEY:
# read from FOLDER when a whole file is there, else made and stored.
proc prepared::get {folder key body} {
    set value [fetch $folder $key]
    if {$value ne ""} {
        return $value
    }
    set value [uplevel 1 $body]
    store $folder $key $value
    return $value
}
