* Lumped coupled-inductor quadrature hybrid, 26 GHz

* Inductor loss, 0 for the fixed resistor at Q 15 and 1 for DC plus skin effect. A bench
* defines it after its includes, since ngspice keeps the last .param of a name.
.param inductor_skin = 0

.subckt hybrid in thru cpl iso gnd ratio=1 z0=50

* ratio is the coupled over the through power. The through port lags the input by
* 90 degrees and the coupled port, at the input end, leads the through port by 90.
* The pair is the lumped form of a quarter-wave coupled line, one pi section per mode.
.param w0 = 1.6336e11
.param ql = 15 qc = 25
.param cv = {sqrt(ratio/(1+ratio))}
.param zeven = {z0*sqrt((1+cv)/(1-cv))}
.param zodd = {z0*sqrt((1-cv)/(1+cv))}
.param lc = {(zeven+zodd)/(2*w0)}
.param cg = {1/(w0*zeven)}
.param cm = {(1/zodd-1/zeven)/(2*w0)}

* coupled pair
Lthru in lt {lc}
XRthru lt thru hybrid_coil r26={w0*lc/ql}
Liso cpl li {lc}
XRiso li iso hybrid_coil r26={w0*lc/ql}
Kpair Lthru Liso {cv}

* mutual capacitors at both ends
Cmin in cmi {cm}
Rmin cmi cpl {1/(w0*cm*qc)}
Cmout thru cmo {cm}
Rmout cmo iso {1/(w0*cm*qc)}

* shunt capacitors at every port
Cgin in cgi {cg}
Rgin cgi gnd {1/(w0*cg*qc)}
Cgthru thru cgt {cg}
Rgthru cgt gnd {1/(w0*cg*qc)}
Cgcpl cpl cgc {cg}
Rgcpl cgc gnd {1/(w0*cg*qc)}
Cgiso iso cgo {cg}
Rgiso cgo gnd {1/(w0*cg*qc)}

* isolated port termination, 50 ohm rppd
XRT iso gnd gnd rppd w=4u l=0.5u b=0

* Series loss of one winding, r26 at 26 GHz. The skin model keeps about a quarter of r26 at
* DC and adds R-L sections at 5 and 15 GHz, so R rises about as sqrt(f) below the carrier.
* Lx is negative and cancels the sections' inductance at 26 GHz, so the winding and its
* coupling are unchanged there. It is far smaller than the winding, which stays passive.
* The fixed model sets every inductor here to 0, which shorts the sections.
.subckt hybrid_coil a b r26=1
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
.ends hybrid_coil
.ends hybrid
