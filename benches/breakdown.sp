breakdown: peak collector swing at full drive, and breakdown of whole stages and the driver on their own bias
.include board.inc
.include ../blocks/zebda.sp

* Truncation error at 0.1%, as in the other transient benches of the whole amplifier.
.option reltol=1e-3

* The output-stage and spare-driver supplies each carry a ramp, off until the control block
* switches it on, that sweeps them from 1.2 V to 4 V in 200 ns for the breakdown search.
Vsup vsup 0 {vdd}
Vsup_pa vsup_pa_dc 0 {vdd}
Bramp_pa vsup_pa vsup_pa_dc V=v(ramp_on)*((1.2 - vdd) + 2.8*min(time/200n, 1))
Vramp_on ramp_on 0 0
Rramp_on ramp_on 0 1meg
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
.include codes.inc

* references, with the calibration currents as sources that the control block can set
Xref_iref iref refpush i=20u
Xref_main iref_main refpull i={iref_main}
Xref_ith1 ith_p1 refpull i={ith_peak}
Xref_ith2 ith_p2 refpull i={ith_peak}
Iical1 0 ical_p1 dc {ical_p1}
Iical2 0 ical_p2 dc {ical_p2}
Rical1 ical_p1 0 10meg
Rical2 ical_p2 0 10meg
Vlevel_full level_full 0 {ical_full}
Rlevel_full level_full 0 1meg
Xload rf_out 0 rfport

* full drive from 0.2 ns on
Vamp amp 0 PWL(0 0 0.2n {full_drive})
Brf rf_src 0 V=v(amp)*sin(2*pi*carrier*time)
Xsrc rf_in rf_src rfport

Xdut rf_in rf_out vcc vcc_pa 0 iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

* A second driver on its own collector supply, for its breakdown sweep. It takes the
* chip's own bias chain (balun centre tap, 20 uA reference) and a 50 ohm load.
Vdrv vdrv_dc 0 {vdd}
Bramp_drv vdrv vdrv_dc V=v(ramp_on)*((1.2 - vdd) + 2.8*min(time/200n, 1))
Xbv_in bv_in bv_inp bv_inn bv_line 0 balun_in
Rbv_in bv_in 0 50
Xbv_drv bv_inp bv_inn bv_outp bv_outn bv_line bv_ib vcc 0 driver
Xbv_ib bv_ib refpush i=20u
Xbv_bal bv_outp bv_outn bv_out vdrv 0 balun_drv
Rbv_out bv_out 0 50

.control
set num_threads=1
setplot const
let vce_stage_peak = 0
let vce_drv_peak = 0
let ical_full = 0
let twice_stage = 0
let twice_drv = 0
.include trim.inc
let const.ical_full = v(level_full)

* Peak collector voltage at full drive; every emitter is at ground. The reset before it
* keeps the transient's operating point from stalling in gmin stepping after the search.
reset
.include apply_codes.inc
save xdut.main_outp xdut.main_outn xdut.p1_outp xdut.p1_outn xdut.p2_outp xdut.p2_outn xdut.drv_outp xdut.drv_outn
tran 1p 2.5n 0 2p
meas tran vc_main_p max v(xdut.main_outp) from=1n to=2.5n
meas tran vc_main_n max v(xdut.main_outn) from=1n to=2.5n
meas tran vc_p1_p max v(xdut.p1_outp) from=1n to=2.5n
meas tran vc_p1_n max v(xdut.p1_outn) from=1n to=2.5n
meas tran vc_p2_p max v(xdut.p2_outp) from=1n to=2.5n
meas tran vc_p2_n max v(xdut.p2_outn) from=1n to=2.5n
meas tran vc_drv_p max v(xdut.drv_outp) from=1n to=2.5n
meas tran vc_drv_n max v(xdut.drv_outn) from=1n to=2.5n
let vce_stage_peak = vc_main_p
foreach node vc_main_n vc_p1_p vc_p1_n vc_p2_p vc_p2_n
  if $node gt vce_stage_peak
    let vce_stage_peak = $node
  end
end
let vce_drv_peak = vc_drv_p
if vc_drv_n gt vce_drv_peak
  let vce_drv_peak = vc_drv_n
end
let const.vce_stage_peak = vce_stage_peak
let const.vce_drv_peak = vce_drv_peak

* Whole stages on their real bias network, DAC at code 63 and the peak rectifiers held
* at their held-on level, ramped until the collector current doubles from its value at 1.2 V.
* The ramp is a slow transient rather than a DC sweep, because DC points past 2 V fell back
* to ngspice's transient operating point one by one. The reset comes first, because an
* operating point sought after a transient stalled in gmin stepping.
reset
foreach stage main p1 p2
  alter vd5_$stage dc = $&trim_high
  alter vd4_$stage dc = $&trim_high
  alter vd3_$stage dc = $&trim_high
  alter vd2_$stage dc = $&trim_high
  alter vd1_$stage dc = $&trim_high
  alter vd0_$stage dc = $&trim_high
end
alter vcal dc = $&trim_high
alter iical1 dc = $&ical_full
alter iical2 dc = $&ical_full
alter vramp_on dc = 1
save vcc_pa i(vsup_pa) vdrv i(vdrv)
tran 0.2n 200n
let ipa = -i(vsup_pa)
let idrv = -i(vdrv)
meas tran ipa_start find ipa at=0
meas tran idrv_start find idrv at=0
let const.twice_stage = 2*ipa_start
let const.twice_drv = 2*idrv_start
meas tran bv_stage find v(vcc_pa) when ipa=$&twice_stage
meas tran bv_drv find v(vdrv) when idrv=$&twice_drv

let ratio_stage = const.vce_stage_peak/bv_stage
let ratio_drv = const.vce_drv_peak/bv_drv
let swing_ratio = ratio_stage
if ratio_drv gt swing_ratio
  let swing_ratio = ratio_drv
end
let vce_stage_peak = const.vce_stage_peak
let vce_drv_peak = const.vce_drv_peak
print vce_stage_peak vce_drv_peak bv_stage bv_drv ratio_stage ratio_drv swing_ratio
.endc
.end
