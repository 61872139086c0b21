peak_trim: both peak searches with the holds closed, and each replica's distance from its threshold
.include board.inc
.include ../blocks/values.inc
.include ../blocks/biasgen.sp
.include ../blocks/idac6.sp
.include ../blocks/bias_peak.sp
.include ../blocks/comparator.sp
.include ../blocks/balun_stage.sp
.include ../blocks/stage.sp
.include ../blocks/stage_wires.sp
.include ../blocks/rectifier.sp

* supply and ground pins
Vsup vsup 0 {vdd}
Xbw vsup vcc bondwire
Vgnd gpad 0 0
Xbg gpad gnd bondwire

* reference distribution of the product, with the outputs that other blocks take dumped to ground
Xiref iref refpush i=20u
Xgen iref gnd ib_dac1 ib_dac2 gnd ib_bias1 ib_bias2 gnd ib_cmp1 ib_cmp2 ib_ref1 ib_ref2 gnd vcc gnd biasgen mref={peak_ref_m}

* pins as the board drives them, holds closed
Xith1 ith1 refpull i={ith_peak}
Xith2 ith2 refpull i={ith_peak}
Xical1 ical1 refpush i={ical_p1}
Xical2 ical2 refpush i={ical_p2}
Vhold hold gnd {vdd}

* DAC codes from the search
.csparam trim_high={vdd}
Vd5_p1 a5 gnd 0
Vd4_p1 a4 gnd 0
Vd3_p1 a3 gnd 0
Vd2_p1 a2 gnd 0
Vd1_p1 a1 gnd 0
Vd0_p1 a0 gnd 0
Vd5_p2 b5 gnd 0
Vd4_p2 b4 gnd 0
Vd3_p2 b3 gnd 0
Vd2_p2 b2 gnd 0
Vd1_p2 b1 gnd 0
Vd0_p2 b0 gnd 0

* both peak paths as zebda.sp places them, each stage's input balun on 50 ohm
Xdac1 a5 a4 a3 a2 a1 a0 lift1 ib_dac1 vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
+ nfix={dac_peak_nfix} wsw={dac_peak_wsw}
Xbias1 ib_ref1 lift1 line1 ib_bias1 vcc gnd bias_peak nib={bias_peak_nib} cc={bias_peak_cc} nxref={bias_peak_nxref} wf={bias_peak_wf}
Xbal1 bin1 inp1 inn1 line1 gnd balun_stage
Rbin1 bin1 gnd 50
Xst1 inp1 inn1 vcc vcc line1 rep1 vcc gnd stage
Xsw1 inp1 inn1 vcc vcc line1 rep1 gnd stage_wires
Xcmp1 rep1 vcc ith1 hold cmp_p1 ib_cmp1 vcc gnd comparator
Xrect1 inp1 inn1 ical1 hold lift1 vcc gnd rectifier rlift={rect_rlift} rs={rect_rs}
+ cs={rect_cs} cf={rect_cf} nxd={rect_nxd}
Ccmp1 cmp_p1 gnd 5f
Xdac2 b5 b4 b3 b2 b1 b0 lift2 ib_dac2 vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
+ nfix={dac_peak_nfix} wsw={dac_peak_wsw}
Xbias2 ib_ref2 lift2 line2 ib_bias2 vcc gnd bias_peak nib={bias_peak_nib} cc={bias_peak_cc} nxref={bias_peak_nxref} wf={bias_peak_wf}
Xbal2 bin2 inp2 inn2 line2 gnd balun_stage
Rbin2 bin2 gnd 50
Xst2 inp2 inn2 vcc vcc line2 rep2 vcc gnd stage
Xsw2 inp2 inn2 vcc vcc line2 rep2 gnd stage_wires
Xcmp2 rep2 vcc ith2 hold cmp_p2 ib_cmp2 vcc gnd comparator
Xrect2 inp2 inn2 ical2 hold lift2 vcc gnd rectifier rlift={rect_rlift} rs={rect_rs}
+ cs={rect_cs} cf={rect_cf} nxd={rect_nxd}
Ccmp2 cmp_p2 gnd 5f

* thermal voltage at the run's temperature, and the nominal line step of a code
Bvtherm vtherm 0 V=8.617333e-5*(temper + 273.15)
Rvtherm vtherm 0 1meg
.csparam peak_step={rect_rlift*20u*dac_peak_nmul/dac_peak_ndiv}

.control
set num_threads=1
.include trim_peaks.inc
let code_p1 = const.code_p1
let code_p2 = const.code_p2

* Each replica against its threshold at the found code, as a line offset: the replica current
* follows exp(line/Vt), so a current ratio r is Vt ln(r) of line
let const.bits_code = code_p1
set bits_stage = p1
.include set_bits.inc
let const.bits_code = code_p2
set bits_stage = p2
.include set_bits.inc
op
let offset_p1_mv = 1000*v(vtherm)*ln((v(vcc) - v(rep1))/(v(vcc) - v(ith1)))
let offset_p2_mv = 1000*v(vtherm)*ln((v(vcc) - v(rep2))/(v(vcc) - v(ith2)))
let offset_p1_codes = offset_p1_mv/(1000*peak_step)
let offset_p2_codes = offset_p2_mv/(1000*peak_step)
let codes_in_range = (code_p1 ge 4)*(code_p1 le 59)*(code_p2 ge 4)*(code_p2 le 59)
print code_p1 code_p2 offset_p1_mv offset_p2_mv offset_p1_codes offset_p2_codes codes_in_range
.endc
.end
