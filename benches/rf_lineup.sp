ZEBDA RF chain from rf_in to rf_out, stepped drive at 26 GHz and small-signal check
.include board.inc
.include ../blocks/balun_in.sp
.include ../blocks/driver.sp
.include ../blocks/balun_drv.sp
.include ../blocks/splitter.sp
.include ../blocks/balun_stage.sp
.include ../blocks/stage.sp
.include ../blocks/stage_wires.sp
.include ../blocks/combiner.sp

* supplies, the driver side on vcc and the output stages on vpa
Vsup sup 0 {vdd}
Xbondvcc sup vcc bondwire
Vpasup pasup 0 {vdd}
Xbondvpa pasup vpa bondwire
Xref ib refpush i=20u

* drive, one amplitude step every 0.4 ns after 0.3 ns without RF
Venv env 0 pwl(0 0 3e-10 0 3.2e-10 0.01 7e-10 0.01 7.2e-10 0.02 1.1e-09 0.02 1.12e-09 0.03 1.5e-09 0.03 1.52e-09 0.045 1.9e-09 0.045 1.92e-09 0.055 2.3e-09 0.055 2.32e-09 0.07 2.7e-09 0.07 2.72e-09 0.0825 3.1e-09 0.0825 3.12e-09 0.1 3.5e-09 0.1 3.52e-09 0.12 3.9e-09 0.12 3.92e-09 0.14 4.3e-09 0.14 4.32e-09 0.165 4.7e-09 0.165 4.72e-09 0.2 5.1e-09 0.2 5.12e-09 0.25 5.5e-09 0.25 5.52e-09 0.3 5.9e-09 0.3)
Bsrc srcrf 0 v=v(env)*sin(2*3.14159265*26e9*time)
Vac1 src srcrf dc 0 ac 0
Xin rfin src rfport

* bias lines, a stand-in for the bias block with 30 ohm of source resistance
* The control block sets the main line for 4.0 mA and the peak idle level for 5 uA a unit
* at the corner. Each peak line then rises above its idle level with the drive amplitude
* (the envelope, v(env)) by the table below.
.param full = 0.165 lift1 = 0.112 lift2 = 0.152
Vlinemain mainsrc 0 0.8
Vidlepeak1 peak1idle 0 0.7
Vidlepeak2 peak2idle 0 0.7
Blinepeak1 peak1src peak1idle v=pwl(v(env), 0,0, {full/3},0, {full},{lift1}, 1,{lift1})
Blinepeak2 peak2src peak2idle v=pwl(v(env), 0,0, {full/2},0, {full},{lift2}, 1,{lift2})
Vmlinemain mainsrc mainsrc2 0
Vmlinepeak1 peak1src peak1src2 0
Vmlinepeak2 peak2src peak2src2 0
Rlinemain mainsrc2 mainline 30
Rlinepeak1 peak1src2 peak1line 30
Rlinepeak2 peak2src2 peak2line 30

* driver
Xbin rfin dbp dbn bline 0 balun_in
Xdriver dbp dbn dcp dcn bline ib vcc 0 driver
Xbdrv dcp dcn dout vcc 0 balun_drv
Xsplit dout smain speak1 speak2 0 splitter

* output stages, each with meters in its collectors, replicas to vcc through 35 ohm
Xbsmain smain mainbp mainbn mainline 0 balun_stage
Xmain mainbp mainbn maincp maincn mainline mainrep vpa 0 stage
Xwmain mainbp mainbn maincp maincn mainline mainrep 0 stage_wires
Vcollmainp maincp maincpx 0
Vcollmainn maincn maincnx 0
Vrepmain vcc mainrepx 0
Rrepmain mainrepx mainrep 35
Xbspeak1 speak1 peak1bp peak1bn peak1line 0 balun_stage
Xpeak1 peak1bp peak1bn peak1cp peak1cn peak1line peak1rep vpa 0 stage
Xwpeak1 peak1bp peak1bn peak1cp peak1cn peak1line peak1rep 0 stage_wires
Vcollpeak1p peak1cp peak1cpx 0
Vcollpeak1n peak1cn peak1cnx 0
Vreppeak1 vcc peak1repx 0
Rreppeak1 peak1repx peak1rep 35
Xbspeak2 speak2 peak2bp peak2bn peak2line 0 balun_stage
Xpeak2 peak2bp peak2bn peak2cp peak2cn peak2line peak2rep vpa 0 stage
Xwpeak2 peak2bp peak2bn peak2cp peak2cn peak2line peak2rep 0 stage_wires
Vcollpeak2p peak2cp peak2cpx 0
Vcollpeak2n peak2cn peak2cnx 0
Vreppeak2 vcc peak2repx 0
Rreppeak2 peak2repx peak2rep 35

* combiner and load
Vpameter vpa vpax 0
Xcomb maincpx maincnx peak1cpx peak1cnx peak2cpx peak2cnx rfout vpax 0 combiner
Cblock rfout load 10p
Rload load port2 50
Vac2 port2 0 dc 0 ac 0

* measurement
Bpout pout 0 v=v(load)*v(load)/50
.save v(pout) v(pasup) i(vpameter) v(mainbp) v(peak1bp) v(peak2bp) v(mainbn) v(peak1bn) v(peak2bn) i(vcollmainp) i(vcollmainn) i(vrepmain) i(vmlinemain) i(vcollpeak1p) i(vcollpeak1n) i(vreppeak1) i(vmlinepeak1) i(vcollpeak2p) i(vcollpeak2n) i(vreppeak2) i(vmlinepeak2) v(load) v(xin.a)

.control
set num_threads=1

* bias search by operating points, main for 4.0 mA, peak idle for 0.12 mA a stage
set low = 0.55
set high = 0.95
repeat 11
let middle = ($low+$high)/2
set middle = "$&middle"
alter vlinemain dc = $middle
op
let current = -(i(vcollmainp)+i(vcollmainn))
if current > 4.0e-3
set high = $middle
else
set low = $middle
end
end
let line_main_v = ($low+$high)/2
set line_main = "$&line_main_v"
alter vlinemain dc = $line_main
set low = 0.55
set high = 0.95
repeat 11
let middle = ($low+$high)/2
set middle = "$&middle"
alter vidlepeak1 dc = $middle
alter vidlepeak2 dc = $middle
op
let current = -(i(vcollpeak1p)+i(vcollpeak1n))
if current > 0.12e-3
set high = $middle
else
set low = $middle
end
end
let line_peak_v = ($low+$high)/2
set line_peak = "$&line_peak_v"
alter vidlepeak1 dc = $line_peak
alter vidlepeak2 dc = $line_peak
let line_main_v = $line_main
let line_peak_v = $line_peak
print line_main_v line_peak_v

* small-signal, quiescent bias, S-parameters from 1 to 60 GHz
alter vac1 acmag=1
ac lin 1 26e9 26e9
let gain_ss_db = db(2*v(load))
print gain_ss_db
ac dec 40 1e9 60e9
set port1 = $curplot
let s11 = 2*v(xin.a)-1
let s21 = 2*v(load)
alter vac1 acmag=0
alter vac2 acmag=1
ac dec 40 1e9 60e9
let s22 = 2*v(load)-1
let s12 = 2*v(xin.a)
let s11 = {$port1}.s11
let s21 = {$port1}.s21
let delta = s11*s22-s12*s21
let mu = (1-mag(s11)^2)/(mag(s22-delta*conj(s11))+mag(s12*s21))
let mu_min = vecmin(mu)
print mu_min

* large-signal drive sweep
alter vac2 acmag=0
tran 1p 5.900n 0 1p

* idle currents before the first step
meas tran ipa0 avg i(vpameter) from=0.1n to=0.3n
meas tran vpa_v avg v(pasup) from=0.1n to=0.3n
let idle_collector_ma = 1000*ipa0
print idle_collector_ma
meas tran icpmain0 avg i(vcollmainp) from=0.1n to=0.3n
meas tran icnmain0 avg i(vcollmainn) from=0.1n to=0.3n
meas tran irmain0 avg i(vrepmain) from=0.1n to=0.3n
meas tran ilmain0 avg i(vmlinemain) from=0.1n to=0.3n
let idle_main_ma = -1000*(icpmain0+icnmain0)
let idle_line_main_ua = 1e6*ilmain0
let idle_rep_main_ma = 1000*irmain0
print idle_main_ma idle_rep_main_ma idle_line_main_ua
meas tran icppeak10 avg i(vcollpeak1p) from=0.1n to=0.3n
meas tran icnpeak10 avg i(vcollpeak1n) from=0.1n to=0.3n
meas tran irpeak10 avg i(vreppeak1) from=0.1n to=0.3n
meas tran ilpeak10 avg i(vmlinepeak1) from=0.1n to=0.3n
let idle_peak1_ma = -1000*(icppeak10+icnpeak10)
let idle_line_peak1_ua = 1e6*ilpeak10
let idle_rep_peak1_ma = 1000*irpeak10
print idle_peak1_ma idle_rep_peak1_ma idle_line_peak1_ua
meas tran icppeak20 avg i(vcollpeak2p) from=0.1n to=0.3n
meas tran icnpeak20 avg i(vcollpeak2n) from=0.1n to=0.3n
meas tran irpeak20 avg i(vreppeak2) from=0.1n to=0.3n
meas tran ilpeak20 avg i(vmlinepeak2) from=0.1n to=0.3n
let idle_peak2_ma = -1000*(icppeak20+icnpeak20)
let idle_line_peak2_ua = 1e6*ilpeak20
let idle_rep_peak2_ma = 1000*irpeak20
print idle_peak2_ma idle_rep_peak2_ma idle_line_peak2_ua

* each step over its last four periods
meas tran po1 avg v(pout) from=0.54615n to=0.70000n
meas tran ipa1 avg i(vpameter) from=0.54615n to=0.70000n
meas tran icpmain1 avg i(vcollmainp) from=0.54615n to=0.70000n
meas tran icnmain1 avg i(vcollmainn) from=0.54615n to=0.70000n
meas tran irmain1 avg i(vrepmain) from=0.54615n to=0.70000n
meas tran ilmain1 avg i(vmlinemain) from=0.54615n to=0.70000n
meas tran vbmain1 pp v(mainbp) from=0.54615n to=0.70000n
meas tran icppeak11 avg i(vcollpeak1p) from=0.54615n to=0.70000n
meas tran icnpeak11 avg i(vcollpeak1n) from=0.54615n to=0.70000n
meas tran irpeak11 avg i(vreppeak1) from=0.54615n to=0.70000n
meas tran ilpeak11 avg i(vmlinepeak1) from=0.54615n to=0.70000n
meas tran vbpeak11 pp v(peak1bp) from=0.54615n to=0.70000n
meas tran icppeak21 avg i(vcollpeak2p) from=0.54615n to=0.70000n
meas tran icnpeak21 avg i(vcollpeak2n) from=0.54615n to=0.70000n
meas tran irpeak21 avg i(vreppeak2) from=0.54615n to=0.70000n
meas tran ilpeak21 avg i(vmlinepeak2) from=0.54615n to=0.70000n
meas tran vbpeak21 pp v(peak2bp) from=0.54615n to=0.70000n
let pin1_dbm = -36.021
let pout1_dbm = 10*log10(po1/1e-3)
let gain1_db = pout1_dbm - pin1_dbm
let icoll1_ma = 1000*ipa1
let eff1_pct = 100*po1/(ipa1*vpa_v)
print pin1_dbm pout1_dbm gain1_db icoll1_ma eff1_pct
let imain1_ma = -1000*(icpmain1+icnmain1)
let vbasemain1_mv = 500*vbmain1
let ilinemain1_ua = 1e6*ilmain1
let ipeak11_ma = -1000*(icppeak11+icnpeak11)
let vbasepeak11_mv = 500*vbpeak11
let ilinepeak11_ua = 1e6*ilpeak11
let ipeak21_ma = -1000*(icppeak21+icnpeak21)
let vbasepeak21_mv = 500*vbpeak21
let ilinepeak21_ua = 1e6*ilpeak21
print imain1_ma ipeak11_ma ipeak21_ma vbasemain1_mv vbasepeak11_mv vbasepeak21_mv
print ilinemain1_ua ilinepeak11_ua ilinepeak21_ua
meas tran po2 avg v(pout) from=0.94615n to=1.10000n
meas tran ipa2 avg i(vpameter) from=0.94615n to=1.10000n
meas tran icpmain2 avg i(vcollmainp) from=0.94615n to=1.10000n
meas tran icnmain2 avg i(vcollmainn) from=0.94615n to=1.10000n
meas tran irmain2 avg i(vrepmain) from=0.94615n to=1.10000n
meas tran ilmain2 avg i(vmlinemain) from=0.94615n to=1.10000n
meas tran vbmain2 pp v(mainbp) from=0.94615n to=1.10000n
meas tran icppeak12 avg i(vcollpeak1p) from=0.94615n to=1.10000n
meas tran icnpeak12 avg i(vcollpeak1n) from=0.94615n to=1.10000n
meas tran irpeak12 avg i(vreppeak1) from=0.94615n to=1.10000n
meas tran ilpeak12 avg i(vmlinepeak1) from=0.94615n to=1.10000n
meas tran vbpeak12 pp v(peak1bp) from=0.94615n to=1.10000n
meas tran icppeak22 avg i(vcollpeak2p) from=0.94615n to=1.10000n
meas tran icnpeak22 avg i(vcollpeak2n) from=0.94615n to=1.10000n
meas tran irpeak22 avg i(vreppeak2) from=0.94615n to=1.10000n
meas tran ilpeak22 avg i(vmlinepeak2) from=0.94615n to=1.10000n
meas tran vbpeak22 pp v(peak2bp) from=0.94615n to=1.10000n
let pin2_dbm = -30.000
let pout2_dbm = 10*log10(po2/1e-3)
let gain2_db = pout2_dbm - pin2_dbm
let icoll2_ma = 1000*ipa2
let eff2_pct = 100*po2/(ipa2*vpa_v)
print pin2_dbm pout2_dbm gain2_db icoll2_ma eff2_pct
let imain2_ma = -1000*(icpmain2+icnmain2)
let vbasemain2_mv = 500*vbmain2
let ilinemain2_ua = 1e6*ilmain2
let ipeak12_ma = -1000*(icppeak12+icnpeak12)
let vbasepeak12_mv = 500*vbpeak12
let ilinepeak12_ua = 1e6*ilpeak12
let ipeak22_ma = -1000*(icppeak22+icnpeak22)
let vbasepeak22_mv = 500*vbpeak22
let ilinepeak22_ua = 1e6*ilpeak22
print imain2_ma ipeak12_ma ipeak22_ma vbasemain2_mv vbasepeak12_mv vbasepeak22_mv
print ilinemain2_ua ilinepeak12_ua ilinepeak22_ua
meas tran po3 avg v(pout) from=1.34615n to=1.50000n
meas tran ipa3 avg i(vpameter) from=1.34615n to=1.50000n
meas tran icpmain3 avg i(vcollmainp) from=1.34615n to=1.50000n
meas tran icnmain3 avg i(vcollmainn) from=1.34615n to=1.50000n
meas tran irmain3 avg i(vrepmain) from=1.34615n to=1.50000n
meas tran ilmain3 avg i(vmlinemain) from=1.34615n to=1.50000n
meas tran vbmain3 pp v(mainbp) from=1.34615n to=1.50000n
meas tran icppeak13 avg i(vcollpeak1p) from=1.34615n to=1.50000n
meas tran icnpeak13 avg i(vcollpeak1n) from=1.34615n to=1.50000n
meas tran irpeak13 avg i(vreppeak1) from=1.34615n to=1.50000n
meas tran ilpeak13 avg i(vmlinepeak1) from=1.34615n to=1.50000n
meas tran vbpeak13 pp v(peak1bp) from=1.34615n to=1.50000n
meas tran icppeak23 avg i(vcollpeak2p) from=1.34615n to=1.50000n
meas tran icnpeak23 avg i(vcollpeak2n) from=1.34615n to=1.50000n
meas tran irpeak23 avg i(vreppeak2) from=1.34615n to=1.50000n
meas tran ilpeak23 avg i(vmlinepeak2) from=1.34615n to=1.50000n
meas tran vbpeak23 pp v(peak2bp) from=1.34615n to=1.50000n
let pin3_dbm = -26.478
let pout3_dbm = 10*log10(po3/1e-3)
let gain3_db = pout3_dbm - pin3_dbm
let icoll3_ma = 1000*ipa3
let eff3_pct = 100*po3/(ipa3*vpa_v)
print pin3_dbm pout3_dbm gain3_db icoll3_ma eff3_pct
let imain3_ma = -1000*(icpmain3+icnmain3)
let vbasemain3_mv = 500*vbmain3
let ilinemain3_ua = 1e6*ilmain3
let ipeak13_ma = -1000*(icppeak13+icnpeak13)
let vbasepeak13_mv = 500*vbpeak13
let ilinepeak13_ua = 1e6*ilpeak13
let ipeak23_ma = -1000*(icppeak23+icnpeak23)
let vbasepeak23_mv = 500*vbpeak23
let ilinepeak23_ua = 1e6*ilpeak23
print imain3_ma ipeak13_ma ipeak23_ma vbasemain3_mv vbasepeak13_mv vbasepeak23_mv
print ilinemain3_ua ilinepeak13_ua ilinepeak23_ua
meas tran po4 avg v(pout) from=1.74615n to=1.90000n
meas tran ipa4 avg i(vpameter) from=1.74615n to=1.90000n
meas tran icpmain4 avg i(vcollmainp) from=1.74615n to=1.90000n
meas tran icnmain4 avg i(vcollmainn) from=1.74615n to=1.90000n
meas tran irmain4 avg i(vrepmain) from=1.74615n to=1.90000n
meas tran ilmain4 avg i(vmlinemain) from=1.74615n to=1.90000n
meas tran vbmain4 pp v(mainbp) from=1.74615n to=1.90000n
meas tran icppeak14 avg i(vcollpeak1p) from=1.74615n to=1.90000n
meas tran icnpeak14 avg i(vcollpeak1n) from=1.74615n to=1.90000n
meas tran irpeak14 avg i(vreppeak1) from=1.74615n to=1.90000n
meas tran ilpeak14 avg i(vmlinepeak1) from=1.74615n to=1.90000n
meas tran vbpeak14 pp v(peak1bp) from=1.74615n to=1.90000n
meas tran icppeak24 avg i(vcollpeak2p) from=1.74615n to=1.90000n
meas tran icnpeak24 avg i(vcollpeak2n) from=1.74615n to=1.90000n
meas tran irpeak24 avg i(vreppeak2) from=1.74615n to=1.90000n
meas tran ilpeak24 avg i(vmlinepeak2) from=1.74615n to=1.90000n
meas tran vbpeak24 pp v(peak2bp) from=1.74615n to=1.90000n
let pin4_dbm = -22.956
let pout4_dbm = 10*log10(po4/1e-3)
let gain4_db = pout4_dbm - pin4_dbm
let icoll4_ma = 1000*ipa4
let eff4_pct = 100*po4/(ipa4*vpa_v)
print pin4_dbm pout4_dbm gain4_db icoll4_ma eff4_pct
let imain4_ma = -1000*(icpmain4+icnmain4)
let vbasemain4_mv = 500*vbmain4
let ilinemain4_ua = 1e6*ilmain4
let ipeak14_ma = -1000*(icppeak14+icnpeak14)
let vbasepeak14_mv = 500*vbpeak14
let ilinepeak14_ua = 1e6*ilpeak14
let ipeak24_ma = -1000*(icppeak24+icnpeak24)
let vbasepeak24_mv = 500*vbpeak24
let ilinepeak24_ua = 1e6*ilpeak24
print imain4_ma ipeak14_ma ipeak24_ma vbasemain4_mv vbasepeak14_mv vbasepeak24_mv
print ilinemain4_ua ilinepeak14_ua ilinepeak24_ua
meas tran po5 avg v(pout) from=2.14615n to=2.30000n
meas tran ipa5 avg i(vpameter) from=2.14615n to=2.30000n
meas tran icpmain5 avg i(vcollmainp) from=2.14615n to=2.30000n
meas tran icnmain5 avg i(vcollmainn) from=2.14615n to=2.30000n
meas tran irmain5 avg i(vrepmain) from=2.14615n to=2.30000n
meas tran ilmain5 avg i(vmlinemain) from=2.14615n to=2.30000n
meas tran vbmain5 pp v(mainbp) from=2.14615n to=2.30000n
meas tran icppeak15 avg i(vcollpeak1p) from=2.14615n to=2.30000n
meas tran icnpeak15 avg i(vcollpeak1n) from=2.14615n to=2.30000n
meas tran irpeak15 avg i(vreppeak1) from=2.14615n to=2.30000n
meas tran ilpeak15 avg i(vmlinepeak1) from=2.14615n to=2.30000n
meas tran vbpeak15 pp v(peak1bp) from=2.14615n to=2.30000n
meas tran icppeak25 avg i(vcollpeak2p) from=2.14615n to=2.30000n
meas tran icnpeak25 avg i(vcollpeak2n) from=2.14615n to=2.30000n
meas tran irpeak25 avg i(vreppeak2) from=2.14615n to=2.30000n
meas tran ilpeak25 avg i(vmlinepeak2) from=2.14615n to=2.30000n
meas tran vbpeak25 pp v(peak2bp) from=2.14615n to=2.30000n
let pin5_dbm = -21.213
let pout5_dbm = 10*log10(po5/1e-3)
let gain5_db = pout5_dbm - pin5_dbm
let icoll5_ma = 1000*ipa5
let eff5_pct = 100*po5/(ipa5*vpa_v)
print pin5_dbm pout5_dbm gain5_db icoll5_ma eff5_pct
let imain5_ma = -1000*(icpmain5+icnmain5)
let vbasemain5_mv = 500*vbmain5
let ilinemain5_ua = 1e6*ilmain5
let ipeak15_ma = -1000*(icppeak15+icnpeak15)
let vbasepeak15_mv = 500*vbpeak15
let ilinepeak15_ua = 1e6*ilpeak15
let ipeak25_ma = -1000*(icppeak25+icnpeak25)
let vbasepeak25_mv = 500*vbpeak25
let ilinepeak25_ua = 1e6*ilpeak25
print imain5_ma ipeak15_ma ipeak25_ma vbasemain5_mv vbasepeak15_mv vbasepeak25_mv
print ilinemain5_ua ilinepeak15_ua ilinepeak25_ua
meas tran po6 avg v(pout) from=2.54615n to=2.70000n
meas tran ipa6 avg i(vpameter) from=2.54615n to=2.70000n
meas tran icpmain6 avg i(vcollmainp) from=2.54615n to=2.70000n
meas tran icnmain6 avg i(vcollmainn) from=2.54615n to=2.70000n
meas tran irmain6 avg i(vrepmain) from=2.54615n to=2.70000n
meas tran ilmain6 avg i(vmlinemain) from=2.54615n to=2.70000n
meas tran vbmain6 pp v(mainbp) from=2.54615n to=2.70000n
meas tran icppeak16 avg i(vcollpeak1p) from=2.54615n to=2.70000n
meas tran icnpeak16 avg i(vcollpeak1n) from=2.54615n to=2.70000n
meas tran irpeak16 avg i(vreppeak1) from=2.54615n to=2.70000n
meas tran ilpeak16 avg i(vmlinepeak1) from=2.54615n to=2.70000n
meas tran vbpeak16 pp v(peak1bp) from=2.54615n to=2.70000n
meas tran icppeak26 avg i(vcollpeak2p) from=2.54615n to=2.70000n
meas tran icnpeak26 avg i(vcollpeak2n) from=2.54615n to=2.70000n
meas tran irpeak26 avg i(vreppeak2) from=2.54615n to=2.70000n
meas tran ilpeak26 avg i(vmlinepeak2) from=2.54615n to=2.70000n
meas tran vbpeak26 pp v(peak2bp) from=2.54615n to=2.70000n
let pin6_dbm = -19.119
let pout6_dbm = 10*log10(po6/1e-3)
let gain6_db = pout6_dbm - pin6_dbm
let icoll6_ma = 1000*ipa6
let eff6_pct = 100*po6/(ipa6*vpa_v)
print pin6_dbm pout6_dbm gain6_db icoll6_ma eff6_pct
let imain6_ma = -1000*(icpmain6+icnmain6)
let vbasemain6_mv = 500*vbmain6
let ilinemain6_ua = 1e6*ilmain6
let ipeak16_ma = -1000*(icppeak16+icnpeak16)
let vbasepeak16_mv = 500*vbpeak16
let ilinepeak16_ua = 1e6*ilpeak16
let ipeak26_ma = -1000*(icppeak26+icnpeak26)
let vbasepeak26_mv = 500*vbpeak26
let ilinepeak26_ua = 1e6*ilpeak26
print imain6_ma ipeak16_ma ipeak26_ma vbasemain6_mv vbasepeak16_mv vbasepeak26_mv
print ilinemain6_ua ilinepeak16_ua ilinepeak26_ua
meas tran po7 avg v(pout) from=2.94615n to=3.10000n
meas tran ipa7 avg i(vpameter) from=2.94615n to=3.10000n
meas tran icpmain7 avg i(vcollmainp) from=2.94615n to=3.10000n
meas tran icnmain7 avg i(vcollmainn) from=2.94615n to=3.10000n
meas tran irmain7 avg i(vrepmain) from=2.94615n to=3.10000n
meas tran ilmain7 avg i(vmlinemain) from=2.94615n to=3.10000n
meas tran vbmain7 pp v(mainbp) from=2.94615n to=3.10000n
meas tran icppeak17 avg i(vcollpeak1p) from=2.94615n to=3.10000n
meas tran icnpeak17 avg i(vcollpeak1n) from=2.94615n to=3.10000n
meas tran irpeak17 avg i(vreppeak1) from=2.94615n to=3.10000n
meas tran ilpeak17 avg i(vmlinepeak1) from=2.94615n to=3.10000n
meas tran vbpeak17 pp v(peak1bp) from=2.94615n to=3.10000n
meas tran icppeak27 avg i(vcollpeak2p) from=2.94615n to=3.10000n
meas tran icnpeak27 avg i(vcollpeak2n) from=2.94615n to=3.10000n
meas tran irpeak27 avg i(vreppeak2) from=2.94615n to=3.10000n
meas tran ilpeak27 avg i(vmlinepeak2) from=2.94615n to=3.10000n
meas tran vbpeak27 pp v(peak2bp) from=2.94615n to=3.10000n
let pin7_dbm = -17.692
let pout7_dbm = 10*log10(po7/1e-3)
let gain7_db = pout7_dbm - pin7_dbm
let icoll7_ma = 1000*ipa7
let eff7_pct = 100*po7/(ipa7*vpa_v)
print pin7_dbm pout7_dbm gain7_db icoll7_ma eff7_pct
let imain7_ma = -1000*(icpmain7+icnmain7)
let vbasemain7_mv = 500*vbmain7
let ilinemain7_ua = 1e6*ilmain7
let ipeak17_ma = -1000*(icppeak17+icnpeak17)
let vbasepeak17_mv = 500*vbpeak17
let ilinepeak17_ua = 1e6*ilpeak17
let ipeak27_ma = -1000*(icppeak27+icnpeak27)
let vbasepeak27_mv = 500*vbpeak27
let ilinepeak27_ua = 1e6*ilpeak27
print imain7_ma ipeak17_ma ipeak27_ma vbasemain7_mv vbasepeak17_mv vbasepeak27_mv
print ilinemain7_ua ilinepeak17_ua ilinepeak27_ua
meas tran po8 avg v(pout) from=3.34615n to=3.50000n
meas tran ipa8 avg i(vpameter) from=3.34615n to=3.50000n
meas tran icpmain8 avg i(vcollmainp) from=3.34615n to=3.50000n
meas tran icnmain8 avg i(vcollmainn) from=3.34615n to=3.50000n
meas tran irmain8 avg i(vrepmain) from=3.34615n to=3.50000n
meas tran ilmain8 avg i(vmlinemain) from=3.34615n to=3.50000n
meas tran vbmain8 pp v(mainbp) from=3.34615n to=3.50000n
meas tran icppeak18 avg i(vcollpeak1p) from=3.34615n to=3.50000n
meas tran icnpeak18 avg i(vcollpeak1n) from=3.34615n to=3.50000n
meas tran irpeak18 avg i(vreppeak1) from=3.34615n to=3.50000n
meas tran ilpeak18 avg i(vmlinepeak1) from=3.34615n to=3.50000n
meas tran vbpeak18 pp v(peak1bp) from=3.34615n to=3.50000n
meas tran icppeak28 avg i(vcollpeak2p) from=3.34615n to=3.50000n
meas tran icnpeak28 avg i(vcollpeak2n) from=3.34615n to=3.50000n
meas tran irpeak28 avg i(vreppeak2) from=3.34615n to=3.50000n
meas tran ilpeak28 avg i(vmlinepeak2) from=3.34615n to=3.50000n
meas tran vbpeak28 pp v(peak2bp) from=3.34615n to=3.50000n
let pin8_dbm = -16.021
let pout8_dbm = 10*log10(po8/1e-3)
let gain8_db = pout8_dbm - pin8_dbm
let icoll8_ma = 1000*ipa8
let eff8_pct = 100*po8/(ipa8*vpa_v)
print pin8_dbm pout8_dbm gain8_db icoll8_ma eff8_pct
let imain8_ma = -1000*(icpmain8+icnmain8)
let vbasemain8_mv = 500*vbmain8
let ilinemain8_ua = 1e6*ilmain8
let ipeak18_ma = -1000*(icppeak18+icnpeak18)
let vbasepeak18_mv = 500*vbpeak18
let ilinepeak18_ua = 1e6*ilpeak18
let ipeak28_ma = -1000*(icppeak28+icnpeak28)
let vbasepeak28_mv = 500*vbpeak28
let ilinepeak28_ua = 1e6*ilpeak28
print imain8_ma ipeak18_ma ipeak28_ma vbasemain8_mv vbasepeak18_mv vbasepeak28_mv
print ilinemain8_ua ilinepeak18_ua ilinepeak28_ua
meas tran po9 avg v(pout) from=3.74615n to=3.90000n
meas tran ipa9 avg i(vpameter) from=3.74615n to=3.90000n
meas tran icpmain9 avg i(vcollmainp) from=3.74615n to=3.90000n
meas tran icnmain9 avg i(vcollmainn) from=3.74615n to=3.90000n
meas tran irmain9 avg i(vrepmain) from=3.74615n to=3.90000n
meas tran ilmain9 avg i(vmlinemain) from=3.74615n to=3.90000n
meas tran vbmain9 pp v(mainbp) from=3.74615n to=3.90000n
meas tran icppeak19 avg i(vcollpeak1p) from=3.74615n to=3.90000n
meas tran icnpeak19 avg i(vcollpeak1n) from=3.74615n to=3.90000n
meas tran irpeak19 avg i(vreppeak1) from=3.74615n to=3.90000n
meas tran ilpeak19 avg i(vmlinepeak1) from=3.74615n to=3.90000n
meas tran vbpeak19 pp v(peak1bp) from=3.74615n to=3.90000n
meas tran icppeak29 avg i(vcollpeak2p) from=3.74615n to=3.90000n
meas tran icnpeak29 avg i(vcollpeak2n) from=3.74615n to=3.90000n
meas tran irpeak29 avg i(vreppeak2) from=3.74615n to=3.90000n
meas tran ilpeak29 avg i(vmlinepeak2) from=3.74615n to=3.90000n
meas tran vbpeak29 pp v(peak2bp) from=3.74615n to=3.90000n
let pin9_dbm = -14.437
let pout9_dbm = 10*log10(po9/1e-3)
let gain9_db = pout9_dbm - pin9_dbm
let icoll9_ma = 1000*ipa9
let eff9_pct = 100*po9/(ipa9*vpa_v)
print pin9_dbm pout9_dbm gain9_db icoll9_ma eff9_pct
let imain9_ma = -1000*(icpmain9+icnmain9)
let vbasemain9_mv = 500*vbmain9
let ilinemain9_ua = 1e6*ilmain9
let ipeak19_ma = -1000*(icppeak19+icnpeak19)
let vbasepeak19_mv = 500*vbpeak19
let ilinepeak19_ua = 1e6*ilpeak19
let ipeak29_ma = -1000*(icppeak29+icnpeak29)
let vbasepeak29_mv = 500*vbpeak29
let ilinepeak29_ua = 1e6*ilpeak29
print imain9_ma ipeak19_ma ipeak29_ma vbasemain9_mv vbasepeak19_mv vbasepeak29_mv
print ilinemain9_ua ilinepeak19_ua ilinepeak29_ua
meas tran po10 avg v(pout) from=4.14615n to=4.30000n
meas tran ipa10 avg i(vpameter) from=4.14615n to=4.30000n
meas tran icpmain10 avg i(vcollmainp) from=4.14615n to=4.30000n
meas tran icnmain10 avg i(vcollmainn) from=4.14615n to=4.30000n
meas tran irmain10 avg i(vrepmain) from=4.14615n to=4.30000n
meas tran ilmain10 avg i(vmlinemain) from=4.14615n to=4.30000n
meas tran vbmain10 pp v(mainbp) from=4.14615n to=4.30000n
meas tran icppeak110 avg i(vcollpeak1p) from=4.14615n to=4.30000n
meas tran icnpeak110 avg i(vcollpeak1n) from=4.14615n to=4.30000n
meas tran irpeak110 avg i(vreppeak1) from=4.14615n to=4.30000n
meas tran ilpeak110 avg i(vmlinepeak1) from=4.14615n to=4.30000n
meas tran vbpeak110 pp v(peak1bp) from=4.14615n to=4.30000n
meas tran icppeak210 avg i(vcollpeak2p) from=4.14615n to=4.30000n
meas tran icnpeak210 avg i(vcollpeak2n) from=4.14615n to=4.30000n
meas tran irpeak210 avg i(vreppeak2) from=4.14615n to=4.30000n
meas tran ilpeak210 avg i(vmlinepeak2) from=4.14615n to=4.30000n
meas tran vbpeak210 pp v(peak2bp) from=4.14615n to=4.30000n
let pin10_dbm = -13.098
let pout10_dbm = 10*log10(po10/1e-3)
let gain10_db = pout10_dbm - pin10_dbm
let icoll10_ma = 1000*ipa10
let eff10_pct = 100*po10/(ipa10*vpa_v)
print pin10_dbm pout10_dbm gain10_db icoll10_ma eff10_pct
let imain10_ma = -1000*(icpmain10+icnmain10)
let vbasemain10_mv = 500*vbmain10
let ilinemain10_ua = 1e6*ilmain10
let ipeak110_ma = -1000*(icppeak110+icnpeak110)
let vbasepeak110_mv = 500*vbpeak110
let ilinepeak110_ua = 1e6*ilpeak110
let ipeak210_ma = -1000*(icppeak210+icnpeak210)
let vbasepeak210_mv = 500*vbpeak210
let ilinepeak210_ua = 1e6*ilpeak210
print imain10_ma ipeak110_ma ipeak210_ma vbasemain10_mv vbasepeak110_mv vbasepeak210_mv
print ilinemain10_ua ilinepeak110_ua ilinepeak210_ua
meas tran po11 avg v(pout) from=4.54615n to=4.70000n
meas tran ipa11 avg i(vpameter) from=4.54615n to=4.70000n
meas tran icpmain11 avg i(vcollmainp) from=4.54615n to=4.70000n
meas tran icnmain11 avg i(vcollmainn) from=4.54615n to=4.70000n
meas tran irmain11 avg i(vrepmain) from=4.54615n to=4.70000n
meas tran ilmain11 avg i(vmlinemain) from=4.54615n to=4.70000n
meas tran vbmain11 pp v(mainbp) from=4.54615n to=4.70000n
meas tran icppeak111 avg i(vcollpeak1p) from=4.54615n to=4.70000n
meas tran icnpeak111 avg i(vcollpeak1n) from=4.54615n to=4.70000n
meas tran irpeak111 avg i(vreppeak1) from=4.54615n to=4.70000n
meas tran ilpeak111 avg i(vmlinepeak1) from=4.54615n to=4.70000n
meas tran vbpeak111 pp v(peak1bp) from=4.54615n to=4.70000n
meas tran icppeak211 avg i(vcollpeak2p) from=4.54615n to=4.70000n
meas tran icnpeak211 avg i(vcollpeak2n) from=4.54615n to=4.70000n
meas tran irpeak211 avg i(vreppeak2) from=4.54615n to=4.70000n
meas tran ilpeak211 avg i(vmlinepeak2) from=4.54615n to=4.70000n
meas tran vbpeak211 pp v(peak2bp) from=4.54615n to=4.70000n
let pin11_dbm = -11.671
let pout11_dbm = 10*log10(po11/1e-3)
let gain11_db = pout11_dbm - pin11_dbm
let icoll11_ma = 1000*ipa11
let eff11_pct = 100*po11/(ipa11*vpa_v)
print pin11_dbm pout11_dbm gain11_db icoll11_ma eff11_pct
let imain11_ma = -1000*(icpmain11+icnmain11)
let vbasemain11_mv = 500*vbmain11
let ilinemain11_ua = 1e6*ilmain11
let ipeak111_ma = -1000*(icppeak111+icnpeak111)
let vbasepeak111_mv = 500*vbpeak111
let ilinepeak111_ua = 1e6*ilpeak111
let ipeak211_ma = -1000*(icppeak211+icnpeak211)
let vbasepeak211_mv = 500*vbpeak211
let ilinepeak211_ua = 1e6*ilpeak211
print imain11_ma ipeak111_ma ipeak211_ma vbasemain11_mv vbasepeak111_mv vbasepeak211_mv
print ilinemain11_ua ilinepeak111_ua ilinepeak211_ua
meas tran po12 avg v(pout) from=4.94615n to=5.10000n
meas tran ipa12 avg i(vpameter) from=4.94615n to=5.10000n
meas tran icpmain12 avg i(vcollmainp) from=4.94615n to=5.10000n
meas tran icnmain12 avg i(vcollmainn) from=4.94615n to=5.10000n
meas tran irmain12 avg i(vrepmain) from=4.94615n to=5.10000n
meas tran ilmain12 avg i(vmlinemain) from=4.94615n to=5.10000n
meas tran vbmain12 pp v(mainbp) from=4.94615n to=5.10000n
meas tran icppeak112 avg i(vcollpeak1p) from=4.94615n to=5.10000n
meas tran icnpeak112 avg i(vcollpeak1n) from=4.94615n to=5.10000n
meas tran irpeak112 avg i(vreppeak1) from=4.94615n to=5.10000n
meas tran ilpeak112 avg i(vmlinepeak1) from=4.94615n to=5.10000n
meas tran vbpeak112 pp v(peak1bp) from=4.94615n to=5.10000n
meas tran icppeak212 avg i(vcollpeak2p) from=4.94615n to=5.10000n
meas tran icnpeak212 avg i(vcollpeak2n) from=4.94615n to=5.10000n
meas tran irpeak212 avg i(vreppeak2) from=4.94615n to=5.10000n
meas tran ilpeak212 avg i(vmlinepeak2) from=4.94615n to=5.10000n
meas tran vbpeak212 pp v(peak2bp) from=4.94615n to=5.10000n
let pin12_dbm = -10.000
let pout12_dbm = 10*log10(po12/1e-3)
let gain12_db = pout12_dbm - pin12_dbm
let icoll12_ma = 1000*ipa12
let eff12_pct = 100*po12/(ipa12*vpa_v)
print pin12_dbm pout12_dbm gain12_db icoll12_ma eff12_pct
let imain12_ma = -1000*(icpmain12+icnmain12)
let vbasemain12_mv = 500*vbmain12
let ilinemain12_ua = 1e6*ilmain12
let ipeak112_ma = -1000*(icppeak112+icnpeak112)
let vbasepeak112_mv = 500*vbpeak112
let ilinepeak112_ua = 1e6*ilpeak112
let ipeak212_ma = -1000*(icppeak212+icnpeak212)
let vbasepeak212_mv = 500*vbpeak212
let ilinepeak212_ua = 1e6*ilpeak212
print imain12_ma ipeak112_ma ipeak212_ma vbasemain12_mv vbasepeak112_mv vbasepeak212_mv
print ilinemain12_ua ilinepeak112_ua ilinepeak212_ua
meas tran po13 avg v(pout) from=5.34615n to=5.50000n
meas tran ipa13 avg i(vpameter) from=5.34615n to=5.50000n
meas tran icpmain13 avg i(vcollmainp) from=5.34615n to=5.50000n
meas tran icnmain13 avg i(vcollmainn) from=5.34615n to=5.50000n
meas tran irmain13 avg i(vrepmain) from=5.34615n to=5.50000n
meas tran ilmain13 avg i(vmlinemain) from=5.34615n to=5.50000n
meas tran vbmain13 pp v(mainbp) from=5.34615n to=5.50000n
meas tran icppeak113 avg i(vcollpeak1p) from=5.34615n to=5.50000n
meas tran icnpeak113 avg i(vcollpeak1n) from=5.34615n to=5.50000n
meas tran irpeak113 avg i(vreppeak1) from=5.34615n to=5.50000n
meas tran ilpeak113 avg i(vmlinepeak1) from=5.34615n to=5.50000n
meas tran vbpeak113 pp v(peak1bp) from=5.34615n to=5.50000n
meas tran icppeak213 avg i(vcollpeak2p) from=5.34615n to=5.50000n
meas tran icnpeak213 avg i(vcollpeak2n) from=5.34615n to=5.50000n
meas tran irpeak213 avg i(vreppeak2) from=5.34615n to=5.50000n
meas tran ilpeak213 avg i(vmlinepeak2) from=5.34615n to=5.50000n
meas tran vbpeak213 pp v(peak2bp) from=5.34615n to=5.50000n
let pin13_dbm = -8.062
let pout13_dbm = 10*log10(po13/1e-3)
let gain13_db = pout13_dbm - pin13_dbm
let icoll13_ma = 1000*ipa13
let eff13_pct = 100*po13/(ipa13*vpa_v)
print pin13_dbm pout13_dbm gain13_db icoll13_ma eff13_pct
let imain13_ma = -1000*(icpmain13+icnmain13)
let vbasemain13_mv = 500*vbmain13
let ilinemain13_ua = 1e6*ilmain13
let ipeak113_ma = -1000*(icppeak113+icnpeak113)
let vbasepeak113_mv = 500*vbpeak113
let ilinepeak113_ua = 1e6*ilpeak113
let ipeak213_ma = -1000*(icppeak213+icnpeak213)
let vbasepeak213_mv = 500*vbpeak213
let ilinepeak213_ua = 1e6*ilpeak213
print imain13_ma ipeak113_ma ipeak213_ma vbasemain13_mv vbasepeak113_mv vbasepeak213_mv
print ilinemain13_ua ilinepeak113_ua ilinepeak213_ua
meas tran po14 avg v(pout) from=5.74615n to=5.90000n
meas tran ipa14 avg i(vpameter) from=5.74615n to=5.90000n
meas tran icpmain14 avg i(vcollmainp) from=5.74615n to=5.90000n
meas tran icnmain14 avg i(vcollmainn) from=5.74615n to=5.90000n
meas tran irmain14 avg i(vrepmain) from=5.74615n to=5.90000n
meas tran ilmain14 avg i(vmlinemain) from=5.74615n to=5.90000n
meas tran vbmain14 pp v(mainbp) from=5.74615n to=5.90000n
meas tran icppeak114 avg i(vcollpeak1p) from=5.74615n to=5.90000n
meas tran icnpeak114 avg i(vcollpeak1n) from=5.74615n to=5.90000n
meas tran irpeak114 avg i(vreppeak1) from=5.74615n to=5.90000n
meas tran ilpeak114 avg i(vmlinepeak1) from=5.74615n to=5.90000n
meas tran vbpeak114 pp v(peak1bp) from=5.74615n to=5.90000n
meas tran icppeak214 avg i(vcollpeak2p) from=5.74615n to=5.90000n
meas tran icnpeak214 avg i(vcollpeak2n) from=5.74615n to=5.90000n
meas tran irpeak214 avg i(vreppeak2) from=5.74615n to=5.90000n
meas tran ilpeak214 avg i(vmlinepeak2) from=5.74615n to=5.90000n
meas tran vbpeak214 pp v(peak2bp) from=5.74615n to=5.90000n
let pin14_dbm = -6.478
let pout14_dbm = 10*log10(po14/1e-3)
let gain14_db = pout14_dbm - pin14_dbm
let icoll14_ma = 1000*ipa14
let eff14_pct = 100*po14/(ipa14*vpa_v)
print pin14_dbm pout14_dbm gain14_db icoll14_ma eff14_pct
let imain14_ma = -1000*(icpmain14+icnmain14)
let vbasemain14_mv = 500*vbmain14
let ilinemain14_ua = 1e6*ilmain14
let ipeak114_ma = -1000*(icppeak114+icnpeak114)
let vbasepeak114_mv = 500*vbpeak114
let ilinepeak114_ua = 1e6*ilpeak114
let ipeak214_ma = -1000*(icppeak214+icnpeak214)
let vbasepeak214_mv = 500*vbpeak214
let ilinepeak214_ua = 1e6*ilpeak214
print imain14_ma ipeak114_ma ipeak214_ma vbasemain14_mv vbasepeak114_mv vbasepeak214_mv
print ilinemain14_ua ilinepeak114_ua ilinepeak214_ua

* saturated output as the largest step, and efficiency interpolated 9.5 dB below it
let pvec = vector(14)
let evec = vector(14)
let pvec[0] = pout1_dbm
let evec[0] = eff1_pct
let pvec[1] = pout2_dbm
let evec[1] = eff2_pct
let pvec[2] = pout3_dbm
let evec[2] = eff3_pct
let pvec[3] = pout4_dbm
let evec[3] = eff4_pct
let pvec[4] = pout5_dbm
let evec[4] = eff5_pct
let pvec[5] = pout6_dbm
let evec[5] = eff6_pct
let pvec[6] = pout7_dbm
let evec[6] = eff7_pct
let pvec[7] = pout8_dbm
let evec[7] = eff8_pct
let pvec[8] = pout9_dbm
let evec[8] = eff9_pct
let pvec[9] = pout10_dbm
let evec[9] = eff10_pct
let pvec[10] = pout11_dbm
let evec[10] = eff11_pct
let pvec[11] = pout12_dbm
let evec[11] = eff12_pct
let pvec[12] = pout13_dbm
let evec[12] = eff13_pct
let pvec[13] = pout14_dbm
let evec[13] = eff14_pct
let psat_dbm = vecmax(pvec)
let backoff_dbm = psat_dbm - 9.5
let eff_backoff_pct = 0
let index = 0
while index < 13
let low = pvec[index]
let high = pvec[index+1]
if low <= backoff_dbm
if high > backoff_dbm
let eff_backoff_pct = evec[index] + (evec[index+1]-evec[index])*(backoff_dbm-low)/(high-low)
end
end
let index = index + 1
end
print psat_dbm backoff_dbm eff_backoff_pct

.endc
.end
