breakdown: peak collector-emitter voltage at the saturating drive over breakdown under base drive
.include board.inc
.include ../blocks/zebda.sp

* Transient at 0.1% truncation error, as in the top bench.
.option reltol=1e-3

* KLU in place of Sparse 1.3 halves the CPU time, and moved the swing ratio by under 1e-4 at
* every corner.
.option klu

* 1 pS from every node to ground, as in the power sweep, for the search's operating points
.option rshunt=1e12

* A gmin of 100 pS, 0.1 nA a volt across each junction. Under KLU at 1.32 V the search's first
* operating point at tt, and the staircase's after the search at ss_hot, failed gmin and source
* stepping and the transient fallback at the default 1 pS; the same decks converged with it.
.option gmin=1e-10

* KLU takes a pivot at 1% of its column's largest entry rather than 0.1%. At ff_cold and 1.32 V
* the staircase's operating point after the search failed gmin and source stepping and the
* transient fallback at 0.1%, once the combiner's z34 became a high-pass tee, and converged at 1%.
.option pivrel=1e-2

Vsup vsup 0 {vdd}
Vsup_pa vsup_pa 0 {vdd}
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
.include pins.inc
.include codes.inc

* Drive. With mode at 0 a staircase of 0.9 ns steps finds the saturating drive, as the power
* sweep does: its two small-signal steps at 26 and 23.6 dB below full drive, then 2.4 dB steps
* from 4.8 dB below full drive to 12 dB above it. With mode at 1 the amplitude held is set from
* 0.2 ns on.
.param tstep=0.9n
.param nsteps=10
.csparam step_time={tstep}
.csparam step_count={nsteps}
.csparam drive_full={full_drive}
.csparam carrier_hz={carrier}
Vmode mode 0 0
Vheld held 0 0
Bstep step 0 V=min(floor(time/tstep), nsteps-1)
Blevel level 0 V=-26 + 2.4*min(v(step), 1) + 18.8*min(max(v(step) - 1, 0), 1) + 2.4*max(v(step) - 2, 0)
Bamp amp 0 V=(1 - v(mode))*{full_drive}*pow(10, v(level)/20) + v(mode)*v(held)*min(time/0.2n, 1)
Brf rf_src 0 V=v(amp)*sin(2*pi*carrier*time)
Xsrc rf_in rf_src rfport

* output phasor at the carrier, averaged over a window in the control block
Bout_c out_c 0 V=v(rf_out)*cos(2*pi*carrier*time)
Bout_s out_s 0 V=v(rf_out)*sin(2*pi*carrier*time)

Xdut rf_in rf_out vcc vcc_pa 0 iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

* Line resistance probes, AC only. The driver line is about 300 times the resistance of a
* stage line, and 1 A into it moves the stage lines by 7 to 23% of their own reading, so its
* probe is 1 mA. The stage lines move each other by under 0.1%.
Iprobe_main 0 xdut.line_main dc 0 ac 1
Iprobe_p1 0 xdut.line_p1 dc 0 ac 1
Iprobe_p2 0 xdut.line_p2 dc 0 ac 1
Iprobe_drv 0 xdut.drv_line dc 0 ac 1e-3

* Breakdown units, one for each stage line and one for the driver, each with the 50 ohm
* ballast of its block and fed from the Thevenin equivalent of its base network. Source
* values are set from the run itself, and the units stay off until then: at 85 C and 1.32 V a
* unit held at 0.8 V ran away and stalled the staircase's operating point. The collectors share the swept supply vce, each
* through its own ammeter and feed resistor rf_* (1 mohm while Vce is held at 1.2 V).
Vce vce 0 1.2

Vth_main th_main 0 0
Rth_main th_main bb_main 1
XRB_main bb_main b_main 0 rppd w=4u l=0.5u b=0
XQ_main c_main b_main 0 0 npn13G2 Nx=1
Vic_main vce f_main 0
Rf_main f_main c_main 1m

Vth_p1 th_p1 0 0
Rth_p1 th_p1 bb_p1 1
XRB_p1 bb_p1 b_p1 0 rppd w=4u l=0.5u b=0
XQ_p1 c_p1 b_p1 0 0 npn13G2 Nx=1
Vic_p1 vce f_p1 0
Rf_p1 f_p1 c_p1 1m

Vth_p2 th_p2 0 0
Rth_p2 th_p2 bb_p2 1
XRB_p2 bb_p2 b_p2 0 rppd w=4u l=0.5u b=0
XQ_p2 c_p2 b_p2 0 0 npn13G2 Nx=1
Vic_p2 vce f_p2 0
Rf_p2 f_p2 c_p2 1m

Vth_drv th_drv 0 0
Rth_drv th_drv bb_drv 1
XRB_drv bb_drv b_drv 0 rppd w=4u l=0.5u b=0
XQ_drv c_drv b_drv 0 0 npn13G2 Nx=1
Vic_drv vce f_drv 0
Rf_drv f_drv c_drv 1m

.control
set num_threads=1

* Figures kept across analyses live in the const plot, created here and updated by name.
setplot const
foreach name rline_main rline_p1 rline_p2 rline_drv rhalf_main rhalf_p1 rhalf_p2 rhalf_drv
+ vth_main vth_p1 vth_p2 vth_drv rth_main rth_p1 rth_p2 rth_drv
+ ic0_main ic0_p1 ic0_p2 ic0_drv ic2_main ic2_p1 ic2_p2 ic2_drv
+ rfeed_main rfeed_p1 rfeed_p2 rfeed_drv vce_stage_peak vce_drv_peak
+ pin_sat_dbm drive_sat_db drive_sat_v vce_main_peak vce_p1_peak vce_p2_peak
  let $name = 0
end

* Units that share a line move it together under avalanche, so each sees the line's own
* resistance times the RF units on it (not the replicas, whose collectors stay near VCC),
* and half its balun secondary times the units on a side.
let units_stage = 24
let side_stage = 12
let units_drv = 20
let side_drv = 10

* The amplifier's own start-up trim at this supply, then the staircase. The reset keeps the
* transient's operating point from stalling in gmin stepping after the search.
.include trim.inc
reset
.include apply_codes.inc
save amp out_c out_s xdut.line_main xdut.line_p1 xdut.line_p2 xdut.drv_line
+ xdut.main_outp xdut.main_outn xdut.p1_outp xdut.p1_outn xdut.p2_outp xdut.p2_outn
+ xdut.drv_outp xdut.drv_outn
+ c_main c_p1 c_p2 c_drv i(vic_main) i(vic_p1) i(vic_p2) i(vic_drv)

* Output power over the last 8 carrier cycles of each step. The time step is capped at 1 ps
* against Gear's damping of the carrier, and the run stops 10 ps short of the last step's end,
* as in the power sweep.
let tstop = step_count*step_time - 10p
tran 1p $&tstop 0 1p
let period = 1/carrier_hz
let gain_db = vector(step_count)*0
let pin_dbm = vector(step_count)*0
let level_db = vector(step_count)*0
let k = 0
while k lt step_count
  let t_end = (k + 1)*step_time - 10p
  let t_window = t_end - 8*period
  meas tran out_re avg v(out_c) from=$&t_window to=$&t_end
  meas tran out_im avg v(out_s) from=$&t_window to=$&t_end
  meas tran amp_k avg v(amp) from=$&t_window to=$&t_end
  * phasor amplitude 2 sqrt(re^2 + im^2) into 50 ohm; available power of the source amplitude
  let pout_w = 2*(out_re^2 + out_im^2)/50
  let pin_w = amp_k^2/(8*50)
  let pin_dbm[k] = 10*log10(pin_w/1m)
  let gain_db[k] = 10*log10(pout_w/pin_w)
  let level_db[k] = 20*log10(amp_k/drive_full)
  let pin_k = pin_dbm[k]
  let gain_k = gain_db[k]
  echo "step $&k: input $&pin_k dBm, gain $&gain_k dB"
  let k = k + 1
end

* Saturation as the power sweep finds it: the first step past the small-signal pair whose gain
* has fallen 3 dB below their mean, interpolated in input power with the step before it. A
* crossing at the first high step would interpolate across the 18.8 dB gap, so it fails.
let target = (gain_db[0] + gain_db[1])/2 - 3
let high = 0
let k = 3
while k lt step_count
  if high eq 0
    if gain_db[k] le target
      let high = k
    end
  end
  let k = k + 1
end
if gain_db[2] le target
  echo "breakdown: gain already 3 dB down at the first high step, so the staircase starts too high"
  let high = 0
end
if high eq 0
  echo "breakdown: no step of the staircase reached 3 dB of gain drop"
  let sat_share = unknown_saturation
end
let low = high - 1
let sat_share = (gain_db[low] - target)/(gain_db[low] - gain_db[high])
let const.pin_sat_dbm = pin_dbm[low] + sat_share*(pin_dbm[high] - pin_dbm[low])
let const.drive_sat_db = level_db[low] + sat_share*(level_db[high] - level_db[low])
let const.drive_sat_v = drive_full*10^(const.drive_sat_db/20)
print const.code_main const.code_p1 const.code_p2
print pin_sat_dbm drive_sat_db drive_sat_v

* Every DAC at code 63 with the holds open. Code 63 gives the stages at least the peak swing of
* the trimmed codes (see the design notes).
reset
foreach stage main p1 p2
  alter vd5_$stage dc = $&trim_high
  alter vd4_$stage dc = $&trim_high
  alter vd3_$stage dc = $&trim_high
  alter vd2_$stage dc = $&trim_high
  alter vd1_$stage dc = $&trim_high
  alter vd0_$stage dc = $&trim_high
end
alter vcal dc = 0

* Line resistance at 1 MHz, as a magnitude. At code 63 the main line's real part is slightly
* negative (about -0.1 ohm from 1 kHz up at tt), and a positive source is the safe side here.
ac lin 1 1e6 1e6
let const.rline_main = mag(v(xdut.line_main))
let const.rline_p1 = mag(v(xdut.line_p1))
let const.rline_p2 = mag(v(xdut.line_p2))
let const.rline_drv = mag(v(xdut.drv_line))/1e-3

* DC resistance of half a secondary; its skin-effect sections short at DC
let const.rhalf_main = @r.xdut.xbal_main.xrsa.rdc[resistance]
let const.rhalf_p1 = @r.xdut.xbal_p1.xrsa.rdc[resistance]
let const.rhalf_p2 = @r.xdut.xbal_p2.xrsa.rdc[resistance]
let const.rhalf_drv = @r.xdut.xbal_in.xrsa.rdc[resistance]

* The saturating drive held at code 63. The peaks are taken from the onset on, where the lift
* and the supply ring overshoot, and the lines over the last 13 carrier cycles. The time step is
* capped at 1 ps: Gear at the steps that truncation error alone allowed read the swing ratio
* 1.016 against 1.021 at both 1 ps and 0.5 ps (scratch runs of the ff_cold, 1.32 V deck of the
* CI run of commit 3535ca6).
alter vmode dc = 1
let held_v = drive_sat_v
alter vheld dc = $&held_v
tran 1p 1.5n 0 1p
meas tran vc_main_p max v(xdut.main_outp) from=0.5n to=1.5n
meas tran vc_main_n max v(xdut.main_outn) from=0.5n to=1.5n
meas tran vc_p1_p max v(xdut.p1_outp) from=0.5n to=1.5n
meas tran vc_p1_n max v(xdut.p1_outn) from=0.5n to=1.5n
meas tran vc_p2_p max v(xdut.p2_outp) from=0.5n to=1.5n
meas tran vc_p2_n max v(xdut.p2_outn) from=0.5n to=1.5n
meas tran vc_drv_p max v(xdut.drv_outp) from=0.5n to=1.5n
meas tran vc_drv_n max v(xdut.drv_outn) from=0.5n to=1.5n
meas tran vline_main avg v(xdut.line_main) from=1n to=1.5n
meas tran vline_p1 avg v(xdut.line_p1) from=1n to=1.5n
meas tran vline_p2 avg v(xdut.line_p2) from=1n to=1.5n
meas tran vline_drv avg v(xdut.drv_line) from=1n to=1.5n

let const.vce_main_peak = vc_main_p
if vc_main_n gt vce_main_peak
  let const.vce_main_peak = vc_main_n
end
let const.vce_p1_peak = vc_p1_p
if vc_p1_n gt vce_p1_peak
  let const.vce_p1_peak = vc_p1_n
end
let const.vce_p2_peak = vc_p2_p
if vc_p2_n gt vce_p2_peak
  let const.vce_p2_peak = vc_p2_n
end
let const.vce_stage_peak = vce_main_peak
foreach peak vce_p1_peak vce_p2_peak
  if $peak gt vce_stage_peak
    let const.vce_stage_peak = $peak
  end
end
let const.vce_drv_peak = vc_drv_p
if vc_drv_n gt vce_drv_peak
  let const.vce_drv_peak = vc_drv_n
end

* Thevenin sources of the units
let const.vth_main = vline_main
let const.vth_p1 = vline_p1
let const.vth_p2 = vline_p2
let const.vth_drv = vline_drv
let const.rth_main = rline_main*units_stage + rhalf_main*side_stage
let const.rth_p1 = rline_p1*units_stage + rhalf_p1*side_stage
let const.rth_p2 = rline_p2*units_stage + rhalf_p2*side_stage
let const.rth_drv = rline_drv*units_drv + rhalf_drv*side_drv
print rline_main rline_p1 rline_p2 rline_drv rhalf_main rhalf_drv
print vth_main vth_p1 vth_p2 vth_drv rth_main rth_p1 rth_p2 rth_drv

* The operating point after a transient stalls, so the circuit is reset first.
reset
foreach unit main p1 p2 drv
  let source = vth_$unit
  alter vth_$unit dc = $&source
  let source = rth_$unit
  alter rth_$unit = $&source
end

* collector current at Vce = 1.2 V
op
foreach unit main p1 p2 drv
  let const.ic0_$unit = i(vic_$unit)
  let const.ic2_$unit = 2*ic0_$unit
  let const.rfeed_$unit = 1/ic0_$unit
end
print ic0_main ic0_p1 ic0_p2 ic0_drv

* Sweep each collector through a feed of 1 V at its own current at 1.2 V, so that the
* sweep starts at exactly 1.2 V and the feed holds the current past breakdown, where a
* unit forced at its collector voltage runs away and stops the sweep. Breakdown is the
* unit's own Vce where its current has doubled, found by Vce up to 5.2 V.
foreach unit main p1 p2 drv
  let feed = rfeed_$unit
  alter rf_$unit = $&feed
end
dc vce 2.2 7.2 0.02
let bv_ok = 1
foreach unit main p1 p2 drv
  let bv_$unit = 0
  let doubled = ic2_$unit
  meas dc bv_$unit find v(c_$unit) when i(vic_$unit)=$&doubled
  if bv_$unit le 0
    echo breakdown sweep of the $unit unit never doubles its collector current
    let bv_ok = 0
  end
end

* Each stage's collectors against the breakdown under its own line's drive, and the driver's
* against its own, as the row reads. ratio_lowest_line, every stage's highest crest against the
* lowest of the three lines' breakdowns, is printed beside it and judges nothing.
if bv_ok gt 0
  print bv_main bv_p1 bv_p2 bv_drv
  let ratio_main = vce_main_peak/bv_main
  let ratio_p1 = vce_p1_peak/bv_p1
  let ratio_p2 = vce_p2_peak/bv_p2
  let ratio_drv = vce_drv_peak/bv_drv
  let swing_ratio = ratio_main
  foreach ratio ratio_p1 ratio_p2 ratio_drv
    if $ratio gt swing_ratio
      let swing_ratio = $ratio
    end
  end
  let bv_stage = bv_main
  if bv_p1 lt bv_stage
    let bv_stage = bv_p1
  end
  if bv_p2 lt bv_stage
    let bv_stage = bv_p2
  end
  let ratio_lowest_line = vce_stage_peak/bv_stage
  print vce_main_peak vce_p1_peak vce_p2_peak vce_drv_peak
  print ratio_main ratio_p1 ratio_p2 ratio_drv ratio_lowest_line swing_ratio
end
.endc
.end
