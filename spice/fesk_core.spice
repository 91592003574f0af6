* fesk_core
.subckt fesk_core inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss

* SAMPLER
xs1p inp a_p phi1 phi1b avdd avss fesk_bootstrap
xs1n inn a_n phi1 phi1b avdd avss fesk_bootstrap
xcs a_p b_p a_n b_n avss fesk_samplecap
xsw a_p a_n b_p b_n vcmi phi2 phi3 phi3b avdd avss fesk_plate_switch

* FOLLOWERS
* Crossed: side p drives outn, so outp - outn keeps the input's sign.
xfp b_p outn x_p vbp vbn avdd avss fesk_ssf
xfn b_n outp x_n vbp vbn avdd avss fesk_ssf

* WIRE ESTIMATES
cw_ap a_p avss 40f
cw_an a_n avss 40f
cw_bp b_p avss 15f
cw_bn b_n avss 15f
cw_outp outp avss 20f
cw_outn outn avss 20f
.ends fesk_core
