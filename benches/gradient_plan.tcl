source [file join [file dirname [file normalize [info script]]] gradient.tcl]

# Runs inside the deck of a whole field after the first sweep: composes the
# balance of every code, picks the code that reads the field's own
# difference and writes the closed-loop points there.
proc gradient::plan {} {
    set layout [run::slurp gradient_layout.txt]
    if {[catch {
        set model [plan::first $layout [raw::read dac_sweep_1.raw]]
        set balances [plan::balances $model]
        set code [nearest $balances [dict get $layout target]]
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
