Fesk power: analog supply power at 100 MS/s with a -1 dBFS input
.include $ROOT/spice/fesk_analog.spice

.param fs=100e6 fin={61*fs/128} amplitude={0.45*pwr(10,-1/20)/2}

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavss avss 0 0
ibias ibias 0 10u

* INPUT, 50 OHM A SIDE
vsp sp 0 sin(0.9 {amplitude} {fin})
vsn sn 0 sin(0.9 {-amplitude} {fin})
rsp sp inp 50
rsn sn inn 50

* CLOCK AND CONTROLS
vclk clksrc 0 pulse({dvdd} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50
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

.tran 50p 300n

.control
run
let avdd_power = -v(avdd) * i(vavdd) * 1e3
meas tran avdd_mw avg avdd_power from=100n to=300n
.endc
.end
