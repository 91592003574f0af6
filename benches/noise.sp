Fesk noise: differential output noise in hold, an estimate from .noise plus the sampled kT/C

* The macro is built here from its leaf cells, as in fesk_analog, so that the floating
* held nodes can be given a DC path for the operating point. Keep it in step with
* fesk_core and fesk_analog.

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavss avss 0 0
ibias ibias 0 10u

* INPUTS AT THE COMMON MODE THROUGH 50 OHM
vsp sp 0 dc 0.9 ac 1
vsn sn 0 dc 0.9
rsp sp inp 50
rsn sn inn 50

* HELD STATE: PARK HOLDS S1 AND S2 OFF AND S3 ON, CODE 32
vclk clk 0 0
vpd pd 0 0
vpark park 0 {dvdd}
vswap swap 0 0
vcmpen cmp_en 0 0
vs2 s2_reset 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {dvdd}

* MACRO
xbias ibias pd vbp vbn vbnc vcmi avdd avss fesk_bias
xclk clk pd park s2_reset cmp_en phi1 phi1b phi2 phi3 phi3b cmpclk avdd avss fesk_clockgen
xs1p inp a_p phi1 phi1b avdd avss fesk_bootstrap
xs1n inn a_n phi1 phi1b avdd avss fesk_bootstrap
xcs a_p b_p a_n b_n avss fesk_samplecap
xsw a_p a_n b_p b_n vcmi phi2 phi3 phi3b avdd avss fesk_plate_switch
xfp b_p outn x_p vbp vbn avdd avss fesk_ssf
xfn b_n outp x_n vbp vbn avdd avss fesk_ssf
xdac x_p x_n t0 t1 t2 t3 t4 t5 vbn vbnc avdd avss fesk_trimdac
xcmp outp outn swap cmpclk cmp avdd avss fesk_strongarm

* WIRE ESTIMATES
cw_ap a_p avss 40f
cw_an a_n avss 40f
cw_bp b_p avss 15f
cw_bn b_n avss 15f
cw_outp outp avss 20f
cw_outn outn avss 20f
cw_phi1 phi1 avss 30f
cw_phi1b phi1b avss 30f
cw_phi2 phi2 avss 20f
cw_phi3 phi3 avss 20f
cw_phi3b phi3b avss 20f
cw_cmpclk cmpclk avss 20f
cw_xp x_p avss 10f
cw_xn x_n avss 10f
cw_vcmi vcmi avss 20f

* HELD NODES: DC PATHS FOR THE OPERATING POINT ONLY
lheld_bp b_p vcmi 1e6
lheld_bn b_n vcmi 1e6
lheld_ap a_p inp 1e6
lheld_an a_n inn 1e6

* NEXT STAGE
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set noisedetail
noise v(outp,outn) vsp dec 20 10k 20g 1
setplot noise2

* The held sample carries the kT/C of both 1 pF capacitors. The row runs at tt, 27 C.
let held = onoise_total
let ktc = sqrt(2*boltz*300.15/1e-12)
let shift_resistor = sqrt(onoise_total_r.xfp.xrsh.rbody^2 + onoise_total_r.xfn.xrsh.rbody^2)
let follower_uv = held*1e6
let ktc_uv = ktc*1e6
let shift_uv = shift_resistor*1e6
let out_uv = sqrt(held^2 + ktc^2)*1e6
echo "Estimate, not a periodic noise analysis: .noise of the held state from 10 kHz to 20 GHz plus the sampled kT/C"
echo "held-state .noise $&follower_uv uVrms, sampled kT/C $&ktc_uv uVrms, shift resistors $&shift_uv uVrms"
if shift_uv > 0
  echo "out_uvrms = $&out_uv"
else
  echo "shift resistors show no noise, so the estimate is withheld"
end
.endc
.end
