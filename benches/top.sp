top: power-up, calibration with the logic, idle, then full drive at 26 GHz
.include board.inc
.include $ROOT/benches/cal_logic.inc
.include ../blocks/zebda.sp

.param tclk=20n
.param t_enable=400n
.param t_rf=1.66u

* Truncation error at 0.1% keeps the 1.7 us run to a few minutes; output power moved 0.01 dB against 1e-4.
.option reltol=1e-3

* KLU in place of Sparse 1.3 gave the same time points and every printed figure to its last
* digit (tt, ss_cold), in a third of the CPU time, since Sparse spent half its time factoring.
.option klu

* supplies ramp up in 50 ns, each pin through its own bond wire
Vsup vsup 0 PWL(0 0 50n {vdd})
Vsup_pa vsup_pa 0 PWL(0 0 50n {vdd})
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
.include pins.inc

* clock, reset and enable through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 100n 0 100.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 {t_enable} 0 {t_enable+0.1n} {vdd})
Ren en_src cal_en 50

Xlogic clk rst_n cal_en cmp_main cmp_p1 cmp_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cal_done cal_error vcc 0 cal_logic

* RF off until t_rf, then full drive within 0.2 ns
Vamp amp 0 PWL(0 0 {t_rf} 0 {t_rf+0.2n} {full_drive})
Brf rf_src 0 V=v(amp)*sin(2*pi*carrier*time)
Xsrc rf_in rf_src rfport

Xdut rf_in rf_out vcc vcc_pa 0 iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

* codes read back as numbers
Bcode_main code_main 0 V=(32*v(cm5)+16*v(cm4)+8*v(cm3)+4*v(cm2)+2*v(cm1)+v(cm0))/v(vcc)
Bcode_p1 code_p1 0 V=(32*v(ca5)+16*v(ca4)+8*v(ca3)+4*v(ca2)+2*v(ca1)+v(ca0))/v(vcc)
Bcode_p2 code_p2 0 V=(32*v(cb5)+16*v(cb4)+8*v(cb3)+4*v(cb2)+2*v(cb1)+v(cb0))/v(vcc)
Rcode_main code_main 0 1meg
Rcode_p1 code_p1 0 1meg
* thermal voltage at the run's temperature, and the nominal line step of a peak DAC code
Bvtherm vtherm 0 V=8.617333e-5*(temper + 273.15)
Rvtherm vtherm 0 1meg
.csparam peak_step={rect_rlift*20u*dac_peak_nmul/dac_peak_ndiv}
Rcode_p2 code_p2 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vtherm vsup vsup_pa i(vsup) i(vsup_pa) vcc cal_en cal_done cal_error cal_active rf_out
+ code_main code_p1 code_p2 iref_main ith_p1 ith_p2 xdut.rep_main xdut.rep_p1 xdut.rep_p2

* The time step is capped at 1 ns, which the clock edges cut short anyway during calibration;
* the RF part is resolved by the truncation-error control. A 200 ps cap took 38% more time
* points for the same output power within 0.01 dB (tt).
* Full drive lasts 2.5 ns, and top.py reads output power over its last 0.5 ns. Read from the
* 3.5 ns run of the same waveform, that moved it by 0.008 dB at tt and 0.007 dB at ss_cold,
* within the swing of the supply ring that still modulates it.
tran 1n 1.6625u 0 1n

* calibration time
meas tran t_en when v(cal_en)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
let cal_cycles = (t_done - t_en)/20n
meas tran code_m find v(code_main) at=1.62u
meas tran code_a find v(code_p1) at=1.62u
meas tran code_b find v(code_p2) at=1.62u
meas tran err_level find v(cal_error) at=1.62u
let cal_error_flag = err_level gt 0.3

* replicas against their references in the last 20 ns before cal_active falls
let window_start = t_done - 20n
let window_stop = t_done - 2n
meas tran rep_m avg v(xdut.rep_main) from=$&window_start to=$&window_stop
meas tran ref_m avg v(iref_main) from=$&window_start to=$&window_stop
meas tran rep_a avg v(xdut.rep_p1) from=$&window_start to=$&window_stop
meas tran ref_a avg v(ith_p1) from=$&window_start to=$&window_stop
meas tran rep_b avg v(xdut.rep_p2) from=$&window_start to=$&window_stop
meas tran ref_b avg v(ith_p2) from=$&window_start to=$&window_stop
meas tran vcc_cal avg v(vcc) from=$&window_start to=$&window_stop
* The main replica current moves with its DAC current, which is (47 + code) LSB, so a ratio
* error of x is x (47 + code) LSB. A peak DAC moves its line by a fixed step, so a peak replica
* current moves by a factor exp(step/Vt) a code and a ratio r is ln(r) Vt/step codes away.
let err_main_lsb = abs((vcc_cal - rep_m)/(vcc_cal - ref_m) - 1)*(47 + nint(code_m))
meas tran vt_cal avg v(vtherm) from=$&window_start to=$&window_stop
let err_p1_lsb = abs(ln((vcc_cal - rep_a)/(vcc_cal - ref_a)))*vt_cal/peak_step
let err_p2_lsb = abs(ln((vcc_cal - rep_b)/(vcc_cal - ref_b)))*vt_cal/peak_step
let replica_err_lsb = err_main_lsb
if err_p1_lsb gt replica_err_lsb
  let replica_err_lsb = err_p1_lsb
end
if err_p2_lsb gt replica_err_lsb
  let replica_err_lsb = err_p2_lsb
end

* quiescent power with RF off after calibration
let supply_w = -v(vsup)*i(vsup) - v(vsup_pa)*i(vsup_pa)
meas tran pq_w avg supply_w from=1.59u to=1.65u
let pq_mw = pq_w*1000

print cal_cycles code_m code_a code_b cal_error_flag err_main_lsb err_p1_lsb err_p2_lsb replica_err_lsb pq_mw
wrdata rfout.txt v(rf_out)

.endc
.end
