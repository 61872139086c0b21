rectifier: lift against drive amplitude, ripple, envelope bandwidth, held level
.include board.inc
.include ../blocks/values.inc
.include ../blocks/idac6.sp
.include ../blocks/bias.sp
.include ../blocks/balun_stage.sp
.include ../blocks/stage.sp
.include ../blocks/rectifier.sp

* Full drive is the source amplitude into the balun that gives peak-1's 355 mV a side at the
* stage bases at tt, with the lift loop closed. The staircase runs from 0.3 to 1.2 of it.
.param afull=0.675
.param f0=26e9 nrect={rect_nout}
.param aam={0.65*afull} mam=0.08 tam=22n
.param ical1=5u ical2=10u

Vsup vsup 0 {vdd}
Xbw vsup vcc bondwire
Vgnd gpad 0 0
Xbg gpad gnd bondwire

* references
Xi1 ib_dac refpush i=20u
Xi2 ib_bias refpush i=20u
Xi3 ib_rect refpush i=20u

* peak bias at mid code
Vd5 d5 gnd {vdd}
Vd4 d4 gnd 0
Vd3 d3 gnd 0
Vd2 d2 gnd 0
Vd1 d1 gnd 0
Vd0 d0 gnd 0
Xdac d5 d4 d3 d2 d1 d0 xdac ib_dac vcc gnd idac6 nmul={dac_peak_nmul} ndiv={dac_peak_ndiv} wu={dac_peak_wu} nref={dac_peak_nref}
Xbias xdac lift line ib_bias vcc gnd bias nib={bias_peak_nib} rlift={bias_peak_rlift} cc={bias_peak_cc}

* peak stage and its balun
Xbal bin inp inn line gnd balun_stage
Xst inp inn vcc vcc line vcc vcc gnd stage

* rectifier on its own supply branch, released in the first run; the held runs that follow
* raise hold from the start, so that vcal and the ical pin begin settled
Vmr vcc vcr 0
Vhold hold gnd 0
Ical 0 ical {ical1}
Rical ical 0 10meg
Cical ical 0 1p
Xrect inp inn ical hold rout ib_rect vcr gnd rectifier nout={nrect}
Vmo rout lift 0

* parameters read back by the control block
Bpn pn 0 v = {nrect}
Bpc1 pc1 0 v = {ical1}
Bpc2 pc2 0 v = {ical2}
Bpa pa 0 v = {afull}
Bpv pv 0 v = {vdd}

* drive: idle, ten steps of a tenth of full, four-tone AM; Vrf adds a steady carrier in the held runs
Venv env 0 pwl(0 0 2n 0 2.05n {0.3*afull} 4n {0.3*afull} 4.05n {0.4*afull} 6n {0.4*afull}
+ 6.05n {0.5*afull} 8n {0.5*afull} 8.05n {0.6*afull} 10n {0.6*afull} 10.05n {0.7*afull} 12n {0.7*afull}
+ 12.05n {0.8*afull} 14n {0.8*afull} 14.05n {0.9*afull} 16n {0.9*afull} 16.05n {afull} 18n {afull}
+ 18.05n {1.1*afull} 20n {1.1*afull} 20.05n {1.2*afull} 22n {1.2*afull} 22.05n {aam} 34n {aam})
Vrf rf 0 0

* AM tones at 0.1, 0.4, 1.0 and 2.4 GHz, placed so that no second-order product lands on a tone
Bam am 0 v = (time > tam && time < 34n) ? 1 + mam*(sin(2*pi*1e8*(time - tam)) + sin(2*pi*4e8*(time - tam))
+ + sin(2*pi*1e9*(time - tam)) + sin(2*pi*2.4e9*(time - tam))) : 1
Bsrc src 0 v = (v(env)*v(am) + v(rf))*sin(2*pi*f0*time)
Rsrc src bin 50

* demodulators, ripple at out and the AM tones at the bases and at out
Brc rc 0 v = v(lift)*cos(2*pi*f0*time)
Brs rs 0 v = v(lift)*sin(2*pi*f0*time)
Bhc hc 0 v = v(lift)*cos(4*pi*f0*time)
Bhs hs 0 v = v(lift)*sin(4*pi*f0*time)
* the base difference is clamped, since gmin stepping in the held runs can overflow its square
Bsq sq 0 v = max(min(v(inp) - v(inn), 10), -10)*max(min(v(inp) - v(inn), 10), -10)
Bic1 ic1 0 v = v(sq)*cos(2*pi*1e8*(time - tam))
Bis1 is1 0 v = v(sq)*sin(2*pi*1e8*(time - tam))
Boc1 oc1 0 v = i(vmo)*cos(2*pi*1e8*(time - tam))
Bos1 os1 0 v = i(vmo)*sin(2*pi*1e8*(time - tam))
Bic2 ic2 0 v = v(sq)*cos(2*pi*4e8*(time - tam))
Bis2 is2 0 v = v(sq)*sin(2*pi*4e8*(time - tam))
Boc2 oc2 0 v = i(vmo)*cos(2*pi*4e8*(time - tam))
Bos2 os2 0 v = i(vmo)*sin(2*pi*4e8*(time - tam))
Bic3 ic3 0 v = v(sq)*cos(2*pi*1e9*(time - tam))
Bis3 is3 0 v = v(sq)*sin(2*pi*1e9*(time - tam))
Boc3 oc3 0 v = i(vmo)*cos(2*pi*1e9*(time - tam))
Bos3 os3 0 v = i(vmo)*sin(2*pi*1e9*(time - tam))
Bic4 ic4 0 v = v(sq)*cos(2*pi*2.4e9*(time - tam))
Bis4 is4 0 v = v(sq)*sin(2*pi*2.4e9*(time - tam))
Boc4 oc4 0 v = i(vmo)*cos(2*pi*2.4e9*(time - tam))
Bos4 os4 0 v = i(vmo)*sin(2*pi*2.4e9*(time - tam))

.control
set num_threads=1
save v(pn) v(pc1) v(pc2) v(pv) v(pa) v(lift) i(vmo) i(vmr) v(rc) v(rs) v(hc) v(hs) v(sq) v(xrect.vcal) v(ic1) v(is1) v(oc1) v(os1)
+ v(ic2) v(is2) v(oc2) v(os2) v(ic3) v(is3) v(oc3) v(os3) v(ic4) v(is4) v(oc4) v(os4)
tran 1p 34n 0 1p
meas tran nrect avg v(pn) from=0 to=1n
meas tran ic1v avg v(pc1) from=0 to=1n
meas tran ic2v avg v(pc2) from=0 to=1n
meas tran vddv avg v(pv) from=0 to=1n
meas tran afv avg v(pa) from=0 to=1n

* idle, RF off and released
meas tran i0 avg i(vmo) from=1.5n to=2n
meas tran isr0 avg i(vmr) from=1.5n to=2n
let lift_idle_ua = i0*1e6
let rect_supply_idle_ua = isr0*1e6
let rect_own_idle_ua = (isr0 - i0)*1e6
print lift_idle_ua rect_supply_idle_ua rect_own_idle_ua

* staircase, last 13 carrier periods of each step; amplitude a side at the stage bases
meas tran s1 avg v(sq) from=3.5n to=4n
meas tran l1 avg i(vmo) from=3.5n to=4n
meas tran s2 avg v(sq) from=5.5n to=6n
meas tran l2 avg i(vmo) from=5.5n to=6n
meas tran s3 avg v(sq) from=7.5n to=8n
meas tran l3 avg i(vmo) from=7.5n to=8n
meas tran s4 avg v(sq) from=9.5n to=10n
meas tran l4 avg i(vmo) from=9.5n to=10n
meas tran s5 avg v(sq) from=11.5n to=12n
meas tran l5 avg i(vmo) from=11.5n to=12n
meas tran s6 avg v(sq) from=13.5n to=14n
meas tran l6 avg i(vmo) from=13.5n to=14n
meas tran s7 avg v(sq) from=15.5n to=16n
meas tran l7 avg i(vmo) from=15.5n to=16n
meas tran s8 avg v(sq) from=17.5n to=18n
meas tran l8 avg i(vmo) from=17.5n to=18n
meas tran v8 avg v(lift) from=17.5n to=18n
meas tran s9 avg v(sq) from=19.5n to=20n
meas tran l9 avg i(vmo) from=19.5n to=20n
meas tran s10 avg v(sq) from=21.5n to=22n
meas tran l10 avg i(vmo) from=21.5n to=22n
compose amps values s1 s2 s3 s4 s5 s6 s7 s8 s9 s10
let amps = sqrt(amps/2)
compose lifts values l1 l2 l3 l4 l5 l6 l7 l8 l9 l10
let amp_low_v = amps[0]
let amp_full_v = amps[7]
let amp_top_v = amps[9]
let lift_full_ua = l8*1e6
let lift_full_mv = v8*1000
print amp_low_v amp_full_v amp_top_v lift_full_ua lift_full_mv

* lift at the drive levels of the two peaks, interpolated on the staircase (-1 if off its range)
compose targets values 0.153 0.158 0.200 0.242 0.254 0.355
let found = targets*0 - 1e-6
let n = 0
while n lt 6
  let k = 0
  while k lt 9
    if amps[k] le targets[n]
      if amps[k+1] gt targets[n]
        let found[n] = lifts[k] + (targets[n] - amps[k])*(lifts[k+1] - lifts[k])/(amps[k+1] - amps[k])
      end
    end
    let k = k + 1
  end
  let n = n + 1
end
let lift_153_ua = found[0]*1e6
let lift_158_ua = found[1]*1e6
let lift_200_ua = found[2]*1e6
let lift_242_ua = found[3]*1e6
let lift_254_ua = found[4]*1e6
let lift_355_ua = found[5]*1e6
let rise_p1_ua = (found[5] - found[0])*1e6
let rise_p2_ua = (found[3] - found[1])*1e6
print lift_153_ua lift_158_ua lift_200_ua lift_242_ua lift_254_ua lift_355_ua rise_p1_ua rise_p2_ua

* bow of the lift at mid drive against the straight line from turn-on to full, in percent of the rise
let bow_p1_pct = 100*(found[4] - (found[0] + found[5])/2)/(found[5] - found[0])
let bow_p2_pct = 100*(found[2] - (found[1] + found[3])/2)/(found[3] - found[1])
print bow_p1_pct bow_p2_pct

* output mirror ratio for each peak's rise above turn-on (0.56 mA and 0.76 mA)
let nout_p1 = nrect*0.56e-3/(found[5] - found[0])
let nout_p2 = nrect*0.76e-3/(found[3] - found[1])
print nout_p1 nout_p2

* ripple at out at full drive, 26 and 52 GHz against the DC lift voltage
meas tran rc8 avg v(rc) from=17.5n to=18n
meas tran rs8 avg v(rs) from=17.5n to=18n
meas tran hc8 avg v(hc) from=17.5n to=18n
meas tran hs8 avg v(hs) from=17.5n to=18n
let ripple_db = 20*log10(2*sqrt(rc8^2 + rs8^2)/v8)
let ripple52_db = 20*log10(2*sqrt(hc8^2 + hs8^2)/v8)
print ripple_db ripple52_db

* envelope response, one period of the lowest tone after 2 ns of settling
meas tran sqm avg v(sq) from=24n to=34n
meas tran ic1 avg v(ic1) from=24n to=34n
meas tran is1 avg v(is1) from=24n to=34n
meas tran oc1 avg v(oc1) from=24n to=34n
meas tran os1 avg v(os1) from=24n to=34n
meas tran ic2 avg v(ic2) from=24n to=34n
meas tran is2 avg v(is2) from=24n to=34n
meas tran oc2 avg v(oc2) from=24n to=34n
meas tran os2 avg v(os2) from=24n to=34n
meas tran ic3 avg v(ic3) from=24n to=34n
meas tran is3 avg v(is3) from=24n to=34n
meas tran oc3 avg v(oc3) from=24n to=34n
meas tran os3 avg v(os3) from=24n to=34n
meas tran ic4 avg v(ic4) from=24n to=34n
meas tran is4 avg v(is4) from=24n to=34n
meas tran oc4 avg v(oc4) from=24n to=34n
meas tran os4 avg v(os4) from=24n to=34n

* The sq tone is 4*a0*da, so the base amplitude tone is that over 4*a0; the ratio of the output
* tone to it is the envelope gain, set against the local static slope of the staircase.
let a0 = sqrt(sqm/2)
let amp_am_v = a0
compose inre values is1 is2 is3 is4
compose inim values ic1 ic2 ic3 ic4
compose outre values os1 os2 os3 os4
compose outim values oc1 oc2 oc3 oc4
let inre = 2*inre/(4*a0)
let inim = 2*inim/(4*a0)
let outre = 2*outre
let outim = 2*outim
let den = inre^2 + inim^2
let gre = (outre*inre + outim*inim)/den
let gim = (outim*inre - outre*inim)/den
let gmag = sqrt(gre^2 + gim^2)
let gph = atan(gim/gre)*180/pi
let k = 0
while k lt 4
  if gre[k] lt 0
    if gim[k] lt 0
      let gph[k] = gph[k] - 180
    else
      let gph[k] = gph[k] + 180
    end
  end
  let k = k + 1
end

let slope_static = 0
let k = 0
while k lt 9
  if amps[k] le a0
    if amps[k+1] gt a0
      let slope_static = (lifts[k+1] - lifts[k])/(amps[k+1] - amps[k])
    end
  end
  let k = k + 1
end
let env_gain100_db = 20*log10(gmag[0]/slope_static)
let env_gain_db = 20*log10(gmag[1]/slope_static)
let env_gain1g_db = 20*log10(gmag[2]/slope_static)
let env_gain2g4_db = 20*log10(gmag[3]/slope_static)
let env_phase100_deg = gph[0]
let env_phase_deg = gph[1]
let env_phase1g_deg = gph[2]
let env_phase2g4_deg = gph[3]
print amp_am_v env_gain100_db env_gain_db env_gain1g_db env_gain2g4_db
print env_phase100_deg env_phase_deg env_phase1g_deg env_phase2g4_deg

* -3 dB point of the response against its value at 0.1 GHz, interpolated in log frequency; past
* the top tone a single pole is fitted to it, and with no roll-off there the top tone is printed
compose ftone values 0.1 0.4 1.0 2.4
let gnorm = 20*log10(gmag/gmag[0])
let env_peak_db = vecmax(gnorm)
let env_bw_ghz = 0
let k = 0
while k lt 3
  if env_bw_ghz eq 0
    if gnorm[k+1] lt -3
      let frac = (-3 - gnorm[k])/(gnorm[k+1] - gnorm[k])
      let env_bw_ghz = ftone[k]*(ftone[k+1]/ftone[k])^frac
    end
  end
  let k = k + 1
end
if env_bw_ghz eq 0
  if gnorm[3] lt -0.01
    let env_bw_ghz = 2.4/sqrt(10^(-gnorm[3]/10) - 1)
  else
    let env_bw_ghz = 2.4
  end
end
print env_peak_db env_bw_ghz

* Held runs, RF off unless noted: the two values of ical, then for a 153 mV and a 158 mV
* envelope a log-linear guess, one secant step from a held run there and a run to confirm it,
* and last the held 153 mV level with the full carrier on. Every held run starts from a reset,
* since an operating point sought from the end of the RF run stalls in gmin stepping, and a
* reset clears the vectors, so what the runs need is kept in control variables.
let goal1 = found[0]
let goal2 = found[1]
set kgoal1 = "$&goal1"
set kgoal2 = "$&goal2"
set kvdd = "$&vddv"
set kafull = "$&afv"
set kc1 = "$&ic1v"
set kc2 = "$&ic2v"

reset
alter vhold dc = $kvdd
alter ical dc = $kc1
tran 5p 1.5n
meas tran h1 avg i(vmo) from=1n to=1.5n
meas tran vcal1 avg v(xrect.vcal) from=1n to=1.5n
set kh1 = "$&h1"
set kv1 = "$&vcal1"
reset
alter vhold dc = $kvdd
alter ical dc = $kc2
tran 5p 1.5n
meas tran h2 avg i(vmo) from=1n to=1.5n
meas tran vcal2 avg v(xrect.vcal) from=1n to=1.5n
let held_lift_ua_1 = $kh1*1e6
let held_lift_ua_2 = h2*1e6
let held_step_mv = (vcal2 - $kv1)*1000
print held_lift_ua_1 held_lift_ua_2 held_step_mv
set kh2 = "$&h2"

* 153 mV
let guess = $kc1 + (log($kgoal1) - log($kh1))*($kc2 - $kc1)/(log($kh2) - log($kh1))
set kguess = "$&guess"
reset
alter vhold dc = $kvdd
alter ical dc = $kguess
tran 5p 1.5n
meas tran hg avg i(vmo) from=1n to=1.5n
let next = $kguess + (log($kgoal1) - log(hg))*($kguess - $kc1)/(log(hg) - log($kh1))
if abs(log(hg) - log($kh2)) lt abs(log(hg) - log($kh1))
  let next = $kguess + (log($kgoal1) - log(hg))*($kguess - $kc2)/(log(hg) - log($kh2))
end
set knext1 = "$&next"
reset
alter vhold dc = $kvdd
alter ical dc = $knext1
tran 5p 1.5n
meas tran hf avg i(vmo) from=1n to=1.5n
set kheld1 = "$&hf"
let ical_153_ua = $knext1*1e6
let held_153_ua = hf*1e6
let held_err_153_ua = (hf - $kgoal1)*1e6
print ical_153_ua held_153_ua held_err_153_ua

* 158 mV
let guess = $kc1 + (log($kgoal2) - log($kh1))*($kc2 - $kc1)/(log($kh2) - log($kh1))
set kguess = "$&guess"
reset
alter vhold dc = $kvdd
alter ical dc = $kguess
tran 5p 1.5n
meas tran hg avg i(vmo) from=1n to=1.5n
let next = $kguess + (log($kgoal2) - log(hg))*($kguess - $kc1)/(log(hg) - log($kh1))
if abs(log(hg) - log($kh2)) lt abs(log(hg) - log($kh1))
  let next = $kguess + (log($kgoal2) - log(hg))*($kguess - $kc2)/(log(hg) - log($kh2))
end
set knext2 = "$&next"
reset
alter vhold dc = $kvdd
alter ical dc = $knext2
tran 5p 1.5n
meas tran hf avg i(vmo) from=1n to=1.5n
let ical_158_ua = $knext2*1e6
let held_158_ua = hf*1e6
let held_err_158_ua = (hf - $kgoal2)*1e6
print ical_158_ua held_158_ua held_err_158_ua

* RF leak: the held 153 mV level again with the full carrier on the balun
reset
alter vhold dc = $kvdd
alter ical dc = $knext1
alter vrf dc = $kafull
tran 1p 2n 0 1p
meas tran hrf avg i(vmo) from=1.5n to=2n
meas tran srf avg v(sq) from=1.5n to=2n
let held_rf_amp_v = sqrt(srf/2)
let held_rf_lift_ua = hrf*1e6
let held_rf_leak_ua = (hrf - $kheld1)*1e6
print held_rf_amp_v held_rf_lift_ua held_rf_leak_ua
.endc
.end
