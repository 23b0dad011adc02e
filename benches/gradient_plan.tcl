source [file join [file dirname [file normalize [info script]]] gradient.tcl]

# Runs inside a deck with the first sweep: composes the balance of every
# code, takes the layout's code or else the one whose balance lies nearest
# its target, and writes the closed-loop points there.
proc gradient::plan {} {
    set layout [run::slurp gradient_layout.txt]
    if {[catch {
        set model [plan::first $layout [raw::read dac_sweep_1.raw]]
        set balances [plan::balances $model]
        if {[dict exists $layout code]} {
            set code [dict get $layout code]
            if {![string is integer -strict $code] || $code < 0 || $code >= [llength $balances]} {
                error "gradient: the layout's code '$code' is no code of the DAC"
            }
        } else {
            set code [nearest $balances [dict get $layout target]]
        }
        set guess [lindex $balances $code]
        set level [dict get $model level]
        set points [points $code $guess $level]
    } message]} {
        run::spill gradient_sweep_2.sp "*ng_script\necho \"gradient failed: [string map {\" '} $message]\"\n"
        return
    }
    run::spill gradient_plan.txt "[dict create code $code guess $guess level $level balances $balances]\n"
    run::spill gradient_points.txt "$points\n"
    run::spill gradient_sweep_2.sp [script $layout $points]
}

gradient::plan
