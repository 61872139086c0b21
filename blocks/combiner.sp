* Balun-first three-way Doherty combiner, lumped, 26 GHz

* Inductor loss, 0 for the fixed resistor at Q 15 and 1 for DC plus skin effect. A bench
* defines it after its includes, since ngspice keeps the last .param of a name.
.param inductor_skin = 0

.subckt combiner mp mn p1p p1n p2p p2n out vpa gnd

* design values
* Every stage sees ropt differential at full power, and each balun turns that into
* z23 = ropt*nt^2 single-ended. The quarter-wave lines are z14 = sqrt(3*z23*rload), z23 and
* z34 = z14/2, and the load is rload with no further match. z14 and z23 are low-pass tees
* beside the baluns, whose first inductors take up the baluns' leakage, and z34 is a high-pass
* tee. Peak-1 turns on at one third and peak-2 at one half of full current, so the three
* devices are equal.
.param w0 = 1.6336e11
.param ql = 15 qc = 25

* ropt is 92 ohm rather than the 115 ohm of the swing budget. At 115 ohm, ff_cold, 1.32 V and
* full drive the stages of the extracted core sat in hard saturation, and the crests of their
* collectors (fundamental plus 2nd and 3rd harmonics) reached about 2.8 V, over breakdown.
.param ropt = 92 rload = 50
.param kb = 0.75 kh = 0.8 nt = 0.8
.param z23 = {ropt*nt**2}
.param z14 = {sqrt(3*z23*rload)}
.param z34 = {z14/2}
.param ksec = {kb*sqrt((1+kh)/2)}

* Stage capacitance across each primary: the differential output admittance of the extracted
* core at its quiescent point, 26 GHz, tt (main 4 mA, peaks 0.12 mA), with the collectors on
* top-metal bands. It moves by about -2 fF at ff_cold.
.param cdevm = 49.4f cdeva = 51.6f cdevb = 51.6f

* Primary inductance of each balun. The whole winding sets the loss at Q 15, so the baluns
* are kept small and their line sections stay separate. Only the leakage is taken into the
* first inductor of a tee. Every primary is 0.5 nH, which needs 74.9 fF in all and leaves
* 25.5 fF (main) and 23.3 fF (peaks) of tuning capacitance beside the stage. At 0.62 nH, which
* loses less while a stage is off or at back-off, main and peak-1 kept only 11.0 and 8.8 fF
* beside the top-metal collector bands.
.param lpm = 0.5n lpa = 0.5n lpb = 0.5n
.param lsm = {lpm*(nt/kb)**2}
.param lsa = {lpa*(nt/kb)**2}
.param lsb = {lpb*(nt/kb)**2}

* primary tuning, resonates each primary together with its stage
.param cpm = {1/(w0**2*lpm)-cdevm}
.param cpa = {1/(w0**2*lpa)-cdeva}
.param cpb = {1/(w0**2*lpb)-cdevb}
.param leakm = {(1-kb**2)*lsm}
.param leaka = {(1-kb**2)*lsa}
.param cleak = {1/(w0**2*(1-kb**2)*lsb)}

* main balun
Lmpa mp mcta {lpm/(2*(1+kh))}
XRmpa mcta vpa combiner_coil r26={w0*lpm/(2*(1+kh))/ql}
Lmpb vpa mctb {lpm/(2*(1+kh))}
XRmpb mctb mn combiner_coil r26={w0*lpm/(2*(1+kh))/ql}
Lms ms msr {lsm}
XRms msr gnd combiner_coil r26={w0*lsm/ql}
Kmh Lmpa Lmpb {kh}
Kmsa Lmpa Lms {ksec}
Kmsb Lmpb Lms {ksec}
Cmp mp mpc {cpm}
Rmp mpc mn {1/(w0*cpm*qc)}

* peak-1 balun, secondary wound the other way for the high-pass z34
Lapa p1p acta {lpa/(2*(1+kh))}
XRapa acta vpa combiner_coil r26={w0*lpa/(2*(1+kh))/ql}
Lapb vpa actb {lpa/(2*(1+kh))}
XRapb actb p1n combiner_coil r26={w0*lpa/(2*(1+kh))/ql}
Las asr as {lsa}
XRas gnd asr combiner_coil r26={w0*lsa/ql}
Kah Lapa Lapb {kh}
Kasa Lapa Las {ksec}
Kasb Lapb Las {ksec}
Cap p1p apc {cpa}
Rap apc p1n {1/(w0*cpa*qc)}

* peak-2 balun, secondary wound the other way for the high-pass z34
Lbpa p2p bcta {lpb/(2*(1+kh))}
XRbpa bcta vpa combiner_coil r26={w0*lpb/(2*(1+kh))/ql}
Lbpb vpa bctb {lpb/(2*(1+kh))}
XRbpb bctb p2n combiner_coil r26={w0*lpb/(2*(1+kh))/ql}
Lbs bsr bs {lsb}
XRbs gnd bsr combiner_coil r26={w0*lsb/ql}
Kbh Lbpa Lbpb {kh}
Kbsa Lbpa Lbs {ksec}
Kbsb Lbpb Lbs {ksec}
Cbp p2p bpc {cpb}
Rbp bpc p2n {1/(w0*cpb*qc)}
Cbl bs blc {cleak}
Rbl blc n3 {1/(w0*cleak*qc)}

* z14, low-pass tee from the main balun to the output
L14a ms l14a {z14/w0-leakm}
XR14a l14a n1 combiner_coil r26={(z14/w0-leakm)*w0/ql}
C14 n1 c14 {1/(w0*z14)}
R14c c14 gnd {z14/qc}
L14b n1 l14b {z14/w0}
XR14b l14b out combiner_coil r26={z14/ql}

* z23, low-pass tee from peak-1 to the peak-2 node
L23a as l23a {z23/w0-leaka}
XR23a l23a n2 combiner_coil r26={(z23/w0-leaka)*w0/ql}
C23 n2 c23 {1/(w0*z23)}
R23c c23 gnd {z23/qc}
L23b n2 l23b {z23/w0}
XR23b l23b n3 combiner_coil r26={z23/ql}

* z34, high-pass tee from the peak-2 node to the output. It turns both peak paths by 180
* degrees against a low-pass line, and the reversed peak secondaries turn them back, so the
* network at 26 GHz and the splitter's phases are those of the all low-pass combiner.
C34a n3 c34a {1/(w0*z34)}
R34a c34a n4 {z34/qc}
L34 n4 l34 {z34/w0}
XR34 l34 gnd combiner_coil r26={z34/ql}
C34b n4 c34b {1/(w0*z34)}
R34b c34b out {z34/qc}

* Series loss of one winding, r26 at 26 GHz. The skin model keeps about a quarter of r26 at
* DC and adds R-L sections at 5 and 15 GHz, so R rises about as sqrt(f) below the carrier.
* Lx is negative and cancels the sections' inductance at 26 GHz, so the winding and its
* coupling are unchanged there. It is far smaller than the winding, which stays passive.
* The fixed model sets every inductor here to 0, which shorts the sections.
.subckt combiner_coil a b r26=1
.param w26 = 1.6336e11 w5 = 3.1416e10 w15 = 9.4248e10
.param r5 = {0.12*r26} r15 = {0.85*r26}
.param u5 = {w26/w5} u15 = {w26/w15}
.param rsec = {r5*u5**2/(1+u5**2) + r15*u15**2/(1+u15**2)}
.param xsec = {r5*u5/(1+u5**2) + r15*u15/(1+u15**2)}
Rdc a s1 {inductor_skin ? r26-rsec : r26}
R5g s1 s2 {r5}
L5g s1 s2 {inductor_skin ? r5/w5 : 0}
R15g s2 s3 {r15}
L15g s2 s3 {inductor_skin ? r15/w15 : 0}
* in parentheses, since ngspice drops a bare minus after the ?
Lx s3 b {inductor_skin ? (-xsec/w26) : 0}
.ends combiner_coil
.ends combiner
