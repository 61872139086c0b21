* Input balun of an output stage, 50 ohm single-ended to the stage bases
.subckt balun_stage in outp outn ct gnd

* Fitted at 26 GHz for 50 ohm in against the stage near saturation (about 25 - j80 ohm
* differential at its bases). The small primary and its shunt capacitor do most of the
* match, and the secondary tunes out the base capacitance.
.param w0 = 1.6336e11
.param ql = 15 qc = 25
.param kb = 0.75 kh = 0.8
.param lpri = 137p lsec = 473p cpri = 84f
.param lh = {lsec/(2*(1+kh))}
.param ksec = {kb*sqrt((1+kh)/2)}

* primary
Lpri in lp {lpri}
Rpri lp gnd {w0*lpri/ql}
Cpri in cp {cpri}
Rcpri cp gnd {1/(w0*cpri*qc)}

* secondary, centre tapped onto the bias line
Lsa outp lsa {lh}
Rsa lsa ct {w0*lh/ql}
Lsb ct lsb {lh}
Rsb lsb outn {w0*lh/ql}
Kh Lsa Lsb {kh}
Ksa Lpri Lsa {ksec}
Ksb Lpri Lsb {ksec}
.ends balun_stage
