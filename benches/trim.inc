* Start-up search by operating points: main stage, then both peaks, with the holds closed
setplot const
let trim_high = 0
let code_main = 0
let code_p1 = 0
let code_p2 = 0
op
let const.trim_high = v(vsup)
alter vcal dc = $&trim_high
set trim_supply = vsup
set trim_stage = main
set trim_cmp = cmp_main
.include trim_loop.inc
let const.code_main = const.trim_code
set trim_stage = p1
set trim_cmp = cmp_p1
.include trim_loop.inc
let const.code_p1 = const.trim_code
set trim_stage = p2
set trim_cmp = cmp_p2
.include trim_loop.inc
let const.code_p2 = const.trim_code
alter vcal dc = 0
print const.code_main const.code_p1 const.code_p2
