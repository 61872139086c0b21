breakdown: peak collector swing of every stage and the driver at full drive and 1.32 V
.include board.inc
.include ../blocks/zebda.sp

Vsup vsup 0 {vdd}
Vsup_pa vsup_pa 0 {vdd}
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
.include codes.inc

.include pins.inc

* full drive from 0.2 ns on
Vamp amp 0 PWL(0 0 0.2n {full_drive})
Brf rf_src 0 V=v(amp)*sin(2*pi*carrier*time)
Xsrc rf_in rf_src rfport

Xdut rf_in rf_out vcc vcc_pa 0 iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

.control
set num_threads=1
.include trim.inc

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
print vce_stage_peak vce_drv_peak
.endc
.end
