* weights of every segment and bit from one operating point

* Every unit conducts at every code, so any code serves. Code 511 puts half
* the segments on BLEED and half on the dump node, so both switches of the
* pairs are in the path.
let ops = 0
let dnl_code = 511
.include dnl_code.sp
op
let ops = ops + 1
let dnl_bleed = -i(ebleed)
echo "dnl: code 511 bleed $&dnl_bleed"
let dnl_supply = 1e6 * (-i(vdd) - bench_supply)
echo "dnl: code 511 supply_ua $&dnl_supply"

* The whole operating point goes to a raw file, from which the bench takes
* every probe current. Echoing them one by one took 1.6 s a run.
set filetype = ascii
write dnl_op.raw
