internal_stability: driving-point impedances at the stage and driver bases of the whole amplifier, 0.1 to 100 GHz
.include board.inc
.include ../blocks/zebda.sp

* 1 pS from every node to ground, as in the small-signal bench, for the held-on operating points
.option rshunt=1e12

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

* held levels of each state, read by the control block
.csparam quiescent_ical1={ical_p1}
.csparam quiescent_ical2={ical_p2}
.csparam held_full={ical_full}

* 50 ohm ports with their DC blocks, as in the small-signal bench
Xport_in rf_in 0 rfport
Xport_out rf_out 0 rfport

Xdut rf_in rf_out vcc vcc_pa gnd iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

* Injections at each pair of bases, all off until a sweep sets one. Idm_* pushes its current
* into the p base and draws the same out of the n base; Icmp_* and Icmn_* push into both.
Idm_drv xdut.drv_inn xdut.drv_inp dc 0 ac 0
Icmp_drv 0 xdut.drv_inp dc 0 ac 0
Icmn_drv 0 xdut.drv_inn dc 0 ac 0
Idm_main xdut.main_inn xdut.main_inp dc 0 ac 0
Icmp_main 0 xdut.main_inp dc 0 ac 0
Icmn_main 0 xdut.main_inn dc 0 ac 0
Idm_p1 xdut.p1_inn xdut.p1_inp dc 0 ac 0
Icmp_p1 0 xdut.p1_inp dc 0 ac 0
Icmn_p1 0 xdut.p1_inn dc 0 ac 0
Idm_p2 xdut.p2_inn xdut.p2_inp dc 0 ac 0
Icmp_p2 0 xdut.p2_inp dc 0 ac 0
Icmn_p2 0 xdut.p2_inn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include trim.inc

* quiescent: trimmed, peaks off
setplot const
let state_cal = 0
let state_ical1 = quiescent_ical1
let state_ical2 = quiescent_ical2
set state = quiescent
.include inject.inc

* peaks held on at the full-drive level
setplot const
let state_cal = trim_high
let state_ical1 = held_full
let state_ical2 = held_full
set state = full
.include inject.inc
.endc
.end
