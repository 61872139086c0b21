* Interstage balun, driver collectors to the splitter input

* Inductor loss, 0 for the fixed resistor at Q 15 and 1 for DC plus skin effect. A bench
* defines it after its includes, since ngspice keeps the last .param of a name.
.param inductor_skin = 0

.subckt balun_drv inp inn out ct gnd

* Fitted at 26 GHz so that the driver sees 75 ohm differential, its load for about
* 12 dBm at 1.08 V, when the secondary drives the splitter (about 55 - j12 ohm).
* cpri takes the driver's own output capacitance of about 33 fF.
.param w0 = 1.6336e11
.param ql = 15 qc = 25
.param kb = 0.75 kh = 0.8
.param lpri = 291p lsec = 226p cpri = 58f csec = 86f
.param lh = {lpri/(2*(1+kh))}
.param ksec = {kb*sqrt((1+kh)/2)}

* primary, centre tapped to the supply
Lpa inp lpa {lh}
XRpa lpa ct balun_drv_coil r26={w0*lh/ql}
Lpb ct lpb {lh}
XRpb lpb inn balun_drv_coil r26={w0*lh/ql}
Cpri inp cp {cpri}
Rcpri cp inn {1/(w0*cpri*qc)}
Kh Lpa Lpb {kh}

* secondary
Lsec out ls {lsec}
XRsec ls gnd balun_drv_coil r26={w0*lsec/ql}
Csec out cs {csec}
Rcsec cs gnd {1/(w0*csec*qc)}
Ksa Lpa Lsec {ksec}
Ksb Lpb Lsec {ksec}

* Series loss of one winding, r26 at 26 GHz. The skin model keeps about a quarter of r26 at
* DC and adds R-L sections at 5 and 15 GHz, so R rises about as sqrt(f) below the carrier.
* Lx is negative and cancels the sections' inductance at 26 GHz, so the winding and its
* coupling are unchanged there. It is far smaller than the winding, which stays passive.
* The fixed model sets every inductor here to 0, which shorts the sections.
.subckt balun_drv_coil a b r26=1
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
.ends balun_drv_coil
.ends balun_drv
