* sets the code sources to the code in dnl_code
let code_bit = floor(dnl_code / 512) - 2 * floor(dnl_code / 1024)
alter vselect9 dc = $&code_bit
let code_bit = floor(dnl_code / 256) - 2 * floor(dnl_code / 512)
alter vselect8 dc = $&code_bit
let code_bit = floor(dnl_code / 128) - 2 * floor(dnl_code / 256)
alter vselect7 dc = $&code_bit
let code_bit = floor(dnl_code / 64) - 2 * floor(dnl_code / 128)
alter vselect6 dc = $&code_bit
let code_bit = floor(dnl_code / 32) - 2 * floor(dnl_code / 64)
alter vselect5 dc = $&code_bit
let code_bit = floor(dnl_code / 16) - 2 * floor(dnl_code / 32)
alter vselect4 dc = $&code_bit
let code_bit = floor(dnl_code / 8) - 2 * floor(dnl_code / 16)
alter vselect3 dc = $&code_bit
let code_bit = floor(dnl_code / 4) - 2 * floor(dnl_code / 8)
alter vselect2 dc = $&code_bit
let code_bit = floor(dnl_code / 2) - 2 * floor(dnl_code / 4)
alter vselect1 dc = $&code_bit
let code_bit = floor(dnl_code / 1) - 2 * floor(dnl_code / 2)
alter vselect0 dc = $&code_bit
