* Apply the codes found by trim.inc, also again after a reset has dropped every alter
foreach stage main p1 p2
  let const.bits_code = code_$stage
  set bits_stage = $stage
  .include set_bits.inc
end
