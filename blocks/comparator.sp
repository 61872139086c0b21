* Replica current comparator: ratioed rppd sense, two resistive preamplifiers, mirror stage
.subckt comparator rep ref en out ib vcc gnd ratio=128

* Sense and reference are strings of eight equal rppd units (about 550 ohm each), one string
* for the reference and ratio strings in parallel for the sense. Every unit then carries the
* same voltage, so the ratio holds over process, temperature and the resistor's field
* dependence. The main replica (2.67 mA) drops about 90 mV, keeping its collector near vcc.
XRS1 vcc rs1 gnd rppd w=2u l=4u b=0 m={ratio}
XRS2 rs1 rs2 gnd rppd w=2u l=4u b=0 m={ratio}
XRS3 rs2 rs3 gnd rppd w=2u l=4u b=0 m={ratio}
XRS4 rs3 rs4 gnd rppd w=2u l=4u b=0 m={ratio}
XRS5 rs4 rs5 gnd rppd w=2u l=4u b=0 m={ratio}
XRS6 rs5 rs6 gnd rppd w=2u l=4u b=0 m={ratio}
XRS7 rs6 rs7 gnd rppd w=2u l=4u b=0 m={ratio}
XRS8 rs7 rep gnd rppd w=2u l=4u b=0 m={ratio}
XRF1 vcc rf1 gnd rppd w=2u l=4u b=0
XRF2 rf1 rf2 gnd rppd w=2u l=4u b=0
XRF3 rf2 rf3 gnd rppd w=2u l=4u b=0
XRF4 rf3 rf4 gnd rppd w=2u l=4u b=0
XRF5 rf4 rf5 gnd rppd w=2u l=4u b=0
XRF6 rf5 rf6 gnd rppd w=2u l=4u b=0
XRF7 rf6 rf7 gnd rppd w=2u l=4u b=0
XRF8 rf7 ref gnd rppd w=2u l=4u b=0

* bias, gated by en; nb is pulled down when off so that no tail leaks
XMEN ib en nb gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB0 nb nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI1 enb en vcc gnd sg13g2_inv_1
XMOFF nb enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tails in 10 uA units; 200 uA in the input pair only while calibrating
XMT1 t1 nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT2 t2 nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT3 t3 nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT4 o3 nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamplifier 1, 512 um2 a device for offset, wide and short to stay near weak inversion;
* 2.4k loads drop 0.24 V for a gain near 5 and a 2 ns pole; ref high pulls d1 down
XM1 d1 ref t1 gnd sg13_lv_nmos w=256u l=2u ng=16 m=1 as=53.4p ad=48.6p ps=294.7u pd=262.1u
XM2 d2 rep t1 gnd sg13_lv_nmos w=256u l=2u ng=16 m=1 as=53.4p ad=48.6p ps=294.7u pd=262.1u
XRL1 vcc d1 gnd rppd w=2u l=19u b=0
XRL2 vcc d2 gnd rppd w=2u l=19u b=0

* A step on rep moves t1 and d1, and the charge this puts through the input device into ref
* (4.4k and the pin capacitance) took 40 ns to leave. Cross-coupled capacitors from the
* opposite drain cancel most of it and speed ref up. XCN2 only keeps the pair symmetric.
XCN1 d2 ref cap_cmim w=26u l=26u
XCN2 d1 rep cap_cmim w=26u l=26u

* preamplifier 2, 64 um2 a device so that its offset over the first gain stays near 0.1 mV;
* 15k loads, tail-limited so that e1 and e2 never rail
XM3 e1 d2 t2 gnd sg13_lv_nmos w=32u l=2u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XM4 e2 d1 t2 gnd sg13_lv_nmos w=32u l=2u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRL3 vcc e1 gnd rppd w=2u l=116u b=0
XRL4 vcc e2 gnd rppd w=2u l=116u b=0

* mirror stage; small gates keep o1 quick
XM5 n5 e1 t3 gnd sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM6 o1 e2 t3 gnd sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM7 n5 n5 vcc vcc sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM8 o1 n5 vcc vcc sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* XM9 copies XM7 against half the stage tail, so it trips where o1 equals n5
XM9 o3 o1 vcc vcc sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* logic output, forced low while en is low
XA1 out o3 en vcc gnd sg13g2_and2_1

XW0 d1 gnd cparasitic c=10f
XW1 d2 gnd cparasitic c=10f
XW2 e1 gnd cparasitic c=5f
XW3 e2 gnd cparasitic c=5f
XW5 n5 gnd cparasitic c=5f
XW6 o3 gnd cparasitic c=5f
XW7 o1 gnd cparasitic c=5f
XW8 rep gnd cparasitic c=20f
XW9 ref gnd cparasitic c=20f
.ends comparator
