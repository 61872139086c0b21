* Balun-first three-way Doherty combiner, lumped, 26 GHz
.subckt combiner mp mn p1p p1n p2p p2n out vpa gnd

* design values
* Every stage sees ropt = 115 ohm differential at full power, and each balun turns that into
* z23 = ropt*nt^2 single-ended. The quarter-wave lines are z14 = sqrt(3*z23*rload), z23 and
* z34 = z14/2, all low-pass, and the load is rload with no further match. Peak-1 turns on at
* one third and peak-2 at one half of full current, so the three devices are equal.
.param w0 = 1.6336e11
.param ql = 15 qc = 25
.param ropt = 115 rload = 50
.param kb = 0.75 kh = 0.8 nt = 0.8
.param cdev = 41f
.param z23 = {ropt*nt**2}
.param z14 = {sqrt(3*z23*rload)}
.param z34 = {z14/2}
.param ksec = {kb*sqrt((1+kh)/2)}

* Primary inductance of each balun. The whole winding sets the loss at Q 15, so the baluns
* are kept small and their line sections stay separate. Only the leakage is taken into the
* first inductor of a tee. Main and peak-1 primaries sit just below 1/(w0^2*cdev), about
* 0.9 nH, where their tuning capacitor would vanish, because a larger primary loses less
* while its stage is off or at back-off.
.param lpm = 0.85n lpa = 0.85n lpb = 0.5n
.param lsm = {lpm*(nt/kb)**2}
.param lsa = {lpa*(nt/kb)**2}
.param lsb = {lpb*(nt/kb)**2}

* primary tuning, resonates each primary together with cdev, the stage's own output capacitance
.param cpm = {1/(w0**2*lpm)-cdev}
.param cpa = {1/(w0**2*lpa)-cdev}
.param cpb = {1/(w0**2*lpb)-cdev}
.param leakm = {(1-kb**2)*lsm}
.param leaka = {(1-kb**2)*lsa}
.param cleak = {1/(w0**2*(1-kb**2)*lsb)}

* main balun
Lmpa mp mcta {lpm/(2*(1+kh))}
Rmpa mcta vpa {w0*lpm/(2*(1+kh))/ql}
Lmpb vpa mctb {lpm/(2*(1+kh))}
Rmpb mctb mn {w0*lpm/(2*(1+kh))/ql}
Lms ms msr {lsm}
Rms msr gnd {w0*lsm/ql}
Kmh Lmpa Lmpb {kh}
Kmsa Lmpa Lms {ksec}
Kmsb Lmpb Lms {ksec}
Cmp mp mpc {cpm}
Rmp mpc mn {1/(w0*cpm*qc)}

* peak-1 balun
Lapa p1p acta {lpa/(2*(1+kh))}
Rapa acta vpa {w0*lpa/(2*(1+kh))/ql}
Lapb vpa actb {lpa/(2*(1+kh))}
Rapb actb p1n {w0*lpa/(2*(1+kh))/ql}
Las as asr {lsa}
Ras asr gnd {w0*lsa/ql}
Kah Lapa Lapb {kh}
Kasa Lapa Las {ksec}
Kasb Lapb Las {ksec}
Cap p1p apc {cpa}
Rap apc p1n {1/(w0*cpa*qc)}

* peak-2 balun
Lbpa p2p bcta {lpb/(2*(1+kh))}
Rbpa bcta vpa {w0*lpb/(2*(1+kh))/ql}
Lbpb vpa bctb {lpb/(2*(1+kh))}
Rbpb bctb p2n {w0*lpb/(2*(1+kh))/ql}
Lbs bs bsr {lsb}
Rbs bsr gnd {w0*lsb/ql}
Kbh Lbpa Lbpb {kh}
Kbsa Lbpa Lbs {ksec}
Kbsb Lbpb Lbs {ksec}
Cbp p2p bpc {cpb}
Rbp bpc p2n {1/(w0*cpb*qc)}
Cbl bs blc {cleak}
Rbl blc n3 {1/(w0*cleak*qc)}

* z14, low-pass tee from the main balun to the output
L14a ms l14a {z14/w0-leakm}
R14a l14a n1 {(z14/w0-leakm)*w0/ql}
C14 n1 c14 {1/(w0*z14)}
R14c c14 gnd {z14/qc}
L14b n1 l14b {z14/w0}
R14b l14b out {z14/ql}

* z23, low-pass tee from peak-1 to the peak-2 node
L23a as l23a {z23/w0-leaka}
R23a l23a n2 {(z23/w0-leaka)*w0/ql}
C23 n2 c23 {1/(w0*z23)}
R23c c23 gnd {z23/qc}
L23b n2 l23b {z23/w0}
R23b l23b n3 {z23/ql}

* z34, low-pass pi from the peak-2 node to the output
C34a n3 c34a {1/(w0*z34)}
R34a c34a gnd {z34/qc}
L34 n3 l34 {z34/w0}
R34 l34 out {z34/ql}
C34b out c34b {1/(w0*z34)}
R34b c34b gnd {z34/qc}
.ends combiner
