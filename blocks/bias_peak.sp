* Peak-stage base line: fixed-current reference HBTs in a flipped-follower loop over the lift node
.subckt bias_peak iref lift line ib vcc gnd nib=100 cc=1f nxref=10

* The reference carries a fixed 40 uA at about 0.5 uA per Nx=1 area, so that the line sits a
* whole lift (about 140 mV at tt) below the replica's threshold density. The DAC and the
* rectifier push their currents into lift, the rectifier's load resistor, so every LSB moves
* the line by the same step.
XQR1 iref line lift gnd npn13G2 Nx={nxref}
XQR2 iref line lift gnd npn13G2 Nx={nxref}
XQR3 iref line lift gnd npn13G2 Nx={nxref}
XQR4 iref line lift gnd npn13G2 Nx={nxref}
XQR5 iref line lift gnd npn13G2 Nx={nxref}
XQR6 iref line lift gnd npn13G2 Nx={nxref}
XQR7 iref line lift gnd npn13G2 Nx={nxref}
XQR8 iref line lift gnd npn13G2 Nx={nxref}

* level shift into the follower gate. Driven straight from the collectors, the follower's Vsg
* left the reference HBTs only 0.06 to 0.11 V of Vce, in saturation at every corner, and its
* gate loaded the collectors. 320 uA, so that the shift adds little phase near 1 GHz.
XMS vcc iref gate gnd sg13_lv_nmos w=80u l=0.13u ng=16 m=1 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XMB2 gate ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line follower, sinks the line; own n-well tied to the line. 480 um wide: its larger gate-source
* capacitance holds the follower's gain up near 1 GHz, where the line's load drags it down.
XMF gnd gate line line sg13_lv_pmos w=480u l=0.13u ng=96 m=1 as=92.7p ad=91.2p ps=527u pd=516.5u

* line pull-up, nib x 20 uA; the stage bases draw up to 1.7 mA at full drive
XMB0 ib ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 pb ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 pb pb vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 line pb vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m={nib} as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCB pb vcc cap_cmim w=8u l=8u

* loop compensation at the reference collectors
XCC iref gnd cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}

XW0 iref gnd cparasitic c=10f
XW1 line gnd cparasitic c=20f
XW2 lift gnd cparasitic c=20f
XW3 gate gnd cparasitic c=10f
.ends bias_peak
