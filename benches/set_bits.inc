* Drive the bit sources of stage $bits_stage (vd5_<stage> .. vd0_<stage>) with const.bits_code
setplot const
let bits_b5 = (floor(bits_code/32) - 2*floor(bits_code/64))*trim_high
let bits_b4 = (floor(bits_code/16) - 2*floor(bits_code/32))*trim_high
let bits_b3 = (floor(bits_code/8) - 2*floor(bits_code/16))*trim_high
let bits_b2 = (floor(bits_code/4) - 2*floor(bits_code/8))*trim_high
let bits_b1 = (floor(bits_code/2) - 2*floor(bits_code/4))*trim_high
let bits_b0 = (bits_code - 2*floor(bits_code/2))*trim_high
alter vd5_$bits_stage dc = $&bits_b5
alter vd4_$bits_stage dc = $&bits_b4
alter vd3_$bits_stage dc = $&bits_b3
alter vd2_$bits_stage dc = $&bits_b2
alter vd1_$bits_stage dc = $&bits_b1
alter vd0_$bits_stage dc = $&bits_b0
