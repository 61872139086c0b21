* Lumped coupled-inductor quadrature hybrid, 26 GHz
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
Rthru lt thru {w0*lc/ql}
Liso cpl li {lc}
Riso li iso {w0*lc/ql}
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
.ends hybrid
