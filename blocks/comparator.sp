* Replica current comparator: ratioed rppd sense, two resistive preamplifiers, mirror stage, AND gate
* Four gain stages, not two: with the inputs 90 mV under vcc, two stages give neither the gain nor
* the offset that the search needs (doc/design_notes.md, "Comparator stays at four gain stages").
.subckt comparator rep bank ref en out ib vcc gnd

* Sense and reference are made of the same rppd unit (about 550 ohm, 75 um2), one instance per
* unit. The reference is eight units in series. The sense is ratio/8 units in parallel: 16 for
* the main stage (ratio 128) and 8 for a peak (ratio 64), set by the bank strap. Main uses 24
* units and each peak 16,* where the strings of eight used 1032 and 520. A sense unit drops the whole 92 mV and a
* reference unit drops 11.5 mV. The kit's rppd is linear to a few parts in 1e8 over that range,
* and self-heating (15 uW a sense unit) moves the ratio by about 1e-5, so the ratio holds over
* process and temperature. Mismatch of the two strings is about 0.06 LSB sigma. Each unit is its
* own instance, not m, because the kit's mismatch model shifts every rppd instance by one sigma
* of its own size, so instances of unequal size would show a false ratio error in mismatch runs.
* The second bank of eight ends on the bank pin: tied to rep it doubles the sense for ratio 128,
* tied to vcc it stays as a dummy for ratio 64.
XRF1 vcc rf1 gnd rppd w=6u l=12.5u b=0
XRF2 rf1 rf2 gnd rppd w=6u l=12.5u b=0
XRF3 rf2 rf3 gnd rppd w=6u l=12.5u b=0
XRF4 rf3 rf4 gnd rppd w=6u l=12.5u b=0
XRF5 rf4 rf5 gnd rppd w=6u l=12.5u b=0
XRF6 rf5 rf6 gnd rppd w=6u l=12.5u b=0
XRF7 rf6 rf7 gnd rppd w=6u l=12.5u b=0
XRF8 rf7 ref gnd rppd w=6u l=12.5u b=0
XRS1 vcc rep gnd rppd w=6u l=12.5u b=0
XRS2 vcc rep gnd rppd w=6u l=12.5u b=0
XRS3 vcc rep gnd rppd w=6u l=12.5u b=0
XRS4 vcc rep gnd rppd w=6u l=12.5u b=0
XRS5 vcc rep gnd rppd w=6u l=12.5u b=0
XRS6 vcc rep gnd rppd w=6u l=12.5u b=0
XRS7 vcc rep gnd rppd w=6u l=12.5u b=0
XRS8 vcc rep gnd rppd w=6u l=12.5u b=0
XRS9 vcc bank gnd rppd w=6u l=12.5u b=0
XRS10 vcc bank gnd rppd w=6u l=12.5u b=0
XRS11 vcc bank gnd rppd w=6u l=12.5u b=0
XRS12 vcc bank gnd rppd w=6u l=12.5u b=0
XRS13 vcc bank gnd rppd w=6u l=12.5u b=0
XRS14 vcc bank gnd rppd w=6u l=12.5u b=0
XRS15 vcc bank gnd rppd w=6u l=12.5u b=0
XRS16 vcc bank gnd rppd w=6u l=12.5u b=0

* Bias in 10 uA units, gated by en. nb is pulled down when off so that no tail leaks. The units
* are 2u/1u, so nb carries little gate: a 1 LSB input is decided 90 to 110 ns after en rises.
XMEN ib en nb gnd sg13_lv_nmos w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMB0 nb nb gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1 enb en vcc gnd sg13g2_inv_1
XMOFF nb enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1 t1 nb gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=40 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 t2 nb gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3 t3 nb gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 o3 nb gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Preamplifier 1, 400 uA. Each input device is 1000 um2 for offset (0.15 LSB sigma at 27 C)
* and wide enough (W/L 1000) for weak inversion, where its gate capacitance to the source is
* smallest. Its Vgs is only 0.20 to 0.31 V, so the pair's Vds is Vgs less the load drop plus the
* 90 mV by which ref sits under vcc. The 720 ohm loads drop 0.13 to 0.19 V and leave the pair
* at least 0.13 V. With 960 ohm it had 0.07 V at ff and 85 C and sat in triode, its gain fell
* to about 2 and its larger Cgd turned the kick on ref against the decision. Gain 2.6 to 4.3.
* Ref high pulls d1 down.
XM1 d1 ref t1 gnd sg13_lv_nmos w=1000u l=1u ng=50 m=1 as=196p ad=190p ps=1059.6u pd=1019u
XM2 d2 rep t1 gnd sg13_lv_nmos w=1000u l=1u ng=50 m=1 as=196p ad=190p ps=1059.6u pd=1019u
XRL1 vcc d1 gnd rppd w=12u l=32u b=0
XRL2 vcc d2 gnd rppd w=12u l=32u b=0

* A step on rep moves t1 and the drains. Through the gate capacitances this charge lands on ref
* (4.4k and about 4 pF), which needs 20 ns to let it go. Capacitors from the opposite drains
* cancel it, and are larger than exact cancellation needs, so that what is left helps the new
* decision at every corner. The drains swing less at 85 C, where the pair's tail moves more, so
* the sides are set at the hot end: with 27 um the rest worked against the decision at ff and
* 85 C and decisions took up to 37 ns. 80 ns after a 32 LSB step, when the search takes its next
* decision, under 0.2 LSB is left. XCN2 only keeps the pair symmetric.
XCN1 d2 ref cap_cmim w=35u l=35u
XCN2 d1 rep cap_cmim w=35u l=35u

* Preamplifier 2, 80 uA, 300 um2 devices for offset, with 6.5k loads dropping 0.24 to 0.34 V.
* It also shifts the level down for the mirror stage, whose NMOS pair has no gain 0.17 V under
* VCC. At L = 2 um the pair keeps at least 0.11 V of Vds under the higher drains of
* preamplifier 1, where 200u/1u devices had 0.08 V at ff and 85 C. Gain 3.3 to 6.0.
XM3 e1 d2 t2 gnd sg13_lv_nmos w=150u l=2u ng=20 m=1 as=30.75p ad=28.5p ps=173.2u pd=157.6u
XM4 e2 d1 t2 gnd sg13_lv_nmos w=150u l=2u ng=20 m=1 as=30.75p ad=28.5p ps=173.2u pd=157.6u
XRL3 vcc e1 gnd rppd w=4u l=100u b=0
XRL4 vcc e2 gnd rppd w=4u l=100u b=0

* Two-stage core. Mirror stage, 40 uA, gain 11 to 18. Its devices are 16 and 8.4 um2 for offset,
* and no larger, so that o1 stays quick.
XM5 n5 e1 t3 gnd sg13_lv_nmos w=16u l=1u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM6 o1 e2 t3 gnd sg13_lv_nmos w=16u l=1u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM7 n5 n5 vcc vcc sg13_lv_pmos w=12u l=0.7u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM8 o1 n5 vcc vcc sg13_lv_pmos w=12u l=0.7u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* common-source stage: XM9 copies XM7 against half the mirror-stage tail, so it trips where o1
* equals n5, that is at balance; gain 24 to 26
XM9 o3 o1 vcc vcc sg13_lv_pmos w=12u l=0.7u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* logic output, forced low while en is low
XA1 out o3 en vcc gnd sg13g2_and2_1

XW0 d1 gnd cparasitic c=20f
XW1 d2 gnd cparasitic c=20f
XW2 e1 gnd cparasitic c=10f
XW3 e2 gnd cparasitic c=10f
XW5 n5 gnd cparasitic c=5f
XW6 o3 gnd cparasitic c=5f
XW7 o1 gnd cparasitic c=5f
XW8 rep gnd cparasitic c=20f
XW9 ref gnd cparasitic c=20f
.ends comparator
