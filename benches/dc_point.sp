* one operating point at point_dt, point_common and point_code
* Every op leaves a plot of its own, and a vector first made while that plot is current dies with it. So the results are made here, before the op, and the plot is destroyed at the end, which keeps all vectors of a search in the constant plot.
* point_mid stays at -1 when the op fails.
let point_out = 0
let point_mid = -1
let point_idd = 0
let point_vce = 0

* T(Q1) - T(Q2) = point_dt, split evenly about point_common
foreach unit $q1_units
alter $unit dtemp = point_common + point_dt / 2
end
foreach unit $q2_units
alter $unit dtemp = point_common - point_dt / 2
end
alter idac dc = point_code * ilsb
op
let ops = ops + 1

* second solution of a failed point
* A point that fails every stepping of ngspice's chain is solved once more by dynamic gmin stepping in smaller steps with more iterations (testbench note, Operating points). benches/run.tcl accepts the failure's messages only against the echo below. The options go back to ngspice's defaults afterwards.
if $sim_status ne 0
option gminfactor=3 itl2=100
op
let ops = ops + 1
option gminfactor=10 itl2=50
if $sim_status eq 0
echo "point: operating point solved again at code $&point_code, dt $&point_dt K, common $&point_common K"
end
end

* IBIAS hangs on the supply source, so i(vdd) already holds the bias input current.
let point_out = v(vout)
let point_mid = v(vdd) / 2
let point_idd = -i(vdd)

* largest VCE of any unit
* VCE is taken from the device's own junction voltages, which differ from its terminal voltages by the drop on its series resistances, well under a millivolt here. @$unit[vbe] would read [vbe] as an index into the list unit, so the brackets come from a variable.
if point_vce_wanted
set vbe_key = "[vbe]"
set vbc_key = "[vbc]"
foreach unit $q1_units $q2_units
let point_unit_vce = @$unit$vbe_key - @$unit$vbc_key
if point_unit_vce gt point_vce
let point_vce = point_unit_vce
end
end
end
destroy all
