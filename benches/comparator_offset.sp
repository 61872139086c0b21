comparator_offset: DC trip point of the replica comparator, for its offset over mismatch samples
.include board.inc
.include ../blocks/values.inc
.include ../blocks/comparator.sp

Vsup vcc 0 {vdd}

* bias pushed from a pmos at vcc, as on chip
Xib ibd refpull i=20u
XPB ibd ibd vcc vcc sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPO ib ibd vcc vcc sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Replica current swept 3 LSB either side of the ratio times the measured reference current
Xir refpin refpull i={iref_main}
Vmref ref refpin 0
Vx x 0 0
Brep rep 0 I = {cmp_main_ratio}*i(vmref)*(1 + v(x))
Ven en 0 {vdd}
Xc rep rep ref en out ib vcc 0 comparator

.control
set num_threads=1
dc vx -0.0381 0.0381 0.000127
meas dc x_trip when v(out)=0.55 cross=1
let offset_lsb = x_trip/(0.8/63)
print offset_lsb
.endc
.end
