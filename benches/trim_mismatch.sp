trim_mismatch: main-stage search over mismatch, quiescent current at the found code
.include board.inc
.include ../blocks/values.inc
.include ../blocks/idac6.sp
.include ../blocks/bias.sp
.include ../blocks/comparator.sp
.include ../blocks/balun_stage.sp
.include ../blocks/stage.sp
.include ../blocks/stage_wires.sp

* supply and ground pins
Vsup vsup 0 {vdd}
Xbw vsup vcc bondwire
Vgnd gpad 0 0
Xbg gpad gnd bondwire

* references; iref_main is 2.667 mA / 128 less the 0.1 uA that the board's 10 Mohm source adds at the pin
Xi1 ib_dac refpush i=20u
Xi2 ib_bias refpush i=20u
Xi3 ib_cmp refpush i=20u
Xi4 ref_main refpull i=20.73u
Ven en gnd {vdd}

* DAC code from the bench, changed between operating points
Vd5_main d5 gnd 0
Vd4_main d4 gnd 0
Vd3_main d3 gnd 0
Vd2_main d2 gnd 0
Vd1_main d1 gnd 0
Vd0_main d0 gnd 0
.csparam trim_high={vdd}

* bias path, stage and replica
Xdac d5 d4 d3 d2 d1 d0 xdac ib_dac vcc gnd idac6 nmul={dac_main_nmul} ndiv={dac_main_ndiv} wu={dac_main_wu} nref={dac_main_nref}
+ nfix={dac_main_nfix} wsw={dac_main_wsw}
Xbias xdac gnd line ib_bias vcc gnd bias nib={bias_main_nib} cc={bias_main_cc}
Xbal bin inp inn line gnd balun_stage
Rbin bin gnd 50
Vcol vcc col 0
Xst inp inn col col line rep vcc gnd stage
Xwst inp inn col col line rep gnd stage_wires
Xcmp rep rep ref_main en cmp_main ib_cmp vcc gnd comparator
Ccmp cmp_main gnd 5f

.control
set num_threads=1
set trim_stage = main
set trim_cmp = cmp_main
.include trim_loop.inc

* Quiescent current at the found code. The 1 ns print step caps the time step at 1 ns, and
* against 0.1 ns the current moved by 5e-7 of itself (all 40 samples, same codes).
tran 1n 100n
meas tran iq avg i(vcol) from=60n to=100n
let code_main = const.trim_code
let iq_err_pct = (iq/4.0m - 1)*100
let iq_within_8pct = abs(iq_err_pct) lt 8
print code_main iq_err_pct iq_within_8pct
.endc
.end
