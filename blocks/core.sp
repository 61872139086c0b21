* Power-stage core: main, peak-1 and peak-2 stages with their replicas and neutralization
.include stage.sp

.subckt core main_inp main_inn main_outp main_outn line_main rep_main
+ p1_inp p1_inn p1_outp p1_outn line_p1 rep_p1
+ p2_inp p2_inn p2_outp p2_outn line_p2 rep_p2 vcc gnd

Xmain main_inp main_inn main_outp main_outn line_main rep_main vcc gnd stage
Xpeak1 p1_inp p1_inn p1_outp p1_outn line_p1 rep_p1 vcc gnd stage
Xpeak2 p2_inp p2_inn p2_outp p2_outn line_p2 rep_p2 vcc gnd stage
.ends core
