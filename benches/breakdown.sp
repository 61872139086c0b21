breakdown: peak collector-emitter voltage at full drive over breakdown under base drive
.include board.inc
.include ../blocks/zebda.sp

* Transient at 0.1% truncation error, as in the top bench.
.option reltol=1e-3

* KLU in place of Sparse 1.3 halves the CPU time, and moved the swing ratio by under 1e-4 at
* every corner.
.option klu

Vsup vsup 0 {vdd}
Vsup_pa vsup_pa 0 {vdd}
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire

* Every DAC at code 63 with cal_active low. Code 63 gives the stages at least the peak swing
* of the trimmed codes (see the design notes), and saves the search.
Vcode code_hi 0 {vdd}
Vcal cal_active 0 0

.include pins.inc

* full drive from 0.2 ns on
Vamp amp 0 PWL(0 0 0.2n {full_drive})
Brf rf_src 0 V=v(amp)*sin(2*pi*carrier*time)
Xsrc rf_in rf_src rfport

Xdut rf_in rf_out vcc vcc_pa 0 iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi
+ code_hi code_hi code_hi code_hi code_hi code_hi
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
* values are set from the run itself. The collectors share the swept supply vce, each
* through its own ammeter and feed resistor rf_* (1 mohm while Vce is held at 1.2 V).
Vce vce 0 1.2

Vth_main th_main 0 0.8
Rth_main th_main bb_main 1
XRB_main bb_main b_main 0 rppd w=4u l=0.5u b=0
XQ_main c_main b_main 0 0 npn13G2 Nx=1
Vic_main vce f_main 0
Rf_main f_main c_main 1m

Vth_p1 th_p1 0 0.8
Rth_p1 th_p1 bb_p1 1
XRB_p1 bb_p1 b_p1 0 rppd w=4u l=0.5u b=0
XQ_p1 c_p1 b_p1 0 0 npn13G2 Nx=1
Vic_p1 vce f_p1 0
Rf_p1 f_p1 c_p1 1m

Vth_p2 th_p2 0 0.8
Rth_p2 th_p2 bb_p2 1
XRB_p2 bb_p2 b_p2 0 rppd w=4u l=0.5u b=0
XQ_p2 c_p2 b_p2 0 0 npn13G2 Nx=1
Vic_p2 vce f_p2 0
Rf_p2 f_p2 c_p2 1m

Vth_drv th_drv 0 0.8
Rth_drv th_drv bb_drv 1
XRB_drv bb_drv b_drv 0 rppd w=4u l=0.5u b=0
XQ_drv c_drv b_drv 0 0 npn13G2 Nx=1
Vic_drv vce f_drv 0
Rf_drv f_drv c_drv 1m

.control
set num_threads=1
save xdut.line_main xdut.line_p1 xdut.line_p2 xdut.drv_line
+ xdut.main_outp xdut.main_outn xdut.p1_outp xdut.p1_outn xdut.p2_outp xdut.p2_outn
+ xdut.drv_outp xdut.drv_outn
+ c_main c_p1 c_p2 c_drv i(vic_main) i(vic_p1) i(vic_p2) i(vic_drv)

* Figures kept across analyses live in the const plot, created here and updated by name.
setplot const
foreach name rline_main rline_p1 rline_p2 rline_drv rhalf_main rhalf_p1 rhalf_p2 rhalf_drv
+ vth_main vth_p1 vth_p2 vth_drv rth_main rth_p1 rth_p2 rth_drv
+ ic0_main ic0_p1 ic0_p2 ic0_drv ic2_main ic2_p1 ic2_p2 ic2_drv
+ rfeed_main rfeed_p1 rfeed_p2 rfeed_drv vce_stage_peak vce_drv_peak
  let $name = 0
end

* Units that share a line move it together under avalanche, so each sees the line's own
* resistance times the RF units on it (not the replicas, whose collectors stay near VCC),
* and half its balun secondary times the units on a side.
let units_stage = 24
let side_stage = 12
let units_drv = 20
let side_drv = 10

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

* Full drive. The peaks are taken from the onset on, where the lift and the supply ring
* overshoot, and the lines over the last 13 carrier cycles. The time step is capped at 1 ps,
* because Gear at the steps that truncation error alone allowed damps the carrier: the swing
* ratio read 1.016 there, against 1.021 at both 1 ps and 0.5 ps (scratch runs of the ff_cold,
* 1.32 V deck of the CI run of commit 3535ca6).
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

let const.vce_stage_peak = vc_main_p
foreach peak vc_main_n vc_p1_p vc_p1_n vc_p2_p vc_p2_n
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

* each kind against its own breakdown, the stages against the lowest of their lines
if bv_ok gt 0
  print bv_main bv_p1 bv_p2 bv_drv
  let bv_stage = bv_main
  if bv_p1 lt bv_stage
    let bv_stage = bv_p1
  end
  if bv_p2 lt bv_stage
    let bv_stage = bv_p2
  end
  let ratio_stage = vce_stage_peak/bv_stage
  let ratio_drv = vce_drv_peak/bv_drv
  let swing_ratio = ratio_stage
  if ratio_drv gt swing_ratio
    let swing_ratio = ratio_drv
  end
  print vce_stage_peak vce_drv_peak
  print bv_stage ratio_stage ratio_drv swing_ratio
end
.endc
.end
