peak_trim: peak-1 turn-on search over every DAC code, held at its calibration level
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
Xgen iref gnd ib_dac gnd gnd ib_bias gnd gnd ib_cmp gnd ib_ref gnd gnd vcc gnd biasgen mref={peak_ref_m}
Xith ith refpull i={ith_peak}
Xical ical refpush i={ical_p1}
Vhold hold gnd {vdd}

* Code swept as a voltage; each bit is the code's binary digit at the logic level
Vcode code gnd 0
Bd5 d5 gnd v = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Bd4 d4 gnd v = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bd3 d3 gnd v = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bd2 d2 gnd v = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bd1 d1 gnd v = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bd0 d0 gnd v = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))

* peak-1 path as zebda.sp places it
Xdac d5 d4 d3 d2 d1 d0 lift ib_dac vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
Xbias ib_ref lift line ib_bias vcc gnd bias_peak nib={bias_peak_nib} cc={bias_peak_cc} nxref={bias_peak_nxref}
Xbal bin inp inn line gnd balun_stage
Rbin bin gnd 50
Vcol vcc col 0
Xst inp inn col col line rep vcc gnd stage
Xwst inp inn col col line rep gnd stage_wires
Xcmp rep ith hold cmp ib_cmp vcc gnd comparator ratio={cmp_peak_ratio}
Ccmp cmp gnd 5f
Xrect inp inn ical hold lift vcc gnd rectifier rlift={rect_rlift}

.control
set num_threads=1
dc vcode 0 63 1
let vline = v(line)
let vlift = v(lift)
let decide = v(cmp)
wrdata codes.txt vline vlift decide
* first code at which the replica exceeds its threshold
meas dc code_flip when v(cmp)=0.6 rise=1
meas dc line_mid find v(line) at=32
meas dc lift_mid find v(lift) at=32
meas dc lift_step_mv find v(lift) at=33
let lsb_mv = (lift_step_mv - lift_mid)*1000
print code_flip line_mid lift_mid lsb_mv
.endc
.end
