Fesk sfdr: held-sample spectrum at 47.66 MHz, -1 dBFS, Ns = 128, Np = 61
.include $ROOT/spice/fesk_analog.spice

.param fs=100e6 ns=128 np=61
.param fin={np*fs/ns} amplitude={0.45*pwr(10,-1/20)/2}

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavss avss 0 0
ibias ibias 0 10u

* INPUT, 50 OHM A SIDE
vsp sp 0 sin(0.9 {amplitude} {fin})
vsn sn 0 sin(0.9 {-amplitude} {fin})
rsp sp inp 50
rsn sn inn 50

* CLOCK, TRACK WHILE HIGH, STARTING IN TRACK
vclk clksrc 0 pulse({dvdd} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* CONTROLS: NORMAL TRACK AND HOLD AT THE RESET CODE 32
vpd pd 0 0
vpark park 0 0
vswap swap 0 0
vcmpen cmp_en 0 0
vs2 s2_reset 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {dvdd}

xdut inp inn outp outn clk pd ibias t0 t1 t2 t3 t4 t5 park swap cmp_en s2_reset cmp avdd avss
+ fesk_analog
cloadp outp 0 1p
cloadn outn 0 1p

.options interp
.tran 50p 1.4u

.control
run
wrdata held.txt v(outp)-v(outn)
.endc
.end
