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
.ends fesk_core
