.subckt fesk_analog inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp
+ avdd avss
xbias ibias pd vbp vbn vbnc vcmi avdd avss fesk_bias
xclk clk pd park s2_reset cmp_en phi1 phi1b phi2 phi3 phi3b cmpclk avdd avss fesk_clockgen
xcore inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss fesk_core
xdac x_p x_n t0 t1 t2 t3 t4 t5 vbnc outn outp avdd avss fesk_trimdac
xcmp outp outn swap cmpclk cmp avdd avss fesk_strongarm

* WIRE ESTIMATES
cw_phi1 phi1 avss 30f
cw_phi1b phi1b avss 30f
cw_phi2 phi2 avss 20f
cw_phi3 phi3 avss 20f
cw_phi3b phi3b avss 20f
cw_cmpclk cmpclk avss 20f
cw_xp x_p avss 10f
cw_xn x_n avss 10f
cw_vcmi vcmi avss 20f
.ends fesk_analog
