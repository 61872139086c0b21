* Envelope rectifier of a peak stage: diode-connected HBTs on the stage bases, rppd/cap_cmim filter
.subckt rectifier inp inn ical hold out vcc gnd rs=100 cs=50f cf=30f rlift=200 nxd=4 rh=2k

* hold complement
XINV holdb hold vcc gnd sg13g2_inv_1

* Each diode hangs from its stage base through rs and a switch for DC and cs for the carrier.
* Its anode idles at the line less a few mV, so with its cathode on the lift node it copies the
* bias reference's current density and tracks it over temperature. Under RF the cathode current
* rises with the base swing, since the average current has to come through rs. A larger cs
* (200 fF) or a smaller rs (30 ohm) gives more lift but slows the envelope path under drive.
XRSP inp sp gnd rppd w=4u l={rs*4u/260} b=0
XRSN inn sn gnd rppd w=4u l={rs*4u/260} b=0
XMSP sp hold ap vcc sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMSN sn hold an vcc sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XCSP inp ap cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
XCSN inn an cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
XQP ap ap out gnd npn13G2 Nx={nxd}
XQN an an out gnd npn13G2 Nx={nxd}

* Filter: the lift resistor, which also carries the DAC and the bias reference, against cf and
* the node's own capacitance of about 0.4 pF, a pole near 1.5 to 2 GHz at idle. At 200 ohm the lift
* node is fast enough only because little else hangs on it; the carrier ripple on the line still
* lies over 50 dB under the lift.
XRL out gnd gnd rppd w=4u l={rlift*4u/260} b=0
XCF out gnd cap_cmim w={sqrt(cf/1.5e-3)} l={sqrt(cf/1.5e-3)}

* Held, the DC feeds open and ical enters both anodes through rh, so that the diodes themselves
* carry the calibration level and the held cathode current is ical, whatever Vt. Every switch
* is PMOS because the anodes sit within a few hundred mV of vcc, where an NMOS would not
* conduct at ss_cold.
XMH ical holdb hn vcc sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRHP hn ap gnd rppd w=1u l={rh*1u/260} b=0
XRHN hn an gnd rppd w=1u l={rh*1u/260} b=0

* Released, ical runs into a dummy junction, so that the pin stays near its held level
XMD ical hold dm vcc sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQX dm dm gnd gnd npn13G2 Nx=1

* wire loads
XW0 ap gnd cparasitic c=3f
XW1 an gnd cparasitic c=3f
XW2 out gnd cparasitic c=5f
XW3 hn gnd cparasitic c=5f
XW4 sp gnd cparasitic c=3f
XW5 sn gnd cparasitic c=3f
.ends rectifier
