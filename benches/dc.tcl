source [file join [file dirname [file normalize [info script]]] run.tcl]

run::deck $argv
