* Base-line bias: DAC-fed reference HBTs in a flipped-follower loop
.subckt bias idac lift line ib vcc gnd nib=100 rlift=200 cc=1p

* The reference HBTs take the whole DAC current at their collectors (idac), and the pmos follower
* moves the line until their Vbe carries it. The line thus copies the reference diode with no
* buffer offset, and the DAC sees about 0.35 V rather than the 0.2 V of headroom under the line.
XQR1 idac line lift gnd npn13G2 Nx=1
XQR2 idac line lift gnd npn13G2 Nx=1
XQR3 idac line lift gnd npn13G2 Nx=1
XQR4 idac line lift gnd npn13G2 Nx=1

* line follower, sinks the line; own n-well tied to the line, and 240 um wide, for a low Vsg at 2 mA
XMF gnd idac line line sg13_lv_pmos w=240u l=0.13u ng=48 m=1 as=40p ad=40p ps=360u pd=360u

* line pull-up, nib x 20 uA; the stage bases draw up to 1.7 mA at full drive
XMB0 ib ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 pb ib gnd gnd sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 pb pb vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 line pb vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m={nib} as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCB pb vcc cap_cmim w=8u l=8u

* lift resistor; the rectifier current into lift raises the line by I*rlift (main: lift tied to gnd)
XRL lift gnd gnd rppd w=4u l={rlift*4u/260} b=0

* loop compensation at the reference collectors
XCC idac gnd cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}

XW0 idac gnd cparasitic c=10f
XW1 line gnd cparasitic c=20f
XW2 lift gnd cparasitic c=10f
.ends bias
