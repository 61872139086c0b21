* Three-way splitter from two quadrature hybrids
.include hybrid.sp
.subckt splitter in main peak1 peak2 gnd

* The first hybrid sends main out of its through port and the rest, at +90 degrees, into
* the second. Peak2 then leaves about in phase with main and peak1 90 degrees ahead, as the
* combiner needs.
* Main and peak1 get equal drive. Peak2 gets about 3.5 dB less, so that it reaches its
* turn-on swing at half of full drive rather than with peak1, and its envelope bias makes
* up the difference at full drive.
Xfirst in main rest isofirst gnd hybrid ratio=1.6
Xsecond rest peak2 peak1 isosecond gnd hybrid ratio=2
.ends splitter
