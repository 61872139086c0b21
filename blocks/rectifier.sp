* Envelope rectifier of a peak stage, HBT full-wave rectifier turned into lift by a pmos mirror
.subckt rectifier inp inn ical hold out ib vcc gnd re=100 nout=3 cout=150f rg=400 rb=400

* hold complement
XINV holdb hold vcc gnd sg13g2_inv_1

* reference current, ib mirrored 1:1 into the reference junction
XMN0 ib ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 pg ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 pg pg vcc vcc sg13_lv_pmos w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMP1 vr pg vcc vcc sg13_lv_pmos w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCP pg vcc cap_cmim w=6u l=6u

* reference junction, three units on a third of re, so that each rectifier side idles near 7 uA
XQD1 vr vr ed gnd npn13G2 Nx=1
XQD2 vr vr ed gnd npn13G2 Nx=1
XQD3 vr vr ed gnd npn13G2 Nx=1
XRED ed gnd gnd rppd w=12u l={re*4u/260} b=0

* 1.35 pF, so that the line steps the two taps carry into vr move it by under 4 %
XCR vr gnd cap_cmim w=30u l=30u

* Base feeds kept low. Each tap also carries the line's own moves, which through a feed of a few
* kohm stay on the bases for a nanosecond and feed back through the lift. At 400 ohm they die
* within 20 ps, for about a tenth of the RF at the bases.
XRBP vr bp gnd rppd w=1u l={rb*1u/260} b=0
XRBN vr bn gnd rppd w=1u l={rb*1u/260} b=0

* RF taps, about 25 fF each, a few hundred ohms of load on the stage bases
XCCP inp bp cap_cmim w=4u l=4u
XCCN inn bn cap_cmim w=4u l=4u

* full-wave rectifier, emitter switches open while held; the switches add about 20 ohm to re
XQP col bp ep gnd npn13G2 Nx=1
XQN col bn en gnd npn13G2 Nx=1
XREP ep sp gnd rppd w=4u l={re*4u/260} b=0
XREN en sn gnd rppd w=4u l={re*4u/260} b=0
XMSP sp holdb gnd gnd sg13_lv_nmos w=20u l=0.13u ng=1 m=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u
XMSN sn holdb gnd gnd sg13_lv_nmos w=20u l=0.13u ng=1 m=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u

* Held pair, copies of the rectifier units on the calibration level with no tap. It takes over
* the mirror while held, so that the RF pair can be cut off at its emitters and no carrier
* reaches out, also in the small-signal runs made with the peaks held on.
XQHP col vcal ehp gnd npn13G2 Nx=1
XQHN col vcal ehn gnd npn13G2 Nx=1
XRHP ehp shp gnd rppd w=4u l={re*4u/260} b=0
XRHN ehn shn gnd rppd w=4u l={re*4u/260} b=0
XMHP shp hold gnd gnd sg13_lv_nmos w=20u l=0.13u ng=1 m=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u
XMHN shn hold gnd gnd sg13_lv_nmos w=20u l=0.13u ng=1 m=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u

* pmos mirror 1:nout into lift, short channels for speed
XMPD col col vcc vcc sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* gate filter, rg against the output gate capacitance, a pole near 5 GHz for the 52 GHz ripple
XRG col gg gnd rppd w=1u l={rg*1u/260} b=0
XMPO out gg vcc vcc sg13_lv_pmos w=16u l=0.13u ng=1 m={nout} as=5.44p ad=5.44p ps=32.7u pd=32.7u
XCO out gnd cap_cmim w={sqrt(cout/1.5e-3)} l={sqrt(cout/1.5e-3)}

* calibration level, ical through rcal above the reference junction while held
XMCN ical hold vcal gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP ical holdb vcal vcc sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCAL vcal vr gnd rppd w=1u l=23u b=0
XCCAL vcal gnd cap_cmim w=18u l=18u

* Released, ical runs into a dummy junction rather than to ground, so that the pin stays near
* the held level and its pad capacitance does not drag vcal down when the hold closes.
XMDU ical hold dm vcc sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQX dm dm gnd gnd npn13G2 Nx=1

* wire loads
XW0 bp gnd cparasitic c=3f
XW1 bn gnd cparasitic c=3f
XW2 col gnd cparasitic c=10f
XW3 out gnd cparasitic c=10f
XW4 vr gnd cparasitic c=5f
XW5 vcal gnd cparasitic c=5f
.ends rectifier
