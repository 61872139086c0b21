ZEBDA driver into the splitter with stage input loads, stepped drive at 26 GHz
.include board.inc
.include ../blocks/balun_in.sp
.include ../blocks/driver.sp
.include ../blocks/balun_drv.sp
.include ../blocks/splitter.sp
.include ../blocks/balun_stage.sp

* supply and reference
Vsup sup 0 {vdd}
Xbond sup vcc bondwire
Xref ib refpush i=20u

* drive envelope, one step every 0.5 ns, starting with no RF for the idle current
Venv env 0 pwl(0 0 3e-10 0 3.2e-10 0.01 8e-10 0.01 8.2e-10 0.05 1.3e-09 0.05 1.32e-09 0.1 1.8e-09 0.1 1.82e-09 0.15 2.3e-09 0.15 2.32e-09 0.2 2.8e-09 0.2 2.82e-09 0.25 3.3e-09 0.25 3.32e-09 0.3 3.8e-09 0.3 3.82e-09 0.35 4.3e-09 0.35 4.32e-09 0.4 4.8e-09 0.4 4.82e-09 0.5 5.3e-09 0.5 5.32e-09 0.6 5.8e-09 0.6)
Bsrc src 0 v=v(env)*sin(2*3.14159265*26e9*time)
Xin rfin src rfport

* chain
Xbin rfin bp bn bline 0 balun_in
Xdut bp bn cp cn bline ib vcc 0 driver
Xbdrv cp cn dout vcc 0 balun_drv
Vdout dout sin 0
Xsplit sin smain speak1 speak2 0 splitter

* stage loads: each stage balun into the stage's input near saturation, 25 ohm with 77 fF
* differential, its centre tap on a 0.8 V bias line of 30 ohm
Xbsmain smain mainp mainn mainline 0 balun_stage
Rinmain mainp mainx 25
Cinmain mainx mainn 77f
Vlinemain mainsrc 0 0.8
Rlinemain mainsrc mainline 30
Xbspeak1 speak1 peak1p peak1n peak1line 0 balun_stage
Rinpeak1 peak1p peak1x 25
Cinpeak1 peak1x peak1n 77f
Vlinepeak1 peak1src 0 0.8
Rlinepeak1 peak1src peak1line 30
Xbspeak2 speak2 peak2p peak2n peak2line 0 balun_stage
Rinpeak2 peak2p peak2x 25
Cinpeak2 peak2x peak2n 77f
Vlinepeak2 peak2src 0 0.8
Rlinepeak2 peak2src peak2line 30

* measurement
Bpower pdrv 0 v=v(sin)*i(vdout)
.save v(pdrv) i(vsup) v(ib) v(bline)
.tran 1p 5.800n 0 1p

.control
set num_threads=1
run

* idle, before the first step
meas tran isup avg i(vsup) from=0.1n to=0.3n
meas tran ib_v avg v(ib) from=0.1n to=0.3n
meas tran bline_v avg v(bline) from=0.1n to=0.3n
let idle_ma = -1000*isup
print idle_ma ib_v bline_v

* each step over its last four periods
meas tran pout1 avg v(pdrv) from=0.64615n to=0.80000n
let pin1_dbm = -36.021
let pout1_dbm = 10*log10(pout1/1e-3)
let gain1_db = pout1_dbm - pin1_dbm
print pin1_dbm pout1_dbm gain1_db
meas tran pout2 avg v(pdrv) from=1.14615n to=1.30000n
let pin2_dbm = -22.041
let pout2_dbm = 10*log10(pout2/1e-3)
let gain2_db = pout2_dbm - pin2_dbm
print pin2_dbm pout2_dbm gain2_db
meas tran pout3 avg v(pdrv) from=1.64615n to=1.80000n
let pin3_dbm = -16.021
let pout3_dbm = 10*log10(pout3/1e-3)
let gain3_db = pout3_dbm - pin3_dbm
print pin3_dbm pout3_dbm gain3_db
meas tran pout4 avg v(pdrv) from=2.14615n to=2.30000n
let pin4_dbm = -12.499
let pout4_dbm = 10*log10(pout4/1e-3)
let gain4_db = pout4_dbm - pin4_dbm
print pin4_dbm pout4_dbm gain4_db
meas tran pout5 avg v(pdrv) from=2.64615n to=2.80000n
let pin5_dbm = -10.000
let pout5_dbm = 10*log10(pout5/1e-3)
let gain5_db = pout5_dbm - pin5_dbm
print pin5_dbm pout5_dbm gain5_db
meas tran pout6 avg v(pdrv) from=3.14615n to=3.30000n
let pin6_dbm = -8.062
let pout6_dbm = 10*log10(pout6/1e-3)
let gain6_db = pout6_dbm - pin6_dbm
print pin6_dbm pout6_dbm gain6_db
meas tran pout7 avg v(pdrv) from=3.64615n to=3.80000n
let pin7_dbm = -6.478
let pout7_dbm = 10*log10(pout7/1e-3)
let gain7_db = pout7_dbm - pin7_dbm
print pin7_dbm pout7_dbm gain7_db
meas tran pout8 avg v(pdrv) from=4.14615n to=4.30000n
let pin8_dbm = -5.139
let pout8_dbm = 10*log10(pout8/1e-3)
let gain8_db = pout8_dbm - pin8_dbm
print pin8_dbm pout8_dbm gain8_db
meas tran pout9 avg v(pdrv) from=4.64615n to=4.80000n
let pin9_dbm = -3.979
let pout9_dbm = 10*log10(pout9/1e-3)
let gain9_db = pout9_dbm - pin9_dbm
print pin9_dbm pout9_dbm gain9_db
meas tran pout10 avg v(pdrv) from=5.14615n to=5.30000n
let pin10_dbm = -2.041
let pout10_dbm = 10*log10(pout10/1e-3)
let gain10_db = pout10_dbm - pin10_dbm
print pin10_dbm pout10_dbm gain10_db
meas tran pout11 avg v(pdrv) from=5.64615n to=5.80000n
let pin11_dbm = -0.458
let pout11_dbm = 10*log10(pout11/1e-3)
let gain11_db = pout11_dbm - pin11_dbm
print pin11_dbm pout11_dbm gain11_db

* summary
* The whole chain reaches its saturated output near 0.2 V of drive (step 5, -10 dBm
* available), so compression is taken there against the smallest step.
let gain_ss_db = gain1_db
let pvec = vector(11)
let pvec[0] = pout1_dbm
let pvec[1] = pout2_dbm
let pvec[2] = pout3_dbm
let pvec[3] = pout4_dbm
let pvec[4] = pout5_dbm
let pvec[5] = pout6_dbm
let pvec[6] = pout7_dbm
let pvec[7] = pout8_dbm
let pvec[8] = pout9_dbm
let pvec[9] = pout10_dbm
let pvec[10] = pout11_dbm
let psat_dbm = vecmax(pvec)
let compression_db = gain1_db - gain5_db
print gain_ss_db psat_dbm compression_db
.endc
.end
