* ZEBDA top level: driver, splitter, three stages, combiner, bias and calibration path
.include driver.sp
.include balun_in.sp
.include balun_drv.sp
.include splitter.sp
.include balun_stage.sp
.include core.sp
.include combiner.sp
.include biasgen.sp
.include idac6.sp
.include bias.sp
.include bias_peak.sp
.include comparator.sp
.include rectifier.sp
.include values.inc

.subckt zebda rf_in rf_out vcc vcc_pa gnd iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2

* driver
Xbal_in rf_in drv_inp drv_inn drv_line gnd balun_in
Xdrv drv_inp drv_inn drv_outp drv_outn drv_line ib_drv vcc gnd driver
Xbal_drv drv_outp drv_outn drv_out vcc gnd balun_drv

* splitter and stage baluns
Xsplit drv_out in_main in_p1 in_p2 gnd splitter
Xbal_main in_main main_inp main_inn line_main gnd balun_stage
Xbal_p1 in_p1 p1_inp p1_inn line_p1 gnd balun_stage
Xbal_p2 in_p2 p2_inp p2_inn line_p2 gnd balun_stage

* power stages and combiner; the stages decouple their own collector supply. The core is drawn
* (layout/core.tcl), and sign-off simulates its extraction in place of core.sp.
Xcore main_inp main_inn main_outp main_outn line_main rep_main
+ p1_inp p1_inn p1_outp p1_outn line_p1 rep_p1
+ p2_inp p2_inn p2_outp p2_outn line_p2 rep_p2 vcc_pa gnd core
Xcomb main_outp main_outn p1_outp p1_outn p2_outp p2_outn rf_out vcc_pa gnd combiner

* reference currents
Xgen iref ib_dac_main ib_dac_p1 ib_dac_p2 ib_bias_main ib_bias_p1 ib_bias_p2
+ ib_cmp_main ib_cmp_p1 ib_cmp_p2 ib_ref_p1 ib_ref_p2 ib_drv vcc gnd biasgen mref={peak_ref_m}

* main stage bias
Xdac_main cm5 cm4 cm3 cm2 cm1 cm0 idac_main ib_dac_main vcc gnd idac6 nmul={dac_main_nmul} ndiv={dac_main_ndiv} wu={dac_main_wu} nref={dac_main_nref}
+ nfix={dac_main_nfix} wsw={dac_main_wsw}
Xbias_main idac_main gnd line_main ib_bias_main vcc gnd bias nib={bias_main_nib} cc={bias_main_cc}
Xcmp_main rep_main rep_main iref_main cal_active cmp_main ib_cmp_main vcc gnd comparator

* peak-1 bias and envelope path
Xdac_p1 ca5 ca4 ca3 ca2 ca1 ca0 lift_p1 ib_dac_p1 vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
+ nfix={dac_peak_nfix} wsw={dac_peak_wsw}
Xbias_p1 ib_ref_p1 lift_p1 line_p1 ib_bias_p1 vcc gnd bias_peak nib={bias_peak_nib} cc={bias_peak_cc}
+ nxref={bias_peak_nxref} wf={bias_peak_wf}
Xcmp_p1 rep_p1 vcc ith_p1 cal_active cmp_p1 ib_cmp_p1 vcc gnd comparator
Xrect_p1 p1_inp p1_inn ical_p1 cal_active lift_p1 vcc gnd rectifier rlift={rect_rlift} rs={rect_rs}
+ cs={rect_cs} cf={rect_cf} nxd={rect_nxd}

* peak-2 bias and envelope path
Xdac_p2 cb5 cb4 cb3 cb2 cb1 cb0 lift_p2 ib_dac_p2 vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
+ nfix={dac_peak_nfix} wsw={dac_peak_wsw}
Xbias_p2 ib_ref_p2 lift_p2 line_p2 ib_bias_p2 vcc gnd bias_peak nib={bias_peak_nib} cc={bias_peak_cc}
+ nxref={bias_peak_nxref} wf={bias_peak_wf}
Xcmp_p2 rep_p2 vcc ith_p2 cal_active cmp_p2 ib_cmp_p2 vcc gnd comparator
Xrect_p2 p2_inp p2_inn ical_p2 cal_active lift_p2 vcc gnd rectifier rlift={rect_rlift} rs={rect_rs}
+ cs={rect_cs} cf={rect_cf} nxd={rect_nxd}

* supply decoupling, 8 x 2.4 pF on each supply
XCD1 vcc gnd cap_cmim w=40u l=40u m=8
XCD2 vcc_pa gnd cap_cmim w=40u l=40u m=8

* Snubbers: the bond wire and the decoupling ring near 1.2 GHz, and with the peaks on that
* ring grew in common mode. 38 pF through about 4 ohm, near the ring's own impedance, damps it.
XCS1 vcc snub_cc cap_cmim w=40u l=40u m=16
XRS1 snub_cc gnd gnd rppd w=44u l=0.5u b=0
XCS2 vcc_pa snub_pa cap_cmim w=40u l=40u m=16
XRS2 snub_pa gnd gnd rppd w=44u l=0.5u b=0
.ends zebda
