* Start-up search by operating points with the holds closed: the main stage first, then both
* peaks side by side, as the logic runs them, since each has its own comparator
alter vcal dc = $&trim_high
set trim_stage = main
set trim_cmp = cmp_main
.include trim_loop.inc
let const.code_main = trim_code

* peak trial loop
let const.code_p1 = 0
let const.code_p2 = 0
let const.trim_bit = 32
while trim_bit >= 1
  let const.trial_p1 = code_p1 + trim_bit
  let const.trial_p2 = code_p2 + trim_bit
  let const.bits_code = trial_p1
  set bits_stage = p1
  .include set_bits.inc
  let const.bits_code = trial_p2
  set bits_stage = p2
  .include set_bits.inc
  op
  if v(cmp_p1) lt 0.5*trim_high
    let const.code_p1 = trial_p1
  end
  if v(cmp_p2) lt 0.5*trim_high
    let const.code_p2 = trial_p2
  end
  let const.trim_bit = trim_bit/2
end

* found codes
.include apply_codes.inc
alter vcal dc = 0
print const.code_main const.code_p1 const.code_p2
