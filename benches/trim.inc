* Start-up search by operating points with the holds closed: the main stage first, then both
* peaks side by side, as the logic runs them, since each has its own comparator
alter vcal dc = $&trim_high
set trim_stage = main
set trim_cmp = cmp_main
.include trim_loop.inc

setplot const
let code_main = trim_code
.include trim_peaks.inc

* found codes
.include apply_codes.inc
alter vcal dc = 0
print const.code_main const.code_p1 const.code_p2
