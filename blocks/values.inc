* Instance values of the blocks as zebda.sp places them, shared with the block testbenches

* main-stage bias
.param dac_main_nmul=3 dac_main_ndiv=7 dac_main_wu=16u dac_main_nref=16 dac_main_nfix=47 dac_main_wsw=1
.param bias_main_nib=100 bias_main_cc=1p
.param cmp_main_ratio=128

* peak-stage bias and envelope path
.param dac_peak_nmul=2 dac_peak_ndiv=7 dac_peak_wu=16u dac_peak_nref=16 dac_peak_nfix=1 dac_peak_wsw=0.5
.param bias_peak_nib=100 bias_peak_cc=1f bias_peak_nxref=10 bias_peak_wf=120u
.param rect_rlift=200 rect_rs=100 rect_cs=50f rect_cf=30f rect_nxd=4
.param peak_ref_m=4
.param cmp_peak_ratio=64

* The comparator ratios above are set by each instance's bank strap in zebda.sp; the benches
* take them for their sums.
