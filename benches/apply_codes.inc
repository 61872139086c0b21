* Apply the codes found by trim.inc again, after a reset has dropped every alter
let apply_high = trim_high
foreach stage main p1 p2
  let apply_code = code_$stage
  let apply_b5 = (floor(apply_code/32) - 2*floor(apply_code/64))*apply_high
  let apply_b4 = (floor(apply_code/16) - 2*floor(apply_code/32))*apply_high
  let apply_b3 = (floor(apply_code/8) - 2*floor(apply_code/16))*apply_high
  let apply_b2 = (floor(apply_code/4) - 2*floor(apply_code/8))*apply_high
  let apply_b1 = (floor(apply_code/2) - 2*floor(apply_code/4))*apply_high
  let apply_b0 = (apply_code - 2*floor(apply_code/2))*apply_high
  alter vd5_$stage dc = $&apply_b5
  alter vd4_$stage dc = $&apply_b4
  alter vd3_$stage dc = $&apply_b3
  alter vd2_$stage dc = $&apply_b2
  alter vd1_$stage dc = $&apply_b1
  alter vd0_$stage dc = $&apply_b0
end
