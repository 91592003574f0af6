Fesk settling: held output at the next stage's sampling instant against a 50 ns hold, full-scale steps
.include $ROOT/spice/fesk_analog.spice

.param swing=0.225

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavss avss 0 0
ibias ibias 0 10u

* INPUT, 50 OHM A SIDE: +FS FOR THE FIRST LONG HOLD, -FS FROM THE TRACK BEFORE THE SECOND
vsp sp 0 pwl(0 {0.9+swing} 75n {0.9+swing} 75.1n {0.9-swing})
vsn sn 0 pwl(0 {0.9-swing} 75n {0.9-swing} 75.1n {0.9+swing})
rsp sp inp 50
rsn sn inn 50

* CLOCK: TWO NORMAL PERIODS, A 50 NS HOLD, ONE TRACK, A SECOND 50 NS HOLD
vclk clksrc 0 pwl(0 {dvdd} 4.9n {dvdd} 5n 0 9.9n 0 10n {dvdd} 14.9n {dvdd} 15n 0 19.9n 0 20n {dvdd}
+ 24.9n {dvdd} 25n 0 74.9n 0 75n {dvdd} 79.9n {dvdd} 80n 0)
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
.tran 20p 130n

* Hold starts at the clock's falling midpoint (24.95 and 79.95 ns); the next stage samples 4.5 ns later.
.control
save v(outp) v(outn)
run
let held = v(outp) - v(outn)
wrdata settling.txt held
meas tran positive_early find held at=29.45n
meas tran positive_late find held at=74.85n
meas tran negative_early find held at=84.45n
meas tran negative_late find held at=129.85n
let positive_error = 1e3 * abs(positive_early - positive_late)
let negative_error = 1e3 * abs(negative_early - negative_late)
let settling = (positive_error gt negative_error) * positive_error + (positive_error le negative_error) * negative_error
echo "settling_mv = $&settling"
echo "held errors: +FS $&positive_error mV at $&positive_late V, -FS $&negative_error mV at $&negative_late V"
.endc
.end
