* balance search settings, in K and V
* The search stops within 1 uV of VDD/2, a few uK at a sensitivity of a few V/K. The operating point repeats far better than that, and ctr_db needs shifts of a few mK resolved.
let balance_first_step = 0.1
let balance_limit = 20
let balance_iterations = 30
let balance_vtol = 1e-6
let balance_ttol = 1e-6
let sens_step = 0.005
let ops = 0

* Every point reads the largest unit VCE unless a bench clears this. The read
* took 28 % of the time of a dc mismatch run.
let point_vce_wanted = 1
