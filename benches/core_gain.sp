Fesk core gain: held differential gain of the sampler and followers at two DC inputs

.param swing=0.1

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
ibias ibias 0 10u

* INPUT, 50 OHM A SIDE: +0.2 V DIFFERENTIAL, THEN -0.2 V FROM 100 NS
vsp sp 0 pwl(0 {0.9+swing} 100n {0.9+swing} 100.1n {0.9-swing})
vsn sn 0 pwl(0 {0.9-swing} 100n {0.9-swing} 100.1n {0.9+swing})
rsp sp inp 50
rsn sn inn 50

* CLOCK THROUGH 50 OHM
vclk clksrc 0 pulse({dvdd} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* BIAS, PHASES AND TRIM CURRENT AT CODE 32, NO COMPARATOR
vpd pd 0 0
xbias ibias pd vbp vbn vbnc vcmi avdd avss fesk_bias
xclk clk pd 0 0 0 phi1 phi1b phi2 phi3 phi3b cmpclk avdd avss fesk_clockgen
xdac x_p x_n 0 0 0 0 0 dvdd vbn vbnc avdd avss fesk_trimdac
xcore inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss fesk_core
cloadp outp 0 1p
cloadn outn 0 1p

.tran 50p 200n

.control
save v(outp) v(outn)
run
let held = v(outp) - v(outn)
meas tran positive find held at=89.5n
meas tran negative find held at=189.5n
let gain = (positive - negative) / (4 * 0.1)
echo "held_gain = $&gain"
echo "held outputs: $&positive V at +0.2 V, $&negative V at -0.2 V"
.endc
.end
