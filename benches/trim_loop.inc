* Successive-approximation trim by operating points, MSB first
* The including deck sets trim_stage (its bit sources are vd5_<stage> .. vd0_<stage>), trim_cmp
* (comparator output node) and trim_supply (supply node, the logic high level). The found code
* is left in const.trim_code and applied to the bit sources.
setplot const
let trim_code = 0
let trim_trial = 0
let trim_bit = 32
let trim_vhi = 0
let trim_l5 = 0
let trim_l4 = 0
let trim_l3 = 0
let trim_l2 = 0
let trim_l1 = 0
let trim_l0 = 0
op
let const.trim_vhi = v($trim_supply)

* trial loop
while trim_bit >= 1
  let const.trim_trial = trim_code + trim_bit
  let const.trim_l5 = (floor(trim_trial/32) - 2*floor(trim_trial/64))*trim_vhi
  let const.trim_l4 = (floor(trim_trial/16) - 2*floor(trim_trial/32))*trim_vhi
  let const.trim_l3 = (floor(trim_trial/8) - 2*floor(trim_trial/16))*trim_vhi
  let const.trim_l2 = (floor(trim_trial/4) - 2*floor(trim_trial/8))*trim_vhi
  let const.trim_l1 = (floor(trim_trial/2) - 2*floor(trim_trial/4))*trim_vhi
  let const.trim_l0 = (trim_trial - 2*floor(trim_trial/2))*trim_vhi
  alter vd5_$trim_stage dc = $&trim_l5
  alter vd4_$trim_stage dc = $&trim_l4
  alter vd3_$trim_stage dc = $&trim_l3
  alter vd2_$trim_stage dc = $&trim_l2
  alter vd1_$trim_stage dc = $&trim_l1
  alter vd0_$trim_stage dc = $&trim_l0
  op
  if v($trim_cmp) lt 0.5*trim_vhi
    let const.trim_code = trim_trial
  end
  let const.trim_bit = trim_bit/2
end

* found code
let const.trim_l5 = (floor(trim_code/32) - 2*floor(trim_code/64))*trim_vhi
let const.trim_l4 = (floor(trim_code/16) - 2*floor(trim_code/32))*trim_vhi
let const.trim_l3 = (floor(trim_code/8) - 2*floor(trim_code/16))*trim_vhi
let const.trim_l2 = (floor(trim_code/4) - 2*floor(trim_code/8))*trim_vhi
let const.trim_l1 = (floor(trim_code/2) - 2*floor(trim_code/4))*trim_vhi
let const.trim_l0 = (trim_code - 2*floor(trim_code/2))*trim_vhi
alter vd5_$trim_stage dc = $&trim_l5
alter vd4_$trim_stage dc = $&trim_l4
alter vd3_$trim_stage dc = $&trim_l3
alter vd2_$trim_stage dc = $&trim_l2
alter vd1_$trim_stage dc = $&trim_l1
alter vd0_$trim_stage dc = $&trim_l0
