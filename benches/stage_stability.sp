stage_stability: the main power stage of the core as a differential two-port between its stage balun and its combiner primary
.include board.inc
.include ../blocks/idac6.sp
.include ../blocks/bias.sp
.include ../blocks/balun_stage.sp
.include ../blocks/core.sp
.include ../blocks/combiner.sp
.include ../blocks/values.inc
.param inductor_skin = 0

* KLU in place of Sparse 1.3 for the extracted core: mu_min the same to five digits at tt, both
* supply ends, in about a third of the time.
.option klu

* differential kick at the bases in the full-drive state
.param kick=0.3m kick_at=100p kick_width=10p

* supplies as the top level decouples them
Vsup vsup 0 {vdd}
Vsup_pa vsup_pa 0 {vdd}
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
XCD1 vcc 0 cap_cmim w=40u l=40u m=8
XCD2 vcc_pa 0 cap_cmim w=40u l=40u m=8
XCS1 vcc snub_cc cap_cmim w=40u l=40u m=16
XRS1 snub_cc 0 0 rppd w=44u l=0.5u b=0
XCS2 vcc_pa snub_pa cap_cmim w=40u l=40u m=16
XRS2 snub_pa 0 0 rppd w=44u l=0.5u b=0


* references
Xref_dac ib_dac refpush i=20u
Xref_bias ib_bias refpush i=20u

* bias DAC and bias block with the main stage's values, code 0 to start
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Xdac d5 d4 d3 d2 d1 d0 idac ib_dac vcc 0 idac6 nmul={dac_main_nmul} ndiv={dac_main_ndiv} wu={dac_main_wu} nref={dac_main_nref}
+ nfix={dac_main_nfix} wsw={dac_main_wsw}
Xbias idac lift line ib_bias vcc 0 bias nib={bias_main_nib} cc={bias_main_cc}

* The lift pin keeps the block's own 200 ohm to ground, which also carries the reference
* emitters' current (about the DAC current). The bench current on lift sets the state: near
* minus the DAC current the line sits as with lift grounded, less lowers it and more lifts it.
Ilift 0 lift dc -0.68m
Rlift_src lift 0 10meg
Clift_src lift 0 1p

* replica into the main comparator's sense string, about 90 mV at 2.67 mA
Rrep vcc rep 34

* The peak stages of the core sit off, their bases and lines grounded. They are mirror
* images of the main stage and extract the same to 0.1 fF on every port net.
Rrep_p1 vcc rep_p1 34
Rrep_p2 vcc rep_p2 34
Xdut inp inn outp outn line rep 0 0 vcc_pa vcc_pa 0 rep_p1 0 0 vcc_pa vcc_pa 0 rep_p2 vcc_pa 0 core

* Ports. Port 1 is the differential voltage across the bases, where the stage balun's
* secondary ends meet them, and port 2 the differential voltage across the collectors,
* where the combiner's main primary ends meet them. Both are floating 100 ohm ports (50 ohm
* a side) and carry the differential mode alone. The common mode of each pair is terminated
* by the real block below: an E source holds one node at the pair's average voltage, the
* block's two ends sit on that node, and the current the block passes is returned half into
* each device pin. With both ends on one node the balun's windings cancel their own flux, so
* the block presents exactly its centre-tap path, to the bias line at the bases and to
* vcc_pa at the collectors, and loads the differential mode not at all. The other primaries
* of the combiner are left open, so the other stages reach this one only through vcc_pa.
* Whether mu exceeds 1 does not depend on the ports' reference impedance, only its value does.
* The ports keep their 100 ohm in the transient, so the kick tests the stage as mu assumes it,
* stable with its own port terminations.
Vport1 inp inn dc 0 ac 1 portnum 1 z0 100
Vport2 outp outn dc 0 ac 0 portnum 2 z0 100

* base common mode through the stage balun's centre tap
Ecm_base cm_base 0 poly(2) inp 0 inn 0 0 0.5 0.5
Xbal_cm balun_in tap_base tap_base line 0 balun_stage
Rbal_in balun_in 0 50
Vtap_base tap_base cm_base 0
Fbase_p 0 inp Vtap_base 0.5
Fbase_n 0 inn Vtap_base 0.5

* collector common mode through the main primary's centre tap
Ecm_coll cm_coll 0 poly(2) outp 0 outn 0 0 0.5 0.5
Xcomb_cm tap_coll tap_coll p1p p1n p2p p2n comb_out vcc_pa 0 combiner
Rcomb_out comb_out 0 50
Vtap_coll tap_coll cm_coll 0
Fcoll_p 0 outp Vtap_coll 0.5
Fcoll_n 0 outn Vtap_coll 0.5

* kick, zero in the DC and small-signal analyses
Ikick inn inp pulse(0 {kick} {kick_at} 2p 2p {kick_width} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Stage DC currents of the states, collector current of both sides. The peak stage idles
* just below turn-on, the main stage at its trimmed target, and the two held-on states stand
* for the DC current of a stage near 6 dB back-off and at full drive.
setplot const
let i_idle = 0.15m
let i_quiescent = 4.0m
let i_back6 = 8.0m
let i_full = 12.0m
let lift_idle = 1
let lift_quiescent = 1
let lift_back6 = 1
let lift_full = 1
let vhi = 0

* Stage current against lift current, at code 0 for the idle state and at code 32 for the
* others. A sweep needs one operating point and walks on from it.
dc Ilift -1.1m -0.5m 5u
meas dc lift_at_idle when i(vtap_coll)=const.i_idle
let const.lift_idle = lift_at_idle
let const.vhi = v(vsup)[0]
wrdata dc_code0.txt i(vtap_coll) v(line) v(lift)
alter vd5 dc = $&const.vhi
dc Ilift -1.0m -0.35m 5u
meas dc lift_at_quiescent when i(vtap_coll)=const.i_quiescent
meas dc lift_at_back6 when i(vtap_coll)=const.i_back6
meas dc lift_at_full when i(vtap_coll)=const.i_full
let const.lift_quiescent = lift_at_quiescent
let const.lift_back6 = lift_at_back6
let const.lift_full = lift_at_full
wrdata dc_code32.txt i(vtap_coll) v(line) v(lift)

* S-parameters in each state, fixed inductor loss (states 0 to 3)
alter vd5 dc = 0
alter ilift dc = $&const.lift_idle
sp dec 120 1G 60G
wrdata sp_0.txt S_1_1 S_2_1 S_1_2 S_2_2
alter vd5 dc = $&const.vhi
alter ilift dc = $&const.lift_quiescent
sp dec 120 1G 60G
wrdata sp_1.txt S_1_1 S_2_1 S_1_2 S_2_2
alter ilift dc = $&const.lift_back6
sp dec 120 1G 60G
wrdata sp_2.txt S_1_1 S_2_1 S_1_2 S_2_2
alter ilift dc = $&const.lift_full
sp dec 120 1G 60G
wrdata sp_3.txt S_1_1 S_2_1 S_1_2 S_2_2

* the same with DC plus skin-effect loss (states 4 to 7); reset drops the alters
alterparam inductor_skin=1
reset
alter ilift dc = $&const.lift_idle
sp dec 120 1G 60G
wrdata sp_4.txt S_1_1 S_2_1 S_1_2 S_2_2
alter vd5 dc = $&const.vhi
alter ilift dc = $&const.lift_quiescent
sp dec 120 1G 60G
wrdata sp_5.txt S_1_1 S_2_1 S_1_2 S_2_2
alter ilift dc = $&const.lift_back6
sp dec 120 1G 60G
wrdata sp_6.txt S_1_1 S_2_1 S_1_2 S_2_2
alter ilift dc = $&const.lift_full
sp dec 120 1G 60G
wrdata sp_7.txt S_1_1 S_2_1 S_1_2 S_2_2

* differential kick at the bases, full-drive state, fixed loss
alterparam inductor_skin=0
reset
alter vd5 dc = $&const.vhi
alter ilift dc = $&const.lift_full
save inp inn outp outn
tran 1p 3n 0 2p
let dm_base = v(inp) - v(inn)
let dm_coll = v(outp) - v(outn)
wrdata kick.txt dm_base dm_coll
.endc
.end
