* Successive-approximation trim of one stage by operating points, MSB first
* The including deck sets trim_stage (its bit sources are vd5_<stage> .. vd0_<stage>) and
* trim_cmp (comparator output node), and defines trim_high, the logic high level, by .csparam.
* The found code is left in const.trim_code and applied to the bit sources.
setplot const
let bits_code = 0
let trim_code = 0
let trim_bit = 32
set bits_stage = $trim_stage

* trial loop
while trim_bit >= 1
  let const.bits_code = trim_code + trim_bit
  .include set_bits.inc
  op
  if v($trim_cmp) lt 0.5*trim_high
    let const.trim_code = bits_code
  end
  let const.trim_bit = trim_bit/2
end

* found code
let const.bits_code = trim_code
.include set_bits.inc
