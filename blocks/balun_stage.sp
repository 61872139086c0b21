* Input balun of an output stage, 50 ohm single-ended to the stage bases

* Inductor loss, 0 for the fixed resistor at Q 15 and 1 for DC plus skin effect. A bench
* defines it after its includes, since ngspice keeps the last .param of a name.
.param inductor_skin = 0

.subckt balun_stage in outp outn ct gnd

* Fitted at 26 GHz for 50 ohm in against the stage near saturation (about 25 - j80 ohm
* differential at its bases) in parallel with the drawn core's base wiring, 24.5 fF
* differential beyond the 5 fF first estimated (32.6 fF to ground and 14.2 fF to the line on
* each base, 5.6 fF between them, in the extraction of the core with its ground straps). The
* small primary and its shunt capacitor do most of the match, and the secondary tunes out the
* base capacitance.
.param w0 = 1.6336e11
.param ql = 15 qc = 25
.param kb = 0.75 kh = 0.8
.param lpri = 116p lsec = 374p cpri = 60f
.param lh = {lsec/(2*(1+kh))}
.param ksec = {kb*sqrt((1+kh)/2)}

* primary
Lpri in lp {lpri}
XRpri lp gnd balun_stage_coil r26={w0*lpri/ql}
Cpri in cp {cpri}
Rcpri cp gnd {1/(w0*cpri*qc)}

* secondary, centre tapped onto the bias line
Lsa outp lsa {lh}
XRsa lsa ct balun_stage_coil r26={w0*lh/ql}
Lsb ct lsb {lh}
XRsb lsb outn balun_stage_coil r26={w0*lh/ql}
Kh Lsa Lsb {kh}
Ksa Lpri Lsa {ksec}
Ksb Lpri Lsb {ksec}

* Series loss of one winding, r26 at 26 GHz. The skin model keeps about a quarter of r26 at
* DC and adds R-L sections at 5 and 15 GHz, so R rises about as sqrt(f) below the carrier.
* Lx is negative and cancels the sections' inductance at 26 GHz, so the winding and its
* coupling are unchanged there. It is far smaller than the winding, which stays passive.
* The fixed model sets every inductor here to 0, which shorts the sections.
.subckt balun_stage_coil a b r26=1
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
.ends balun_stage_coil
.ends balun_stage
