power_sweep: start-up trim, then a stepped drive sweep at 26 GHz
.include board.inc
.include ../blocks/zebda.sp

* 16 drive steps of 2.4 dB from 26 dB below full drive to 10 dB above, 0.9 ns each. At 6.8 dB
* below full drive the collectors' DC power lies within 0.3% of its value 3 ns into a step, but
* near Psat on the extracted core it still moves by 0.5 to 1.1% over a step's last 0.1 ns (tt).
* At ss_hot gain falls 3 dB below its small-signal value about 8 dB above full drive, so the
* last step is needed.
.param tstep=0.9n
.param nsteps=16
.param step_db=2.4
.param start_db=-26

* Truncation error at 0.1%, at a quarter of the time points; output power moved 0.01 dB against 1e-4.
.option reltol=1e-3

* KLU in place of Sparse 1.3 takes a quarter off the transient, and moved Psat by at most
* 0.003 dB and efficiency at back-off by at most 0.007 points (tt, ss_cold, ss_hot, ff_cold).
.option klu

* 1 pS from every node to ground, far below any current of the design: without it two trial
* operating points of the peak search stalled in gmin and source stepping at ss_hot
.option rshunt=1e12

* A gmin of 100 pS, 0.1 nA a volt across each junction: at ss_hot the staircase's operating point
* after the search failed gmin and source stepping and the transient fallback at the default
* 1 pS, with the peak levels at 75 and 85 uA (as in the breakdown bench)
.option gmin=1e-10

* KLU takes a pivot at 1% of its column's largest entry rather than 0.1%. At tt one trial point
* of the main search reached its operating point only through the transient fallback at 0.1%,
* once the combiner's z34 became a high-pass tee.
.option pivrel=1e-2

Vsup vsup 0 {vdd}
Vsup_pa vsup_pa 0 {vdd}
Xbw_cc vsup vcc bondwire
Xbw_pa vsup_pa vcc_pa bondwire
.include pins.inc
.include codes.inc

Bamp amp 0 V={full_drive}*pow(10, (start_db + min(floor(time/tstep), nsteps-1)*step_db)/20)
Brf rf_src 0 V=v(amp)*sin(2*pi*carrier*time)
Xsrc rf_in rf_src rfport

Xdut rf_in rf_out vcc vcc_pa 0 iref iref_main ith_p1 ith_p2 ical_p1 ical_p2
+ cm5 cm4 cm3 cm2 cm1 cm0 ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cal_active cmp_main cmp_p1 cmp_p2 zebda

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include trim.inc

* The reset keeps the transient's operating point from stalling in gmin stepping after the search.
reset
.include apply_codes.inc

* The collectors' DC current is read in the combiner primaries' half windings, where it leaves
* the centre taps, so that the bond wire's ring against the decoupling stays out of it.
* The driver's output current is read by KCL in the balun_drv secondary's own two branches,
* the winding and its capacitor, since no source may stand between the blocks: the current
* they return to drv_out is what the splitter takes.
save amp rf_out xdut.drv_out vcc_pa vcc i(vsup) xdut.rep_p1 ith_p1 xdut.rep_p2 ith_p2
+ i(l.xdut.xcomb.lmpa) i(l.xdut.xcomb.lmpb) i(l.xdut.xcomb.lapa) i(l.xdut.xcomb.lapb)
+ i(l.xdut.xcomb.lbpa) i(l.xdut.xcomb.lbpb) i(l.xdut.xbal_drv.lsec) @c.xdut.xbal_drv.csec[i]
* The run stops 10 ps short of the last step's end: at ss_cold ngspice failed with a vanishing
* time step on the very last point. The time step is capped at 1 ps. Gear at a 2 ps cap, 19
* points a carrier period, damped the matching networks numerically and read small-signal gain
* 1.7 dB low. At 1 ps gain is within 0.15 dB, Psat within 0.05 dB, efficiency at back-off within
* 0.15 points and the turn-on ratios within 0.004 of Gear at 0.5 ps, which trapezoidal
* integration at 1 ps matches (scratch runs of the tt deck of the CI run of commit 3535ca6).
* Trapezoidal integration stopped on a vanishing time step at ff_cold.
tran 1p 14.39n 0 1p
let drive = v(amp)
let vout = v(rf_out)
let vdrv = v(xdut.drv_out)
let idrv = -i(l.xdut.xbal_drv.lsec) - @c.xdut.xbal_drv.csec[i]
let vpa = v(vcc_pa)
let ipa = i(l.xdut.xcomb.lmpb) - i(l.xdut.xcomb.lmpa) + i(l.xdut.xcomb.lapb) - i(l.xdut.xcomb.lapa)
+ + i(l.xdut.xcomb.lbpb) - i(l.xdut.xcomb.lbpa)
let icc = -i(vsup)
let rep1 = v(xdut.rep_p1)
let ref1 = v(ith_p1)
let rep2 = v(xdut.rep_p2)
let ref2 = v(ith_p2)
wrdata sweep.txt drive vout vdrv idrv vpa ipa vcc icc rep1 ref1 rep2 ref2
.endc
.end
