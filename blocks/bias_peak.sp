* Peak-stage base line: fixed-current reference HBTs in a flipped-follower loop over the lift node
.subckt bias_peak iref lift line ib vcc gnd nib=100 cc=1f nxref=10 wf=120u

* Two Nx = 10 reference HBTs carry a fixed 80 uA, 4 uA per Nx = 1 area, so that the line sits
* one reference Vbe above the lift node. The DAC and the rectifier push their currents into
* lift, the rectifier's load resistor, so every LSB moves the line by the same step. The
* reference area is kept small because the loop reflects the reference collector's capacitance
* onto the lift node, several times over under drive, when the stage bases load the line.
XQR1 iref line lift gnd npn13G2 Nx={nxref}
XQR2 iref line lift gnd npn13G2 Nx={nxref}

* line follower, sinks the line; own n-well tied to the line. Its gate is most of the reference
* collector's capacitance, so it is only as wide as a 2 mA Vsg allows.
XMF gnd iref line line sg13_lv_pmos w={wf} l=0.13u ng={floor(wf/5u+0.5)} m=1 as={wf*0.17u} ad={wf*0.17u} ps={1.5*wf} pd={1.5*wf}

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
