* 20 uA reference distribution
.subckt biasgen iref dac_main dac_p1 dac_p2 bias_main bias_p1 bias_p2 cmp_main cmp_p1 cmp_p2
+ ref_p1 ref_p2 drv vcc gnd mref=1

* input diode, 20 uA from the pin
XMN0 iref iref gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 pref iref gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XW0 iref gnd cparasitic c=5f

* pmos reference; long L keeps every output within 1% over its 0.3 to 0.7 V compliance
XMP0 pref pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XW1 pref gnd cparasitic c=20f

* one 20 uA output a consumer
XMP1 dac_main pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 dac_p1 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3 dac_p2 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4 bias_main pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5 bias_p1 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP6 bias_p2 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP7 cmp_main pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP8 cmp_p1 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP9 cmp_p2 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* {mref} x 20 uA into each peak line's reference HBTs
XMP10 ref_p1 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m={mref} as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP11 ref_p2 pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m={mref} as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP12 drv pref vcc vcc sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends biasgen
