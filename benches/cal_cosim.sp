Calibration logic in d_cosim against stand-in comparators

.include $ROOT/benches/cal_logic.inc

.param tclk=20n
.param target_main=20 target_p1=44 target_p2=37

* supply
Vcc vcc 0 {vdd}

* 50 MHz clock, reset and enable, each through a 50 ohm source
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 105n 0 105.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 250n 0 250.1n {vdd})
Ren en_src cal_en 50

Xlogic clk rst_n cal_en cmp_main cmp_p1 cmp_p2
+ m5 m4 m3 m2 m1 m0 a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0
+ cal_active cal_done cal_error vcc 0 cal_logic

* every output drives one inverter
Xlm5 nm5 m5 vcc 0 sg13g2_inv_1
Xlm4 nm4 m4 vcc 0 sg13g2_inv_1
Xlm3 nm3 m3 vcc 0 sg13g2_inv_1
Xlm2 nm2 m2 vcc 0 sg13g2_inv_1
Xlm1 nm1 m1 vcc 0 sg13g2_inv_1
Xlm0 nm0 m0 vcc 0 sg13g2_inv_1
Xla5 na5 a5 vcc 0 sg13g2_inv_1
Xla4 na4 a4 vcc 0 sg13g2_inv_1
Xla3 na3 a3 vcc 0 sg13g2_inv_1
Xla2 na2 a2 vcc 0 sg13g2_inv_1
Xla1 na1 a1 vcc 0 sg13g2_inv_1
Xla0 na0 a0 vcc 0 sg13g2_inv_1
Xlb5 nb5 b5 vcc 0 sg13g2_inv_1
Xlb4 nb4 b4 vcc 0 sg13g2_inv_1
Xlb3 nb3 b3 vcc 0 sg13g2_inv_1
Xlb2 nb2 b2 vcc 0 sg13g2_inv_1
Xlb1 nb1 b1 vcc 0 sg13g2_inv_1
Xlb0 nb0 b0 vcc 0 sg13g2_inv_1
Xlact nact cal_active vcc 0 sg13g2_inv_1
Xldone ndone cal_done vcc 0 sg13g2_inv_1
Xlerr nerr cal_error vcc 0 sg13g2_inv_1

* codes read back as voltages, one volt a step
Bcode_main code_main 0 V=(32*v(m5)+16*v(m4)+8*v(m3)+4*v(m2)+2*v(m1)+v(m0))/{vdd}
Bcode_p1 code_p1 0 V=(32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/{vdd}
Bcode_p2 code_p2 0 V=(32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))/{vdd}

* Stand-in comparators: high when the code is above its target. Each decision
* passes a 40 ns line and a 2 ns RC, so it lands about 45 ns after the trial and
* a search that sampled at the third edge instead of the fourth would go wrong.
Bdec_main dec_main 0 V={vdd}*(0.5+0.5*tanh(10*(v(code_main)-target_main-0.5)))
Bdec_p1 dec_p1 0 V={vdd}*(0.5+0.5*tanh(10*(v(code_p1)-target_p1-0.5)))
Bdec_p2 dec_p2 0 V={vdd}*(0.5+0.5*tanh(10*(v(code_p2)-target_p2-0.5)))
Rdec_main dec_main line_main 50
Rdec_p1 dec_p1 line_p1 50
Rdec_p2 dec_p2 line_p2 50
Tdec_main line_main 0 late_main 0 Z0=50 TD=40n
Tdec_p1 line_p1 0 late_p1 0 Z0=50 TD=40n
Tdec_p2 line_p2 0 late_p2 0 Z0=50 TD=40n
Rend_main late_main 0 50
Rend_p1 late_p1 0 50
Rend_p2 late_p2 0 50
Bcmp_main cmp_src_main 0 V=2*v(late_main)
Bcmp_p1 cmp_src_p1 0 V=2*v(late_p1)
Bcmp_p2 cmp_src_p2 0 V=2*v(late_p2)
Rcmp_main cmp_src_main cmp_main 2k
Rcmp_p1 cmp_src_p1 cmp_p1 2k
Rcmp_p2 cmp_src_p2 cmp_p2 2k
Ccmp_main cmp_main 0 1p
Ccmp_p1 cmp_p1 0 1p
Ccmp_p2 cmp_p2 0 1p

.control
set num_threads=1
save clk cal_en cal_done cal_error code_main code_p1 code_p2 vcc
tran 100p 1.5u

* a failed measure keeps its old value, so start each one below any real result
let half = mean(v(vcc))/2
let t_enable = -1
let t_done = -1
let final_main = -1
let final_p1 = -1
let final_p2 = -1
let error_level = -1
meas tran t_enable when v(cal_en)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran final_main find v(code_main) at=1.45u
meas tran final_p1 find v(code_p1) at=1.45u
meas tran final_p2 find v(code_p2) at=1.45u
meas tran error_level find v(cal_error) at=1.45u

if t_enable lt 0 | t_done lt 0 | final_main lt 0 | final_p1 lt 0 | final_p2 lt 0 | error_level lt 0
  echo "cal_cosim: a measure failed"
else
  let cal_cycles = (t_done - t_enable)/20n
  let code_main = floor(final_main + 0.5)
  let code_p1 = floor(final_p1 + 0.5)
  let code_p2 = floor(final_p2 + 0.5)
  let cal_error = error_level gt half
  print cal_cycles code_main code_p1 code_p2 cal_error
end
.endc

.end
