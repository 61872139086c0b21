* Both peak searches side by side by operating points, MSB first, as the logic runs them,
* since each peak has its own comparator; the codes are left in const.code_p1 and const.code_p2
setplot const
let bits_code = 0
let code_p1 = 0
let code_p2 = 0
let trial_p1 = 0
let trial_p2 = 0
let trim_bit = 32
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
