v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1001 lab=b}
C {opin.sym} -400 -260 0 0 {name=p1002 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p1003 lab=x}
C {ipin.sym} -400 -180 0 0 {name=p1004 lab=vbp}
C {ipin.sym} -400 -140 0 0 {name=p1005 lab=vbn}
C {iopin.sym} -400 -100 0 0 {name=p1006 lab=avdd}
C {iopin.sym} -400 -60 0 0 {name=p1007 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MI1
W=380
L=0.5
nf=95
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 0 {name=p1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -300 0 1 {name=p2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -330 0 0 {name=p3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -300 0 0 {name=p4 sig_type=std_logic lab=avdd}
T {I1 0.85 mA, 95 units, Vsd margin with out at 1.45 V and avdd 1.7 V} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=200
L=0.65
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=p5 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 1 {name=p6 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -30 0 0 {name=p7 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=p8 sig_type=std_logic lab=out}
T {L 0.65 for gm ro near 35, W keeps Cgs small against Cs} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MI2
W=180
L=2
nf=180
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=p9 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 300 0 1 {name=p10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=p11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 300 0 0 {name=p12 sig_type=std_logic lab=avss}
T {I2 0.45 mA, long L for x impedance, low gm for noise} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MSH
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -270 0 0 {name=p13 sig_type=std_logic lab=h}
C {lab_pin.sym} 380 -300 0 1 {name=p14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -330 0 0 {name=p15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 -300 0 0 {name=p16 sig_type=std_logic lab=avdd}
T {shift bias 10 uA, one unit, because its noise lands on x} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RSH
W=0.35
L=1517.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=p17 sig_type=std_logic lab=g}
C {lab_pin.sym} 400 30 0 0 {name=p18 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 0 0 1 {name=p19 sig_type=std_logic lab=avss}
T {lower leg, 16 folds of RSA's leg, shift = 0.53 Vgs(MD). The legs total about 3.2 Mohm, so g follows x with a lag of some 100 ns, which offsets the held output's slow tail} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p20 sig_type=std_logic lab=g}
C {lab_pin.sym} 600 30 0 0 {name=p21 sig_type=std_logic lab=x}
T {carries the held step of x onto g at once, the legs settle the rest} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CC model=cap_mim_m3_1 W=46 L=46 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=p22 sig_type=std_logic lab=xz}
C {lab_pin.sym} 800 330 0 0 {name=p23 sig_type=std_logic lab=avss}
T {4.2 pF, dominant pole at x. Larger than the loop alone needs, because the held output of the fast hot corners settled slowly with less} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2
W=12
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=p24 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 300 0 1 {name=p25 sig_type=std_logic lab=g}
C {lab_pin.sym} 420 330 0 0 {name=p26 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 300 0 0 {name=p27 sig_type=std_logic lab=avss}
T {12 um, so its Vgs, and with it x, varies less over the corners} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MD
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=p28 sig_type=std_logic lab=h}
C {lab_pin.sym} 980 0 0 1 {name=p29 sig_type=std_logic lab=h}
C {lab_pin.sym} 1020 30 0 0 {name=p30 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=p31 sig_type=std_logic lab=avss}
T {near threshold, so h = x + Vgs(MD) leaves MSH 0.3 V of Vsd at 1.7 V and 85 C} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RSA
W=0.35
L=1327.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p32 sig_type=std_logic lab=h}
C {lab_pin.sym} 1200 30 0 0 {name=p33 sig_type=std_logic lab=g}
C {lab_pin.sym} 1180 0 0 1 {name=p34 sig_type=std_logic lab=avss}
T {upper leg, 14 folds of RSH's leg, under 0.5 uA of the 10 uA} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RZ
W=2
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=p35 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 330 0 0 {name=p36 sig_type=std_logic lab=xz}
C {lab_pin.sym} 980 300 0 1 {name=p37 sig_type=std_logic lab=avss}
T {1.2 kohm zero with CC, damps the held step without a faster x pole} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RD
W=2
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=p38 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 330 0 0 {name=p39 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1180 300 0 1 {name=p40 sig_type=std_logic lab=avss}
T {3.2 kohm, lowers the x impedance above 60 MHz so the held step does not ring} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CD model=cap_mim_m3_1 W=13.5 L=13.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=p41 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1400 330 0 0 {name=p42 sig_type=std_logic lab=avss}
T {0.36 pF, blocks DC through RD. With the larger M2, 0.8 pF left a slow tail at ss_hot} 1440 280 0 0 0.2 0.2 {}
