a failed operating point that the deck solves again

* The loop of bx, r2 and r3 has no solution while r3 is 1 GOhm.
v1 a 0 5
r1 a b 1k
d1 b 0 dmod
.model dmod d is=1e-14
bx x 0 v = v(y) < 0.5 ? 1 : 0
r2 x y 1
r3 y 0 1e9
.option noopiter

.control
let ops = 0
op
let ops = ops + 1
if $sim_status ne 0
alter r3 1e-9
op
let ops = ops + 1
if $sim_status eq 0
echo "point: operating point solved again at code 96, dt 0.4 K, common 0 K"
end
end
echo "ops = $&ops"
.endc

.end
