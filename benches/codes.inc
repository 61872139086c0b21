* DAC codes and cal_active from the bench, changed between operating points by trim.inc
.csparam trim_high={vdd}

Vd5_main cm5 0 0
Vd4_main cm4 0 0
Vd3_main cm3 0 0
Vd2_main cm2 0 0
Vd1_main cm1 0 0
Vd0_main cm0 0 0
Vd5_p1 ca5 0 0
Vd4_p1 ca4 0 0
Vd3_p1 ca3 0 0
Vd2_p1 ca2 0 0
Vd1_p1 ca1 0 0
Vd0_p1 ca0 0 0
Vd5_p2 cb5 0 0
Vd4_p2 cb4 0 0
Vd3_p2 cb3 0 0
Vd2_p2 cb2 0 0
Vd1_p2 cb1 0 0
Vd0_p2 cb0 0 0
Vcal cal_active 0 0
