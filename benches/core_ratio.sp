core_ratio: replica-to-stage current ratio of each stage of the core at the main stage's quiescent current
.include ../blocks/core.sp

* Collectors at the supply and each replica 90 mV under it, where its sense resistor holds it.
* Every line is swept together; the ratio is read where the main stage carries its 4.0 mA target.
Vcc vcc 0 {vdd}
Vrep_main vcc rep_main 90m
Vrep_p1 vcc rep_p1 90m
Vrep_p2 vcc rep_p2 90m
Vmain_p vcc main_outp 0
Vmain_n vcc main_outn 0
Vp1_p vcc p1_outp 0
Vp1_n vcc p1_outn 0
Vp2_p vcc p2_outp 0
Vp2_n vcc p2_outn 0

* bases through the balun secondary's DC resistance, about 1 ohm a half winding
Vline line 0 0.8
Rmain_p line main_inp 1
Rmain_n line main_inn 1
Rp1_p line p1_inp 1
Rp1_n line p1_inn 1
Rp2_p line p2_inp 1
Rp2_n line p2_inn 1
Rl_main line line_main 0.1
Rl_p1 line line_p1 0.1
Rl_p2 line line_p2 0.1

Xcore main_inp main_inn main_outp main_outn line_main rep_main
+ p1_inp p1_inn p1_outp p1_outn line_p1 rep_p1
+ p2_inp p2_inn p2_outp p2_outn line_p2 rep_p2 vcc 0 core

.control
set num_threads=1
dc vline 0.6 1.1 2m
let i_main = i(vmain_p) + i(vmain_n)
let i_p1 = i(vp1_p) + i(vp1_n)
let i_p2 = i(vp2_p) + i(vp2_n)
let r_main = i(vrep_main)
let r_p1 = i(vrep_p1)
let r_p2 = i(vrep_p2)
meas dc v_target when i_main=4m
meas dc im find i_main when i_main=4m
meas dc ia find i_p1 at=v_target
meas dc ib find i_p2 at=v_target
meas dc rm find r_main at=v_target
meas dc ra find r_p1 at=v_target
meas dc rb find r_p2 at=v_target
* 16 replica units against 24 stage units
let err_main_pct = (rm/im/(16/24) - 1)*100
let err_p1_pct = (ra/ia/(16/24) - 1)*100
let err_p2_pct = (rb/ib/(16/24) - 1)*100
let ratio_err_pct = max(abs(err_main_pct), max(abs(err_p1_pct), abs(err_p2_pct)))
print v_target err_main_pct err_p1_pct err_p2_pct ratio_err_pct
.endc
.end
