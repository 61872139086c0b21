small_signal: start-up trim, S-parameters from 1 to 60 GHz in held states, common-mode kick
.include board.inc
.include ../blocks/zebda.sp

* 1 pS from every node to ground (about 1 pA at the supply), far below any current of the
* design: without it the operating point of the held-on state with the skin loss model did
* not converge at ss_hot and 1.32 V (doc/design_notes.md, "Operating points that failed")
.option rshunt=1e12

* Pivots at 1% of their column's largest entry rather than 0.1%. At ss_hot and 1.32 V one
* operating point of the peak search failed gmin and source stepping at 0.1%, once the
* combiner's z34 became a high-pass tee, and converged at 1%.
.option pivrel=1e-2

* supply and bias kick of the common-mode check, at 1 ns
.param kick=50m
Vsup vsup 0 PWL(0 {vdd} 1n {vdd} 1.05n {vdd+kick})
Vsup_pa vsup_pa 0 PWL(0 {vdd} 1n {vdd} 1.05n {vdd+kick})
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
Ikick 0 iref PULSE(0 2u 1n 50p 50p 0.3n 10)
.include codes.inc

* references without the RF load of pins.inc: the ports load the amplifier here
Xref_iref iref refpush i=20u
Xref_main iref_main refpull i={iref_main}
Xref_ith1 ith_p1 refpull i={ith_peak}
Xref_ith2 ith_p2 refpull i={ith_peak}
Iical1 0 ical_p1 dc {ical_p1}
Iical2 0 ical_p2 dc {ical_p2}
Rical1 ical_p1 0 10meg
Rical2 ical_p2 0 10meg

* held envelope levels, read by the control block
.csparam held_full={ical_full}
.csparam held_back6={ical_back6}

* 50 ohm ports with DC blocks
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Cblk1 port1 rf_in 10p
Cblk2 port2 rf_out 10p

Xdut rf_in rf_out vcc vcc_pa 0 iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trimmed, peaks off
.include trim.inc
sp dec 113 1G 60G
wrdata sp_trim.txt S_1_1 S_2_1 S_1_2 S_2_2

* Peaks held on at the full-drive and 6 dB back-off levels. A reset comes before each
* state, because an operating point sought after another analysis here could stall in gmin
* stepping; apply_codes.inc then sets the trimmed codes again.
reset
.include apply_codes.inc
alter vcal dc = $&trim_high
alter iical1 dc = $&held_full
alter iical2 dc = $&held_full
sp dec 113 1G 60G
wrdata sp_full.txt S_1_1 S_2_1 S_1_2 S_2_2
reset
.include apply_codes.inc
alter vcal dc = $&trim_high
alter iical1 dc = $&held_back6
alter iical2 dc = $&held_back6
sp dec 113 1G 60G
wrdata sp_back6.txt S_1_1 S_2_1 S_1_2 S_2_2

* quiescent with every code at its extremes
reset
foreach stage main p1 p2
  alter vd5_$stage dc = 0
  alter vd4_$stage dc = 0
  alter vd3_$stage dc = 0
  alter vd2_$stage dc = 0
  alter vd1_$stage dc = 0
  alter vd0_$stage dc = 0
end
sp dec 113 1G 60G
wrdata sp_code0.txt S_1_1 S_2_1 S_1_2 S_2_2
reset
foreach stage main p1 p2
  alter vd5_$stage dc = $&trim_high
  alter vd4_$stage dc = $&trim_high
  alter vd3_$stage dc = $&trim_high
  alter vd2_$stage dc = $&trim_high
  alter vd1_$stage dc = $&trim_high
  alter vd0_$stage dc = $&trim_high
end
sp dec 113 1G 60G
wrdata sp_code63.txt S_1_1 S_2_1 S_1_2 S_2_2

* second inductor loss model, DC plus skin effect, trimmed and with the peaks held on
alterparam inductor_skin=1
reset
.include apply_codes.inc
sp dec 113 1G 60G
wrdata sp_trim_skin.txt S_1_1 S_2_1 S_1_2 S_2_2
reset
.include apply_codes.inc
alter vcal dc = $&trim_high
alter iical1 dc = $&held_full
alter iical2 dc = $&held_full
sp dec 113 1G 60G
wrdata sp_full_skin.txt S_1_1 S_2_1 S_1_2 S_2_2

* common-mode kicks, with the peaks off and then held on
alterparam inductor_skin=0
reset
.include apply_codes.inc
* The kicks run with a 10 ps time-step cap, which moved the decay ratios by under 1% of
* themselves against 5 ps (tt, ss_cold).
save vcc xdut.main_outp xdut.main_outn xdut.p1_outp xdut.p1_outn xdut.p2_outp xdut.p2_outn xdut.drv_outp xdut.drv_outn
tran 1p 6n 0 10p
let cm_main = (v(xdut.main_outp) + v(xdut.main_outn))/2
let cm_p1 = (v(xdut.p1_outp) + v(xdut.p1_outn))/2
let cm_p2 = (v(xdut.p2_outp) + v(xdut.p2_outn))/2
let cm_drv = (v(xdut.drv_outp) + v(xdut.drv_outn))/2
wrdata kick_off.txt cm_main cm_p1 cm_p2 cm_drv
reset
.include apply_codes.inc
alter vcal dc = $&trim_high
alter iical1 dc = $&held_full
alter iical2 dc = $&held_full
tran 1p 6n 0 10p
let cm_main = (v(xdut.main_outp) + v(xdut.main_outn))/2
let cm_p1 = (v(xdut.p1_outp) + v(xdut.p1_outn))/2
let cm_p2 = (v(xdut.p2_outp) + v(xdut.p2_outn))/2
let cm_drv = (v(xdut.drv_outp) + v(xdut.drv_outn))/2
wrdata kick_on.txt cm_main cm_p1 cm_p2 cm_drv
.endc
.end
