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

* line follower, sinks the line; own n-well tied to the line, wide for a low Vsg at 2 mA
XMF gnd iref line line sg13_lv_pmos w=240u l=0.13u ng=48 m=1 as=40p ad=40p ps=360u pd=360u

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
.ends bias_peak
