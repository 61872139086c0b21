comparator: wake-up on a 1 LSB input, decision after a large overdrive, offset from a slow ramp, output and currents when disabled
.include board.inc
.include ../blocks/values.inc
.include ../blocks/comparator.sp

Vsup vsup 0 {vdd}
Xbw vsup vcc bondwire
Vgnd gpad 0 0
Xbg gpad gnd bondwire

* bias pushed from a pmos at vcc, as on chip, so that it stops when the comparator is off;
* the ref pin current is measured, so that the target needs no source correction
Xib ibd refpull i=20u
XPB ibd ibd vcc vcc sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPO ibpin ibd vcc vcc sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmib ibpin ib 0
Xir refpin refpull i=20.73u
Vmref ref refpin 0

* replica: 2.667 mA target, LSB 1.27% of it, with the collector's capacitance and an output
* resistance of 30k; the source is lowered by what that resistance draws at the balance voltage,
* and the current into rep is measured for the offset. It sits 1 LSB high while the comparator
* wakes up (en rises at 0.1 us), then 32 LSB high before the first step.
.param it=2.6667m lsb={0.8/63*2.6667m} rrep=30k irr={(vdd-0.09)/30k}
Irep repx gnd pwl(0 {it+1*lsb-irr} 0.4u {it+1*lsb-irr} 0.4001u {it+32*lsb-irr} 1u {it+32*lsb-irr}
+ 1.0001u {it-0.5*lsb-irr} 1.2u {it-0.5*lsb-irr}
+ 1.2001u {it-32*lsb-irr} 1.4u {it-32*lsb-irr} 1.4001u {it+0.5*lsb-irr} 1.6u {it+0.5*lsb-irr}
+ 1.6001u {it-3*lsb-irr} 5.6u {it+3*lsb-irr} 6u {it+3*lsb-irr})
Rrep repx gnd {rrep}
Crep repx gnd 150f
Vmrep rep repx 0

Ven en gnd pwl(0 0 0.1u 0 0.1001u {vdd} 5.8u {vdd} 5.8001u 0)
Vmcc vcc vccc 0
Xc rep rep ref en out ib vccc gnd comparator
Cout out gnd 5f
* the instance's ratio, read back by the control block
Vratio ratio_node 0 {cmp_main_ratio}

.control
set num_threads=1
save v(out) v(ref) v(vccc) v(ratio_node) i(vmcc) i(vmref) i(vmrep) i(vmib)
* The time step is capped at 0.25 ns rather than the print step's 0.1 ns, which moved the
* decision time by 0.012 ns at most and the offset by 0.001 LSB (tt, ss_cold).
tran 0.1n 6.2u 0 0.25n
meas tran iref_pin avg i(vmref) from=1.7u to=5.5u
meas tran irep_fall find i(vmrep) at=1.1u
meas tran irep_rise find i(vmrep) at=1.5u
meas tran tf when v(out)=0.55 fall=1 td=0.9u
meas tran tr when v(out)=0.55 rise=1 td=1.35u
meas tran tramp when v(out)=0.55 rise=1 td=1.65u
meas tran irep_trip find i(vmrep) when v(out)=0.55 rise=1 td=1.65u
meas tran out_off_v find v(out) at=6.1u
meas tran icc_pin_on avg i(vmcc) from=1.1u to=1.2u
meas tran irep_on avg i(vmrep) from=1.1u to=1.2u
meas tran iref_on avg i(vmref) from=1.1u to=1.2u
meas tran icc_pin_off avg i(vmcc) from=6.0u to=6.2u
meas tran irep_off avg i(vmrep) from=6.0u to=6.2u
meas tran iref_off avg i(vmref) from=6.0u to=6.2u
meas tran iib_on avg i(vmib) from=1.1u to=1.2u
meas tran iib_off avg i(vmib) from=6.0u to=6.2u
meas tran ratio find v(ratio_node) at=1u
meas tran t_wake when v(out)=0.55 cross=last from=0.1u to=0.4u
meas tran out_wake find v(out) at=0.399u
meas tran vref_pre_fall find v(ref) at=0.999u
meas tran vref_pre_rise find v(ref) at=1.399u
meas tran vcc_pre find v(vccc) at=0.999u
meas tran vref_at_tf find v(ref) at=tf
meas tran vref_at_tr find v(ref) at=tr
let lsb_a = 0.8/63*2.6667m
let t_decide_fall_ns = (tf - 1.00005u)/1n
let t_decide_rise_ns = (tr - 1.40005u)/1n
let decision_ns = max(t_decide_fall_ns, t_decide_rise_ns)
let step_fall_lsb = (irep_fall/(ratio*iref_pin) - 1)/(0.8/63)
let step_rise_lsb = (irep_rise/(ratio*iref_pin) - 1)/(0.8/63)
let offset_lsb = (irep_trip/(ratio*iref_pin) - 1)/(0.8/63)
* how far the kick of the input pair has moved ref when the output crosses, in LSB of the
* reference drop; positive is towards the new decision (ref down after the fall step, up after
* the rise step)
let lsb_ref_v = (vcc_pre - vref_pre_fall)*0.8/63
let ref_kick_fall_lsb = (vref_pre_fall - vref_at_tf)/lsb_ref_v
let ref_kick_rise_lsb = (vref_at_tr - vref_pre_rise)/lsb_ref_v
* time from enable until the output last crosses on a 1 LSB input (the search samples its first
* decision 140 ns after cal_active rises), and the output level it then holds
let wake_ns = (t_wake - 0.10005u)/1n
* the comparator's own draw from vcc, without the sense and reference currents
let icc_on_ua = (icc_pin_on - irep_on - iref_on)/1u
let icc_off_ua = (icc_pin_off - irep_off - iref_off)/1u
let iib_on_ua = iib_on/1u
let iib_off_ua = iib_off/1u
print t_decide_fall_ns t_decide_rise_ns decision_ns step_fall_lsb step_rise_lsb offset_lsb
print out_off_v icc_on_ua icc_off_ua iib_on_ua iib_off_ua ratio ref_kick_fall_lsb ref_kick_rise_lsb
print wake_ns out_wake
.endc
.end
