rectifier: lift against base amplitude, ripple, and envelope bandwidth from the peak-1 rectifier to its line
.include board.inc
.include ../blocks/values.inc
.include ../blocks/biasgen.sp
.include ../blocks/idac6.sp
.include ../blocks/bias_peak.sp
.include ../blocks/balun_stage.sp
.include ../blocks/stage.sp
.include ../blocks/stage_wires.sp
.include ../blocks/rectifier.sp

* Full drive is the source amplitude into the balun that gives about 355 mV a side at the
* stage bases at tt. The staircase runs from 0.2 to 1.2 of it, 1 ns a step.
.param afull=0.675 f0=26e9 tstep=1n
.csparam afull_c={afull}

Vsup vsup 0 {vdd}
Xbw vsup vcc bondwire
Vgnd gpad 0 0
Xbg gpad gnd bondwire

* reference distribution of the product, with the outputs that other blocks take dumped to ground
Xiref iref refpush i=20u
Xgen iref gnd ib_dac gnd gnd ib_bias gnd gnd gnd gnd ib_ref gnd gnd vcc gnd biasgen mref={peak_ref_m}

* peak-1 path at mid code, released
Vd5 d5 gnd {vdd}
Vd4 d4 gnd 0
Vd3 d3 gnd 0
Vd2 d2 gnd 0
Vd1 d1 gnd 0
Vd0 d0 gnd 0
Xdac d5 d4 d3 d2 d1 d0 lift ib_dac vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
+ nfix={dac_peak_nfix} wsw={dac_peak_wsw}
Xbias ib_ref lift line ib_bias vcc gnd bias_peak nib={bias_peak_nib} cc={bias_peak_cc} nxref={bias_peak_nxref} wf={bias_peak_wf}
Xbal bin inp inn line gnd balun_stage
Xst inp inn vcc vcc line vcc vcc gnd stage
Xwst inp inn vcc vcc line vcc gnd stage_wires
Xical ical refpush i={ical_p1}
* released; the held level shows in the peak searches of the benches that trim
Vhold hold gnd 0
Xrect inp inn ical hold lift vcc gnd rectifier rlift={rect_rlift} rs={rect_rs}
+ cs={rect_cs} cf={rect_cf} nxd={rect_nxd}

* Envelope path test current into the lift node beside the rectifier: 1 A AC at idle, and in
* the transient a 40 uA step at 2.5 ns, switched on by son, about 8 mV on the lift.
Iac gnd lift dc 0 ac 1
Vson son 0 0
Vramp ramp 0 pwl(0 0 2.5n 0 2.51n 1)
Bstep gnd lift i = 40u*v(son)*v(ramp)

* drive staircase
Venv env 0 pwl(0 0 1n 0 1.02n {0.2*afull} 2n {0.2*afull} 2.02n {0.33*afull} 3n {0.33*afull}
+ 3.02n {0.5*afull} 4n {0.5*afull} 4.02n {0.7*afull} 5n {0.7*afull} 5.02n {afull} 6n {afull}
+ 6.02n {1.2*afull} 7n {1.2*afull})
* the staircase while stair is 1, a steady drive of amplitude v(level) for the step runs
Vstair stair 0 1
Vlevel level 0 0
Bsrc src 0 v = (v(env)*v(stair) + v(level))*sin(2*pi*f0*time)
Rsrc src bin 50

* ripple demodulators on the line at the carrier and its second harmonic
Brc rc 0 v = v(line)*cos(2*pi*f0*time)
Brs rs 0 v = v(line)*sin(2*pi*f0*time)
Bhc hc 0 v = v(line)*cos(4*pi*f0*time)
Bhs hs 0 v = v(line)*sin(4*pi*f0*time)
* the base difference is clamped, since gmin stepping can overflow its square
Bsq sq 0 v = max(min(v(inp) - v(inn), 10), -10)*max(min(v(inp) - v(inn), 10), -10)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Envelope bandwidth at idle, where an AC analysis can take the operating point. The row is
* the lowest of the driven runs below, since a drive slows the path.
ac dec 40 1e6 2e10
let zline = mag(v(line))
meas ac zline_lf find zline at=1e6
let gline = zline/zline_lf
meas ac env_bw_idle_hz when gline=0.7071 fall=1
meas ac env_peaking_idle max gline
let env_bw_idle_ghz = env_bw_idle_hz/1e9
print zline_lf env_bw_idle_ghz env_peaking_idle

save v(sq) v(rc) v(rs) v(hc) v(hs) v(line) v(lift) v(vsup)
tran 1p 7n 0 2p

* idle and each step, last 13 periods; amplitude a side at the stage bases
meas tran lift_idle avg v(lift) from=0.5n to=1n
meas tran sq1 avg v(sq) from=1.5n to=2n
meas tran l1 avg v(lift) from=1.5n to=2n
meas tran sq2 avg v(sq) from=2.5n to=3n
meas tran l2 avg v(lift) from=2.5n to=3n
meas tran sq3 avg v(sq) from=3.5n to=4n
meas tran l3 avg v(lift) from=3.5n to=4n
meas tran sq4 avg v(sq) from=4.5n to=5n
meas tran l4 avg v(lift) from=4.5n to=5n
meas tran sq5 avg v(sq) from=5.5n to=6n
meas tran l5 avg v(lift) from=5.5n to=6n
meas tran sq6 avg v(sq) from=6.5n to=7n
meas tran l6 avg v(lift) from=6.5n to=7n
meas tran line_full avg v(line) from=5.5n to=6n
meas tran rc5 avg v(rc) from=5.5n to=6n
meas tran rs5 avg v(rs) from=5.5n to=6n
meas tran hc5 avg v(hc) from=5.5n to=6n
meas tran hs5 avg v(hs) from=5.5n to=6n
let amp_02 = sqrt(sq1/2)
let amp_033 = sqrt(sq2/2)
let amp_05 = sqrt(sq3/2)
let amp_07 = sqrt(sq4/2)
let amp_full = sqrt(sq5/2)
let amp_12 = sqrt(sq6/2)
* lift added by the drive, in mV
let lift_02_mv = (l1 - lift_idle)*1000
let lift_033_mv = (l2 - lift_idle)*1000
let lift_05_mv = (l3 - lift_idle)*1000
let lift_07_mv = (l4 - lift_idle)*1000
let lift_full_mv = (l5 - lift_idle)*1000
let lift_12_mv = (l6 - lift_idle)*1000
let line_full_v = line_full
* carrier ripple on the line at full drive against the lift that the drive adds
let ripple_db = 20*log10(2*sqrt(rc5^2 + rs5^2)/(l5 - lift_idle))
let ripple2_db = 20*log10(2*sqrt(hc5^2 + hs5^2)/(l5 - lift_idle))
print amp_02 amp_033 amp_05 amp_07 amp_full amp_12
print lift_02_mv lift_033_mv lift_05_mv lift_07_mv lift_full_mv lift_12_mv line_full_v ripple_db ripple2_db

* Steady drives of 1 and 1.2 of full drive, each run with and without the current step. The
* line drifts for nanoseconds after the drive starts, so the post script takes the step's
* response as the difference of the two runs. The path is slowest at one of these two drives at
* every corner, and 0.33 and 0.5 of full drive, which were also run, were always faster.
* The two runs' different time grids leave noise in their difference, 0.15 mV at a 2 ps cap and
* about 0.1 mV at 1 ps, so these runs cap the step at 1 ps, and the step is 40 uA: at 20 uA the
* response at ff_cold (about 3 mV) did not settle within 3% for that noise.
* An operating point sought after a transient can stall, so each run starts from a reset,
* which also drops the alters.
foreach level 100 120
  reset
  let amplitude = $level/100*afull_c
  alter @vstair[dc] = 0
  alter @vlevel[dc] = amplitude
  alter @vson[dc] = 1
  save v(line) v(ramp)
  tran 1p 6.5n 0 1p
  let vline = v(line)
  let ramp = v(ramp)
  wrdata step{$level}_on.txt vline ramp
  reset
  let amplitude = $level/100*afull_c
  alter @vstair[dc] = 0
  alter @vlevel[dc] = amplitude
  save v(line) v(ramp)
  tran 1p 6.5n 0 1p
  let vline = v(line)
  let ramp = v(ramp)
  wrdata step{$level}_off.txt vline ramp
end

.endc
.end
