Fesk core gain: held differential gain of the sampler and followers alone at two DC inputs

.param swing=0.1

* SUPPLIES
vavdd avdd 0 {vdd}
vavss avss 0 0

* BIAS: THE BIAS CELL'S MIRROR DIODES AND VCMI REPLICA, FED FROM BENCH CURRENTS
ivbn avdd vbn 40u
xmnd vbn vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=16
ivbp vbp avss 60u
xmpd vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=6
xrv sr avdd avss sky130_fd_pr__res_high_po W=1 L=27.5
xrv2 avss sr avss sky130_fd_pr__res_high_po W=0.35 L=34
xmrep vcmi vcmi sr sr sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2
xmnv vcmi vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=9 nf=9
cvcmi vcmi avss 3p

* TRIM CURRENT AT CODE 32: THE DAC'S 32 UNITS ON EACH SIDE
xtrimp x_p vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1.58 nf=1 m=32
xtrimn x_n vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1.58 nf=1 m=32

* INPUT, 50 OHM A SIDE: +0.2 V DIFFERENTIAL, THEN -0.2 V FROM 100 NS
vsp sp 0 pwl(0 {0.9+swing} 100n {0.9+swing} 100.1n {0.9-swing})
vsn sn 0 pwl(0 {0.9-swing} 100n {0.9-swing} 100.1n {0.9+swing})
rsp sp inp 50
rsn sn inn 50

* PHASES THROUGH 50 OHM: S2 OPENS, S1 0.2 NS LATER, S3 CLOSES 0.2 NS AFTER THAT
vphi2 phi2s 0 pulse(0 {vdd} 0.1n 100p 100p 4.7n 10n)
vphi1 phi1s 0 pulse(0 {vdd} 0.1n 100p 100p 4.9n 10n)
vphi1b phi1bs 0 pulse({vdd} 0 0.1n 100p 100p 4.9n 10n)
vphi3 phi3s 0 pulse(0 {vdd} 5.3n 100p 100p 4.3n 10n)
vphi3b phi3bs 0 pulse({vdd} 0 5.3n 100p 100p 4.3n 10n)
rphi2 phi2s phi2 50
rphi1 phi1s phi1 50
rphi1b phi1bs phi1b 50
rphi3 phi3s phi3 50
rphi3b phi3bs phi3b 50

xcore inp inn outp outn phi1 phi1b phi2 phi3 phi3b vcmi vbp vbn x_p x_n avdd avss fesk_core
cloadp outp 0 1p
cloadn outn 0 1p

.tran 50p 200n

* Hold starts 5 ns into each period; the next stage samples 4.5 ns later.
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
