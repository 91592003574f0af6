Fesk pdcurrent: analog supply current in power-down, bench bias gated, clock running
.include $ROOT/spice/fesk_analog.spice

* SUPPLIES, BIAS GATED
vavdd avdd 0 {vdd}
vavss avss 0 0
ibias ibias 0 0

* INPUT AT THE COMMON MODE
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 50
rsn sn inn 50

* CLOCK RUNNING, POWER-DOWN ASSERTED
vclk clksrc 0 pulse({dvdd} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50
vpd pd 0 {dvdd}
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

* Taken from a transient because a failed operating point would pass silently.
.tran 100p 400n

.control
run
meas tran avdd_current avg i(vavdd) from=200n to=400n
let avdd_ua = -avdd_current * 1e6
print avdd_ua
.endc
.end
