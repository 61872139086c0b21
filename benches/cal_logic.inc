* Calibration logic in d_cosim, with its bridges (build the library with make cosim)

.subckt cal_logic clk rst_n cal_en cmp_main cmp_p1 cmp_p2
+ m5 m4 m3 m2 m1 m0 a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0
+ cal_active cal_done cal_error vcc gnd

* inputs sliced between 40% and 60% of the supply
Ain [clk rst_n cal_en cmp_p2 cmp_p1 cmp_main] [dclk drst den dcmp2 dcmp1 dcmp0] logic_in
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)

* The vectors are MSB first, so the first node in each list is din[5] or dout[20].
* delay stands for the clock-to-output time of the synthesised registers.
Alogic [dclk drst den dcmp2 dcmp1 dcmp0]
+ [dm5 dm4 dm3 dm2 dm1 dm0 da5 da4 da3 da2 da1 da0 db5 db4 db3 db2 db1 db0 dact ddone derr]
+ logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/cal_cosim.so" delay=200p

* outputs as unit levels, then scaled to the local rail
Aout [dm5 dm4 dm3 dm2 dm1 dm0 da5 da4 da3 da2 da1 da0 db5 db4 db3 db2 db1 db0 dact ddone derr]
+ [um5 um4 um3 um2 um1 um0 ua5 ua4 ua3 ua2 ua1 ua0 ub5 ub4 ub3 ub2 ub1 ub0 uact udone uerr]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)

Bm5 m5 gnd V=v(vcc,gnd)*v(um5)
Bm4 m4 gnd V=v(vcc,gnd)*v(um4)
Bm3 m3 gnd V=v(vcc,gnd)*v(um3)
Bm2 m2 gnd V=v(vcc,gnd)*v(um2)
Bm1 m1 gnd V=v(vcc,gnd)*v(um1)
Bm0 m0 gnd V=v(vcc,gnd)*v(um0)
Ba5 a5 gnd V=v(vcc,gnd)*v(ua5)
Ba4 a4 gnd V=v(vcc,gnd)*v(ua4)
Ba3 a3 gnd V=v(vcc,gnd)*v(ua3)
Ba2 a2 gnd V=v(vcc,gnd)*v(ua2)
Ba1 a1 gnd V=v(vcc,gnd)*v(ua1)
Ba0 a0 gnd V=v(vcc,gnd)*v(ua0)
Bb5 b5 gnd V=v(vcc,gnd)*v(ub5)
Bb4 b4 gnd V=v(vcc,gnd)*v(ub4)
Bb3 b3 gnd V=v(vcc,gnd)*v(ub3)
Bb2 b2 gnd V=v(vcc,gnd)*v(ub2)
Bb1 b1 gnd V=v(vcc,gnd)*v(ub1)
Bb0 b0 gnd V=v(vcc,gnd)*v(ub0)
Bact cal_active gnd V=v(vcc,gnd)*v(uact)
Bdone cal_done gnd V=v(vcc,gnd)*v(udone)
Berr cal_error gnd V=v(vcc,gnd)*v(uerr)
.ends cal_logic
