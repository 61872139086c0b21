* Interstage balun, driver collectors to the splitter input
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
Rpa lpa ct {w0*lh/ql}
Lpb ct lpb {lh}
Rpb lpb inn {w0*lh/ql}
Cpri inp cp {cpri}
Rcpri cp inn {1/(w0*cpri*qc)}
Kh Lpa Lpb {kh}

* secondary
Lsec out ls {lsec}
Rsec ls gnd {w0*lsec/ql}
Csec out cs {csec}
Rcsec cs gnd {1/(w0*csec*qc)}
Ksa Lpa Lsec {ksec}
Ksb Lpb Lsec {ksec}
.ends balun_drv
