v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1160 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -1120 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -1080 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 -1040 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -1000 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -960 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 -920 0 0 {name=p7 lab=avss}
T {SWAP} -40 -740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNsw1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=swb}
C {lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=avss}
T {logic input, minimum size} 60 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPsw1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -770 0 0 {name=l5 sig_type=std_logic lab=swb}
C {lab_pin.sym} 20 -830 0 0 {name=l6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -800 0 0 {name=l7 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 -800 0 0 {name=l8 sig_type=std_logic lab=avdd}
T {pull-up about twice the NMOS for equal edges} 60 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -600 0 0 {name=MNsw2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -630 0 0 {name=l9 sig_type=std_logic lab=swd}
C {lab_pin.sym} 280 -570 0 0 {name=l10 sig_type=std_logic lab=avss}
C {lab_pin.sym} 240 -600 0 0 {name=l11 sig_type=std_logic lab=swb}
C {lab_pin.sym} 280 -600 0 0 {name=l12 sig_type=std_logic lab=avss}
T {gate of the straight pass gates, low when swap is 0} 320 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -800 0 0 {name=MPsw2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -770 0 0 {name=l13 sig_type=std_logic lab=swd}
C {lab_pin.sym} 280 -830 0 0 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 -800 0 0 {name=l15 sig_type=std_logic lab=swb}
C {lab_pin.sym} 280 -800 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {pull-up about twice the NMOS for equal edges} 320 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -800 0 0 {name=MPap
L=0.35
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 -770 0 0 {name=l17 sig_type=std_logic lab=ga}
C {lab_pin.sym} 540 -830 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 -800 0 0 {name=l19 sig_type=std_logic lab=swd}
C {lab_pin.sym} 540 -800 0 0 {name=l20 sig_type=std_logic lab=avdd}
T {low-threshold PMOS pass gate: 0.5 V of overdrive or more at 1.1 to 1.3 V at every corner. An NMOS half is left out, because it sits near threshold at ss_cold and its mismatch made the offset differ between the two swap states} 580 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -800 0 0 {name=MPan
L=0.35
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 -770 0 0 {name=l21 sig_type=std_logic lab=ga}
C {lab_pin.sym} 800 -830 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 760 -800 0 0 {name=l23 sig_type=std_logic lab=swb}
C {lab_pin.sym} 800 -800 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {low-threshold PMOS pass gate: 0.5 V of overdrive or more at 1.1 to 1.3 V at every corner. An NMOS half is left out, because it sits near threshold at ss_cold and its mismatch made the offset differ between the two swap states} 840 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -800 0 0 {name=MPbn
L=0.35
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -770 0 0 {name=l25 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1060 -830 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -800 0 0 {name=l27 sig_type=std_logic lab=swd}
C {lab_pin.sym} 1060 -800 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {low-threshold PMOS pass gate: 0.5 V of overdrive or more at 1.1 to 1.3 V at every corner. An NMOS half is left out, because it sits near threshold at ss_cold and its mismatch made the offset differ between the two swap states} 1100 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -800 0 0 {name=MPbp
L=0.35
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -770 0 0 {name=l29 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1320 -830 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1280 -800 0 0 {name=l31 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1320 -800 0 0 {name=l32 sig_type=std_logic lab=avdd}
T {low-threshold PMOS pass gate: 0.5 V of overdrive or more at 1.1 to 1.3 V at every corner. An NMOS half is left out, because it sits near threshold at ss_cold and its mismatch made the offset differ between the two swap states} 1360 -760 0 0 0.15 0.15 {}
T {STRONGARM LATCH} -40 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l33 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 30 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l35 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 0 0 0 {name=l36 sig_type=std_logic lab=avss}
T {input pair: area sets the offset, 3 sigma under 7 mV} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 30 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l39 sig_type=std_logic lab=gb}
C {lab_pin.sym} 280 0 0 0 {name=l40 sig_type=std_logic lab=avss}
T {input pair: area sets the offset, 3 sigma under 7 mV} 320 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mtail
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 30 0 0 {name=l42 sig_type=std_logic lab=avss}
C {lab_pin.sym} 500 0 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 0 0 0 {name=l44 sig_type=std_logic lab=avss}
T {tail switch, off while clk is low, so no static current} 580 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M3
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l45 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 30 0 0 {name=l46 sig_type=std_logic lab=p}
C {lab_pin.sym} 760 0 0 0 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 800 0 0 0 {name=l48 sig_type=std_logic lab=avss}
T {latch NMOS: longer than minimum for matching} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M4
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 0 {name=l49 sig_type=std_logic lab=op}
C {lab_pin.sym} 1060 30 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 0 0 0 {name=l51 sig_type=std_logic lab=on}
C {lab_pin.sym} 1060 0 0 0 {name=l52 sig_type=std_logic lab=avss}
T {latch NMOS: longer than minimum for matching} 1100 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M5
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -170 0 0 {name=l53 sig_type=std_logic lab=on}
C {lab_pin.sym} 1320 -230 0 0 {name=l54 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l55 sig_type=std_logic lab=op}
C {lab_pin.sym} 1320 -200 0 0 {name=l56 sig_type=std_logic lab=avdd}
T {latch PMOS: regenerates the rails} 1360 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 0 {name=M6
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -170 0 0 {name=l57 sig_type=std_logic lab=op}
C {lab_pin.sym} 1580 -230 0 0 {name=l58 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1540 -200 0 0 {name=l59 sig_type=std_logic lab=on}
C {lab_pin.sym} 1580 -200 0 0 {name=l60 sig_type=std_logic lab=avdd}
T {latch PMOS: regenerates the rails} 1620 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MCp
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -30 0 0 {name=l61 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1840 30 0 0 {name=l62 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1800 0 0 0 {name=l63 sig_type=std_logic lab=p}
C {lab_pin.sym} 1840 0 0 0 {name=l64 sig_type=std_logic lab=avss}
T {MOS capacitor: lengthens the integration, so the noise estimate stays under 0.3 mVrms} 1880 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MCq
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 0 {name=l65 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2100 30 0 0 {name=l66 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2060 0 0 0 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 0 0 0 {name=l68 sig_type=std_logic lab=avss}
T {MOS capacitor: lengthens the integration, so the noise estimate stays under 0.3 mVrms} 2140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -200 0 0 {name=MR1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2360 -170 0 0 {name=l69 sig_type=std_logic lab=on}
C {lab_pin.sym} 2360 -230 0 0 {name=l70 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2320 -200 0 0 {name=l71 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2360 -200 0 0 {name=l72 sig_type=std_logic lab=avdd}
T {reset to avdd while clk is low, which clears the last decision} 2400 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MR2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -170 0 0 {name=l73 sig_type=std_logic lab=op}
C {lab_pin.sym} 2620 -230 0 0 {name=l74 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l75 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2620 -200 0 0 {name=l76 sig_type=std_logic lab=avdd}
T {reset to avdd while clk is low, which clears the last decision} 2660 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -200 0 0 {name=MR3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2880 -170 0 0 {name=l77 sig_type=std_logic lab=p}
C {lab_pin.sym} 2880 -230 0 0 {name=l78 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2840 -200 0 0 {name=l79 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2880 -200 0 0 {name=l80 sig_type=std_logic lab=avdd}
T {reset to avdd while clk is low, which clears the last decision} 2920 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -200 0 0 {name=MR4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3140 -170 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 3140 -230 0 0 {name=l82 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3100 -200 0 0 {name=l83 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3140 -200 0 0 {name=l84 sig_type=std_logic lab=avdd}
T {reset to avdd while clk is low, which clears the last decision} 3180 -160 0 0 0.15 0.15 {}
T {SR LATCH AND OUTPUT} -40 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNbs
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l85 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 630 0 0 {name=l86 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 600 0 0 {name=l87 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 600 0 0 {name=l88 sig_type=std_logic lab=avss}
T {buffers on and op, so the latch state never loads them unequally} 60 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPbs
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l89 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 370 0 0 {name=l90 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l91 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 400 0 0 {name=l92 sig_type=std_logic lab=avdd}
T {pull-up about twice the NMOS for equal edges} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNbr
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 570 0 0 {name=l93 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 630 0 0 {name=l94 sig_type=std_logic lab=avss}
C {lab_pin.sym} 240 600 0 0 {name=l95 sig_type=std_logic lab=op}
C {lab_pin.sym} 280 600 0 0 {name=l96 sig_type=std_logic lab=avss}
T {buffers on and op, so the latch state never loads them unequally} 320 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPbr
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 430 0 0 {name=l97 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 370 0 0 {name=l98 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 400 0 0 {name=l99 sig_type=std_logic lab=op}
C {lab_pin.sym} 280 400 0 0 {name=l100 sig_type=std_logic lab=avdd}
T {pull-up about twice the NMOS for equal edges} 320 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNlq_a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 570 0 0 {name=l101 sig_type=std_logic lab=qs}
C {lab_pin.sym} 540 630 0 0 {name=l102 sig_type=std_logic lab=avss}
C {lab_pin.sym} 500 600 0 0 {name=l103 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 600 0 0 {name=l104 sig_type=std_logic lab=avss}
T {SR latch, holds between evaluations} 580 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPlq_a
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 430 0 0 {name=l105 sig_type=std_logic lab=qs}
C {lab_pin.sym} 540 370 0 0 {name=l106 sig_type=std_logic lab=lq_s1}
C {lab_pin.sym} 500 400 0 0 {name=l107 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 400 0 0 {name=l108 sig_type=std_logic lab=avdd}
T {series stack, widened for the rise} 580 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 600 0 0 {name=MNlq_b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 670 570 0 0 {name=l109 sig_type=std_logic lab=qs}
C {lab_pin.sym} 670 630 0 0 {name=l110 sig_type=std_logic lab=avss}
C {lab_pin.sym} 630 600 0 0 {name=l111 sig_type=std_logic lab=qb}
C {lab_pin.sym} 670 600 0 0 {name=l112 sig_type=std_logic lab=avss}
T {parallel pull-down} 710 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 400 0 0 {name=MPlq_b
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 670 430 0 0 {name=l113 sig_type=std_logic lab=lq_s1}
C {lab_pin.sym} 670 370 0 0 {name=l114 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 630 400 0 0 {name=l115 sig_type=std_logic lab=qb}
C {lab_pin.sym} 670 400 0 0 {name=l116 sig_type=std_logic lab=avdd}
T {series stack, widened for the rise} 710 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNlb_a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 570 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 630 0 0 {name=l118 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 600 0 0 {name=l119 sig_type=std_logic lab=set}
C {lab_pin.sym} 1060 600 0 0 {name=l120 sig_type=std_logic lab=avss}
T {SR latch, holds between evaluations} 1100 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MPlb_a
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 430 0 0 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 370 0 0 {name=l122 sig_type=std_logic lab=lb_s1}
C {lab_pin.sym} 1020 400 0 0 {name=l123 sig_type=std_logic lab=set}
C {lab_pin.sym} 1060 400 0 0 {name=l124 sig_type=std_logic lab=avdd}
T {series stack, widened for the rise} 1100 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1170 600 0 0 {name=MNlb_b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1190 570 0 0 {name=l125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1190 630 0 0 {name=l126 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1150 600 0 0 {name=l127 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1190 600 0 0 {name=l128 sig_type=std_logic lab=avss}
T {parallel pull-down} 1230 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1170 400 0 0 {name=MPlb_b
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1190 430 0 0 {name=l129 sig_type=std_logic lab=lb_s1}
C {lab_pin.sym} 1190 370 0 0 {name=l130 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1150 400 0 0 {name=l131 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1190 400 0 0 {name=l132 sig_type=std_logic lab=avdd}
T {series stack, widened for the rise} 1230 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MNout
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 570 0 0 {name=l133 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 630 0 0 {name=l134 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1540 600 0 0 {name=l135 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 600 0 0 {name=l136 sig_type=std_logic lab=avss}
T {drives the logic bridge} 1620 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=MPout
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 430 0 0 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 370 0 0 {name=l138 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1540 400 0 0 {name=l139 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 400 0 0 {name=l140 sig_type=std_logic lab=avdd}
T {pull-up about twice the NMOS for equal edges} 1620 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MNdum
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 570 0 0 {name=l141 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1840 630 0 0 {name=l142 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1800 600 0 0 {name=l143 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1840 600 0 0 {name=l144 sig_type=std_logic lab=avss}
T {dummy load, keeps the latch symmetric} 1880 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 400 0 0 {name=MPdum
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 430 0 0 {name=l145 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1840 370 0 0 {name=l146 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1800 400 0 0 {name=l147 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1840 400 0 0 {name=l148 sig_type=std_logic lab=avdd}
T {pull-up about twice the NMOS for equal edges} 1880 440 0 0 0.15 0.15 {}
