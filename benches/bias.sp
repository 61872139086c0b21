bias line: output resistance, settling after a 32-LSB step, envelope bandwidth from lift
.include board.inc
.include ../blocks/values.inc
.include ../blocks/biasgen.sp
.include ../blocks/idac6.sp
.include ../blocks/bias.sp
.include ../blocks/bias_peak.sp
.include ../blocks/rectifier.sp
.include ../blocks/balun_stage.sp
.include ../blocks/stage.sp
.include ../blocks/stage_wires.sp

* supply
Vsup vsup 0 {vdd}
Xbw vsup vcc bondwire
Vgnd gpad 0 0
Xbg gpad gnd bondwire

* references, one 20 uA source a consumer
Xi1 ib_dac_m refpush i=20u
Xi2 ib_bias_m refpush i=20u
Xi3 ib_dac_p refpush i=20u
Xi4 ib_bias_p refpush i=20u

* main path, code 16 stepping to 48 at 20 ns
Vm5 m5 gnd pwl(0 0 20n 0 20.1n {vdd})
Vm4 m4 gnd {vdd}
Vm3 m3 gnd 0
Vm2 m2 gnd 0
Vm1 m1 gnd 0
Vm0 m0 gnd 0
Xdac_m m5 m4 m3 m2 m1 m0 xm ib_dac_m vcc gnd idac6 nmul={dac_main_nmul} ndiv={dac_main_ndiv} wu={dac_main_wu} nref={dac_main_nref}
+ nfix={dac_main_nfix} wsw={dac_main_wsw}
Xbias_m xm gnd line_m ib_bias_m vcc gnd bias nib={bias_main_nib} cc={bias_main_cc}
Xbal_m bin_m inp_m inn_m line_m gnd balun_stage
Rbin_m bin_m gnd 50
Xst_m inp_m inn_m vcc vcc line_m vcc vcc gnd stage
Xwst_m inp_m inn_m vcc vcc line_m vcc gnd stage_wires
Iz gnd line_m dc 0 ac 1

* peak path at mid code, released, lift driven by a test current
Vp5 p5 gnd {vdd}
Vp4 p4 gnd 0
Vp3 p3 gnd 0
Vp2 p2 gnd 0
Vp1 p1 gnd 0
Vp0 p0 gnd 0
Xdac_p p5 p4 p3 p2 p1 p0 lift_p ib_dac_p vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
+ nfix={dac_peak_nfix} wsw={dac_peak_wsw}
Xi5 iref_p refpush i=20u
Xgen_p iref_p gnd gnd gnd gnd gnd gnd gnd gnd gnd ib_ref_p gnd gnd vcc gnd biasgen mref={peak_ref_m}
Xbias_p ib_ref_p lift_p line_p ib_bias_p vcc gnd bias_peak nib={bias_peak_nib} cc={bias_peak_cc} nxref={bias_peak_nxref} wf={bias_peak_wf}
Xbal_p bin_p inp_p inn_p line_p gnd balun_stage
Rbin_p bin_p gnd 50
Xst_p inp_p inn_p vcc vcc line_p vcc vcc gnd stage
Xwst_p inp_p inn_p vcc vcc line_p vcc gnd stage_wires
Xical_p ical_p refpush i={ical_p1}
Vhold_p hold_p gnd 0
Xrect_p inp_p inn_p ical_p hold_p lift_p vcc gnd rectifier rlift={rect_rlift} rs={rect_rs}
+ cs={rect_cs} cf={rect_cf} nxd={rect_nxd}
Ilift gnd lift_p dc 0 ac 0

.control
set num_threads=1
op
let vref_ce = v(xm)
let vline = v(line_m)
print vline vref_ce

* output resistance of the main line
ac dec 20 1e5 1e10
let zline = mag(v(line_m))
meas ac rout_ohm find zline at=1e6
meas ac zline_max_ohm max zline

* envelope bandwidth from lift to the peak line
alter iz acmag = 0
alter ilift acmag = 1
ac dec 20 1e6 2e10
let glift = mag(v(line_p))/mag(v(lift_p))
meas ac glift_lf find glift at=1e6
let gnorm = glift/glift_lf
meas ac lift_bw_hz when gnorm=0.7071 fall=1
meas ac lift_peaking max gnorm
let lift_bw_ghz = lift_bw_hz/1e9
print lift_bw_ghz

* 32-LSB step on the main DAC. The time step is capped at 0.1 ns rather than the print step's
* 20 ps, which moved the time constant by 0.05 ps at tt and 1 ps at ss_cold.
tran 20p 60n 0 0.1n
meas tran v0 find v(line_m) at=19.9n
meas tran v1 find v(line_m) at=59.9n
let vt = v0 + 0.632*(v1 - v0)
meas tran t63 when v(line_m)=vt rise=1
let tau_ns = (t63 - 20.05n)/1n
let step_mv = (v1 - v0)*1000
print tau_ns step_mv
.endc
.end
