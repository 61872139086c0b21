internal_kick: one-sided current kick at the main stage's p base of the whole amplifier, peaks held on
.include board.inc
.include ../blocks/zebda.sp

* KLU for the long transient, as in the other whole-amplifier transients
.option klu
.option rshunt=1e12

* a 3 fC kick, small enough to stay linear
.param kick=0.3m kick_at=0.5n kick_width=10p

* supplies and ground through their bond wires
Vsup vsup 0 {vdd}
Vsup_pa vsup_pa 0 {vdd}
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
Xbw_gnd 0 gnd bondwire
.include codes.inc

* references without the RF load of pins.inc
Xref_iref iref refpush i=20u
Xref_main iref_main refpull i={iref_main}
Xref_ith1 ith_p1 refpull i={ith_peak}
Xref_ith2 ith_p2 refpull i={ith_peak}
Iical1 0 ical_p1 dc {ical_p1}
Iical2 0 ical_p2 dc {ical_p2}
Rical1 ical_p1 0 10meg
Rical2 ical_p2 0 10meg
.csparam held_full={ical_full}

* 50 ohm ports with their DC blocks
Xport_in rf_in 0 rfport
Xport_out rf_out 0 rfport

Xdut rf_in rf_out vcc vcc_pa gnd iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

* the kick, into the p base alone, zero at the operating points
Ikick 0 xdut.main_inp pulse(0 {kick} {kick_at} 2p 2p {kick_width} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include trim.inc

* peaks held on at the full-drive level
reset
.include apply_codes.inc
alter vcal dc = $&trim_high
alter iical1 dc = $&held_full
alter iical2 dc = $&held_full
save xdut.drv_outp xdut.drv_outn xdut.main_outp xdut.main_outn xdut.p1_outp xdut.p1_outn xdut.p2_outp xdut.p2_outn
tran 1p 5n 0 1p
foreach site drv main p1 p2
  let dm_{$site} = v(xdut.{$site}_outp) - v(xdut.{$site}_outn)
  let cm_{$site} = (v(xdut.{$site}_outp) + v(xdut.{$site}_outn))/2
end
wrdata kick.txt dm_drv cm_drv dm_main cm_main dm_p1 cm_p1 dm_p2 cm_p2
.endc
.end
