* outside signoff a bench run is nominal; benches/run.tcl writes this file for each run
let mismatch_sample = 0
