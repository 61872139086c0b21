* 6-bit binary-weighted PMOS current DAC with a fixed part of nfix LSBs
.subckt idac6 d5 d4 d3 d2 d1 d0 out ib vcc gnd nmul=3 ndiv=7 wu=16u nref=16 nfix=47 wsw=1
* unit (LSB) current is 20 uA * nmul/ndiv, nominal current nfix + 31.75 units
.param au={wu*0.34u} pu={2*(wu+0.34u)}

* Steering switch widths, wsw times the 16u of bit 5 and in proportion below it, no less than
* 0.5u. A switch's source sits a Vsg above out, so narrower switches leave its unit source
* less headroom; at wsw = 0.5, 1.08 V and ss_cold bit 5's source is 0.78 V.
.param ws5={max(16u*wsw, 0.5u)} ws4={max(8u*wsw, 0.5u)} ws3={max(4u*wsw, 0.5u)}
.param ws2={max(2u*wsw, 0.5u)} ws1={max(1u*wsw, 0.5u)} ws0={max(1u*wsw, 0.5u)}
.param wsf={max(24u*wsw*nfix/47, 0.5u)}

* 20 uA input scaled by device count, so that the LSB ratio is exact
XMN0 ib ib gnd gnd sg13_lv_nmos w=2u l=4u ng=1 m={ndiv} as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 pref ib gnd gnd sg13_lv_nmos w=2u l=4u ng=1 m={nmul*nref} as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW2 ib gnd cparasitic c=10f
* The reference carries nref units, so that it charges the gates of all 111 unit sources
* within about 100 ns of power-up; with one unit the main DAC took over a microsecond.
XMP0 pref pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m={nref} as={au} ad={au} ps={pu} pd={pu}
XC0 pref vcc cap_cmim w=6u l=6u
XW0 pref gnd cparasitic c=30f

* unit sources, one device a bit with m so that mismatch scales with weight
XMF s_f pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m={nfix} as={au} ad={au} ps={pu} pd={pu}
XM5 s5 pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m=32 as={au} ad={au} ps={pu} pd={pu}
XM4 s4 pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m=16 as={au} ad={au} ps={pu} pd={pu}
XM3 s3 pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m=8 as={au} ad={au} ps={pu} pd={pu}
XM2 s2 pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m=4 as={au} ad={au} ps={pu} pd={pu}
XM1 s1 pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m=2 as={au} ad={au} ps={pu} pd={pu}
XM0 s0 pref vcc vcc sg13_lv_pmos w={wu} l=2u ng=1 m=1 as={au} ad={au} ps={pu} pd={pu}

* fixed part straight to the output
XSF out gnd s_f vcc sg13_lv_pmos w={wsf} l=0.13u ng=1 m=1 as={wsf*0.34u} ad={wsf*0.34u} ps={2*(wsf+0.34u)} pd={2*(wsf+0.34u)}

* switch drivers
XI5 n5 d5 vcc gnd sg13g2_inv_1
XB5 p5 d5 vcc gnd sg13g2_buf_1
XI4 n4 d4 vcc gnd sg13g2_inv_1
XB4 p4 d4 vcc gnd sg13g2_buf_1
XI3 n3 d3 vcc gnd sg13g2_inv_1
XB3 p3 d3 vcc gnd sg13g2_buf_1
XI2 n2 d2 vcc gnd sg13g2_inv_1
XB2 p2 d2 vcc gnd sg13g2_buf_1
XI1 n1 d1 vcc gnd sg13g2_inv_1
XB1 p1 d1 vcc gnd sg13g2_buf_1
XI0 n0 d0 vcc gnd sg13g2_inv_1
XB0 p0 d0 vcc gnd sg13g2_buf_1

* steering pairs, bit high to out, bit low to ground; a steered source never leaves saturation
XSA5 out n5 s5 vcc sg13_lv_pmos w={ws5} l=0.13u ng=1 m=1 as={ws5*0.34u} ad={ws5*0.34u} ps={2*(ws5+0.34u)} pd={2*(ws5+0.34u)}
XSB5 gnd p5 s5 vcc sg13_lv_pmos w={ws5} l=0.13u ng=1 m=1 as={ws5*0.34u} ad={ws5*0.34u} ps={2*(ws5+0.34u)} pd={2*(ws5+0.34u)}
XSA4 out n4 s4 vcc sg13_lv_pmos w={ws4} l=0.13u ng=1 m=1 as={ws4*0.34u} ad={ws4*0.34u} ps={2*(ws4+0.34u)} pd={2*(ws4+0.34u)}
XSB4 gnd p4 s4 vcc sg13_lv_pmos w={ws4} l=0.13u ng=1 m=1 as={ws4*0.34u} ad={ws4*0.34u} ps={2*(ws4+0.34u)} pd={2*(ws4+0.34u)}
XSA3 out n3 s3 vcc sg13_lv_pmos w={ws3} l=0.13u ng=1 m=1 as={ws3*0.34u} ad={ws3*0.34u} ps={2*(ws3+0.34u)} pd={2*(ws3+0.34u)}
XSB3 gnd p3 s3 vcc sg13_lv_pmos w={ws3} l=0.13u ng=1 m=1 as={ws3*0.34u} ad={ws3*0.34u} ps={2*(ws3+0.34u)} pd={2*(ws3+0.34u)}
XSA2 out n2 s2 vcc sg13_lv_pmos w={ws2} l=0.13u ng=1 m=1 as={ws2*0.34u} ad={ws2*0.34u} ps={2*(ws2+0.34u)} pd={2*(ws2+0.34u)}
XSB2 gnd p2 s2 vcc sg13_lv_pmos w={ws2} l=0.13u ng=1 m=1 as={ws2*0.34u} ad={ws2*0.34u} ps={2*(ws2+0.34u)} pd={2*(ws2+0.34u)}
XSA1 out n1 s1 vcc sg13_lv_pmos w={ws1} l=0.13u ng=1 m=1 as={ws1*0.34u} ad={ws1*0.34u} ps={2*(ws1+0.34u)} pd={2*(ws1+0.34u)}
XSB1 gnd p1 s1 vcc sg13_lv_pmos w={ws1} l=0.13u ng=1 m=1 as={ws1*0.34u} ad={ws1*0.34u} ps={2*(ws1+0.34u)} pd={2*(ws1+0.34u)}
XSA0 out n0 s0 vcc sg13_lv_pmos w={ws0} l=0.13u ng=1 m=1 as={ws0*0.34u} ad={ws0*0.34u} ps={2*(ws0+0.34u)} pd={2*(ws0+0.34u)}
XSB0 gnd p0 s0 vcc sg13_lv_pmos w={ws0} l=0.13u ng=1 m=1 as={ws0*0.34u} ad={ws0*0.34u} ps={2*(ws0+0.34u)} pd={2*(ws0+0.34u)}
XW1 out gnd cparasitic c=20f
.ends idac6
